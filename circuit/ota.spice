* Folded-cascode OTA
.subckt ota vdd vss inp inn oa ob fa fb sa sb ga gb boost_a boost_b pa pb qa qb cm_sense cm_ctrl vcm_out vbp_tail vbn_sink vbp_casc vfold

* input pair and tail
XMP1 tail vbp_tail vdd vdd sg13_lv_pmos w=130u l=1u ng=13 $ 13 tail units of 10 uA; 10 um fingers, because wider single fingers model badly
* The pair's n-well sits at vdd. Its body effect lifts the wide pair's vsg, which
* with the well at the tail left it 10 mV from triode at ff, 1.32 V and 125 C.
XMP2 fa inp tail vdd sg13_lv_pmos w=360u l=0.5u ng=36 $ weak inversion for gm 1.2 mS at 65 uA at ss 125 C; 180 um2 for flicker (ota_noise_share bench, schematic)
XMP3 fb inn tail vdd sg13_lv_pmos w=360u l=0.5u ng=36 $ as XMP2

* NMOS sinks
XMN1 fa vbn_sink vss vss sg13_lv_nmos w=120u l=2u ng=16 $ 16 sink units of 5 uA; wide for vdss 0.18 V at ss 125 C (yield bench, schematic)
XMN2 fb vbn_sink vss vss sg13_lv_nmos w=120u l=2u ng=16 $ as XMN1

* NMOS cascodes
XMN3 oa ga sa vss sg13_lv_nmos w=120u l=2u ng=12 $ weak inversion at 15 uA for vdss 0.15 V at ss 125 C (yield bench, schematic)
XMN4 ob gb sb vss sg13_lv_nmos w=120u l=2u ng=12 $ as XMN3

* cascode boosters
* Each booster holds its own sink drain at vfold, a fixed fraction of vdd that
* sits mid-way between the sink and cascode saturation limits at every corner.
* The demodulator steers each booster output to the cascode gate that its sink
* drain is connected to, so booster offsets are chopped with the sinks.
XMP4 boost_tail_a vbp_tail vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ one tail unit, 10 uA
XMP5 boost_a fa boost_tail_a vdd sg13_lv_pmos w=30u l=2u ng=3 $ its offset is chopped, so the width only splits the headroom between tail and pair
XMP6 boost_mirror_a vfold boost_tail_a vdd sg13_lv_pmos w=30u l=2u ng=3 $ as XMP5
XMN5 boost_mirror_a boost_mirror_a vss vss sg13_lv_nmos w=4u l=4u ng=1 $ moderate inversion keeps the pair drains apart from its tail
XMN6 boost_a boost_mirror_a vss vss sg13_lv_nmos w=4u l=4u ng=1 $ as XMN5
XMP7 boost_tail_b vbp_tail vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ as XMP4
XMP8 boost_b fb boost_tail_b vdd sg13_lv_pmos w=30u l=2u ng=3 $ as XMP5
XMP9 boost_mirror_b vfold boost_tail_b vdd sg13_lv_pmos w=30u l=2u ng=3 $ as XMP5
XMN7 boost_mirror_b boost_mirror_b vss vss sg13_lv_nmos w=4u l=4u ng=1 $ as XMN5
XMN8 boost_b boost_mirror_b vss vss sg13_lv_nmos w=4u l=4u ng=1 $ as XMN5
XC1 ga vss cap_cmim w=26u l=26u $ 1 pF on each cascode gate holds each boost loop's crossover near 4 MHz, below the mirror and fold poles, for 63.4 deg at ss 0 C (booster_loop bench, schematic)
XC2 gb vss cap_cmim w=26u l=26u $ as XC1

* PMOS sources and cascodes
XMP10 pa cm_ctrl vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 $ 16 uA at 1.6 times the CMFB diode; short to keep the CM loop's gate load small
XMP11 pb cm_ctrl vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 $ as XMP10
XMP12 oa vbp_casc qa vdd sg13_lv_pmos w=80u l=1u ng=8 $ weak inversion at 15 uA for vdss 0.16 V at ss 125 C (yield bench, schematic)
XMP13 ob vbp_casc qb vdd sg13_lv_pmos w=80u l=1u ng=8 $ as XMP12

* common-mode sense, differential-difference pairs
XMN9 cm_tail_a vbn_sink vss vss sg13_lv_nmos w=15u l=2u ng=2 $ 10 uA tail, two sink units
XMN10 cm_tail_b vbn_sink vss vss sg13_lv_nmos w=15u l=2u ng=2 $ as XMN9
XMN11 cm_load oa cm_tail_a vss sg13_lv_nmos w=20u l=1u ng=2 $ weak inversion at 5 uA keeps vgs near 0.3 V at ss 0 C
XMN12 cm_sense vcm_out cm_tail_a vss sg13_lv_nmos w=20u l=1u ng=2 $ as XMN11
XMN13 cm_load ob cm_tail_b vss sg13_lv_nmos w=20u l=1u ng=2 $ as XMN11
XMN14 cm_sense vcm_out cm_tail_b vss sg13_lv_nmos w=20u l=1u ng=2 $ as XMN11
XMP14 cm_load cm_load vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 $ balances XMP15
XMP15 cm_sense cm_sense vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 $ five eighths of a PMOS source, so the pairs balance at the source current the folds need
.ends ota
