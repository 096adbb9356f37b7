* Folded-cascode OTA
.subckt ota vdd vss inp inn oa ob fa fb sa sb ga gb boost_a boost_b pa pb qa qb cm_sense cm_ctrl vcm_out vbp_tail vbn_sink vbp_casc vfold

* input pair and tail
XMP0 tail vbp_tail vdd vdd sg13_lv_pmos w=130u l=1u ng=13 $ 13 units of the 10 uA reference diode for 130 uA; vdss 0.17 V fits the 0.35 V left at ss 0 C
XMP1 fa inp tail tail sg13_lv_pmos w=120u l=0.5u ng=12 $ gm 1.15 mS at 65 uA; 60 um2 for flicker and offset; 10 um fingers, wider ones model badly
XMP2 fb inn tail tail sg13_lv_pmos w=120u l=0.5u ng=12 $ as XMP1

* NMOS sinks
XMN1 fa vbn_sink vss vss sg13_lv_nmos w=120u l=2u ng=16 $ 16 units of 5 uA for 80 uA; vdss 0.18 V at ss 125 C leaves room for the cascode
XMN2 fb vbn_sink vss vss sg13_lv_nmos w=120u l=2u ng=16 $ as XMN1

* regulated NMOS cascodes
XMN3 oa ga sa vss sg13_lv_nmos w=120u l=2u ng=12 $ weak inversion at 15 uA so vdss stays near 0.15 V at ss 125 C
XMN4 ob gb sb vss sg13_lv_nmos w=120u l=2u ng=12 $ as XMN3

* cascode boosters
* Each booster holds its own sink drain at vfold, a fixed fraction of vdd that
* sits mid-way between the sink and cascode saturation limits at every corner.
* The demodulator steers each booster output to the cascode gate that its sink
* drain is connected to, so booster offsets are chopped with the sinks.
XMP13 boost_tail_a vbp_tail vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ 10 uA, one tail unit; narrower ones have a larger vdss
XMP14 boost_a fa boost_tail_a vdd sg13_lv_pmos w=30u l=2u ng=3 $ its offset is chopped, so the width only splits the headroom between tail and pair
XMP15 boost_mirror_a vfold boost_tail_a vdd sg13_lv_pmos w=30u l=2u ng=3 $ as XMP14
XMN13 boost_mirror_a boost_mirror_a vss vss sg13_lv_nmos w=4u l=4u ng=1 $ moderate inversion so its mismatch adds little offset
XMN14 boost_a boost_mirror_a vss vss sg13_lv_nmos w=4u l=4u ng=1 $ as XMN13
XMP16 boost_tail_b vbp_tail vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ as XMP13
XMP17 boost_b fb boost_tail_b vdd sg13_lv_pmos w=30u l=2u ng=3 $ as XMP14
XMP18 boost_mirror_b vfold boost_tail_b vdd sg13_lv_pmos w=30u l=2u ng=3 $ as XMP14
XMN15 boost_mirror_b boost_mirror_b vss vss sg13_lv_nmos w=4u l=4u ng=1 $ as XMN13
XMN16 boost_b boost_mirror_b vss vss sg13_lv_nmos w=4u l=4u ng=1 $ as XMN13

* PMOS sources and cascodes
XMP7 pa cm_ctrl vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 $ 16.5 uA at 1.6 times the CMFB diode; low vdss, and short so its gates leave the CM loop fast
XMP8 pb cm_ctrl vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 $ as XMP7
XMP9 oa vbp_casc qa vdd sg13_lv_pmos w=80u l=1u ng=8 $ weak inversion at 15 uA for vdss 0.16 V at ss 125 C; gain about 100
XMP10 ob vbp_casc qb vdd sg13_lv_pmos w=80u l=1u ng=8 $ as XMP9

* common-mode sense, differential-difference pairs
XMN11 ta vbn_sink vss vss sg13_lv_nmos w=15u l=2u ng=2 $ 10 uA tail, two sink units
XMN12 tb vbn_sink vss vss sg13_lv_nmos w=15u l=2u ng=2 $ as XMN11
XMN7 cm_load oa ta vss sg13_lv_nmos w=20u l=1u ng=2 $ weak inversion at 5 uA keeps vgs near 0.3 V at ss 0 C
XMN8 cm_sense vcm_out ta vss sg13_lv_nmos w=20u l=1u ng=2 $ as XMN7
XMN9 cm_load ob tb vss sg13_lv_nmos w=20u l=1u ng=2 $ as XMN7
XMN10 cm_sense vcm_out tb vss sg13_lv_nmos w=20u l=1u ng=2 $ as XMN7
XMP11 cm_load cm_load vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 $ balances XMP12
XMP12 cm_sense cm_sense vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 $ 10 uA diode, five eighths of a PMOS source

* common-mode compensation while the integrator is detached
XC1 oa vss cap_cmim w=22u l=22u $ 0.7 pF holds the CM loop margin during hold; costs 3 % of the state at each reconnection
XC2 ob vss cap_cmim w=22u l=22u $ as XC1

* wire loads
XW1 fa vss cparasitic c=20f
XW2 fb vss cparasitic c=20f
XW3 sa vss cparasitic c=10f
XW4 sb vss cparasitic c=10f
XW5 pa vss cparasitic c=10f
XW6 pb vss cparasitic c=10f
XW7 qa vss cparasitic c=10f
XW8 qb vss cparasitic c=10f
XW9 oa vss cparasitic c=15f
XW10 ob vss cparasitic c=15f
XW11 tail vss cparasitic c=15f
XW12 cm_sense vss cparasitic c=10f
.ends ota
