* Readout core
.include ota.spice
.include demod.spice
.include integrator.spice

.subckt core vdd vss inp inn outp outn ref0 ref1 sel chop hold int_rst cm_sense cm_ctrl vcm_out vbp_tail vbn_sink vbp_casc vfold
Xota vdd vss inp inn oa ob fa fb sa sb ga gb boost_a boost_b pa pb qa qb cm_sense cm_ctrl vcm_out vbp_tail vbn_sink vbp_casc vfold ota
Xdemod vdd vss ref0 ref1 sel chop hold fa fb sa sb ga gb boost_a boost_b pa pb qa qb demod
Xint vdd vss oa ob outp outn chop hold int_rst vcm_out integrator
.ends core
