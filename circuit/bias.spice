* Core bias
.subckt bias vdd vss ibias vcm_out vcm_tp ibias_dac vbp_tail vbn_sink vbp_casc vfold

* NMOS reference
* The stacked diodes hold each cascoded copy at the vds of the lower diode,
* because the NMOS output resistance of this kit is low even at 2 um and
* would skew plain copies.
XMN1 vbn_sink vbn_sink vss vss sg13_lv_nmos w=15u l=2u ng=2 $ two sink units at the 10 uA reference
XMN2 ibias ibias vbn_sink vss sg13_lv_nmos w=15u l=2u ng=2 $ cascode gate source, same density

* PMOS reference and DAC reference
XMN3 ref_drain vbn_sink vss vss sg13_lv_nmos w=15u l=2u ng=2 $ 10 uA copy of the reference
XMN4 vbp_tail ibias ref_drain vss sg13_lv_nmos w=15u l=2u ng=2 $ cascode, as XMN2
XMP1 vbp_tail vbp_tail vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ one tail unit
XMP2 ibias_dac vbp_tail vdd vdd sg13_lv_pmos w=1u l=1.2u ng=1 $ 0.97 uA at ss 125 C (core_bias bench, schematic); narrow, so longer than a tenth of a unit

* PMOS cascode bias
XMN5 casc_drain vbn_sink vss vss sg13_lv_nmos w=7.5u l=2u ng=1 $ 5 uA, one sink unit
XMN6 vbp_casc ibias casc_drain vss sg13_lv_nmos w=7.5u l=2u ng=1 $ cascode, same density as XMN2
XMP3 vbp_casc vbp_casc casc_top vdd sg13_lv_pmos w=20u l=1u ng=2 $ replica of a PMOS cascode at its density
XR1 vdd casc_top vss rppd w=0.5u l=95u $ about 0.25 V across the PMOS sources; rppd for its small temperature coefficient

* output common-mode target
XR2 vdd vcm_out vss rhigh w=0.5u l=100u $ two equal halves, 2 uA at 1.08 V
XR3 vcm_out vss vss rhigh w=0.5u l=100u $ as XR2

* fold target and thermopile common mode
* A 1 uA amplifier holds an NMOS follower so that vcm_tp follows a fixed
* fraction of vdd and sources the DAC current at low output resistance.
XR4 vdd vfold vss rhigh w=0.5u l=92u $ taps 0.268 and 0.208 of vdd, mid-way in the fold and input headroom
XR5 vfold tp_div vss rhigh w=0.5u l=7.5u $ as XR4
XR6 tp_div vss vss rhigh w=0.5u l=26u $ as XR4
Xregulator vdd vss tp_div vcm_tp vcm_tp vbp_tail vbn_sink tp_regulator

* wire loads
XW1 vbn_sink vss cparasitic c=20f
XW2 vbp_tail vss cparasitic c=20f
XW3 vbp_casc vss cparasitic c=10f
XW4 vcm_tp vss cparasitic c=20f
XW5 vfold vss cparasitic c=10f
.ends bias

* thermopile common-mode regulator
* sense and out are one node in bias. They are separate ports so that a bench
* can open the loop at the follower's output.
.subckt tp_regulator vdd vss reference sense out vbp_tail vbn_sink
XMP4 tp_tail vbp_tail vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ 1 uA amplifier tail; low gm for a slow dominant pole
XMP5 tp_drive sense tp_tail vdd sg13_lv_pmos w=10u l=1u ng=1 $ inputs near 0.25 V in weak inversion
XMP6 tp_mirror reference tp_tail vdd sg13_lv_pmos w=10u l=1u ng=1 $ as XMP5
XMN7 tp_mirror tp_mirror vss vss sg13_lv_nmos w=2u l=4u ng=1 $ mirror load
XMN8 tp_drive tp_mirror vss vss sg13_lv_nmos w=2u l=4u ng=1 $ as XMN7
XMN9 vdd tp_drive out vss sg13_lv_nmos w=20u l=4u ng=2 $ follower; long and wide for a low gate voltage at ss 0 C
XMN10 out vbn_sink vss vss sg13_lv_nmos w=7.5u l=2u ng=1 $ 5 uA follower bias, one sink unit
XC1 tp_drive vss cap_cmim w=26u l=26u $ 1 pF dominant pole, well below the follower pole
.ends tp_regulator
