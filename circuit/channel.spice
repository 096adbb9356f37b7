* Readout channel
.subckt channel vdd vss ibias inp inn vcm_tp ref0 ref1 sel chop hold int_rst dac_on cal code3 code2 code1 code0
+ comp clk_ctl outp outn

* bias and core
Xbias vdd vss ibias vcm_out vcm_tp ibias_dac vbp_tail vbn_sink vbp_casc vfold bias
Xcore vdd vss inp inn outp outn ref0 ref1 sel chop hold int_rst cmfb cmfb vcm_out vbp_tail vbn_sink vbp_casc vfold core

* decision and its clocks
Xclocks vdd vss ref0 ref1 clk_cmp clk_ctl clocks
Xcomparator vdd vss outp outn clk_cmp comp comparator

* calibration DAC
Xcaldac vdd vss ref0 ref1 dac_on cal code3 code2 code1 code0 inp inn vcm_tp ibias_dac caldac

* wire loads
XW1 ref0 vss cparasitic c=40f
XW2 ref1 vss cparasitic c=40f
XW3 inp vss cparasitic c=10f
XW4 inn vss cparasitic c=10f
XW5 outp vss cparasitic c=8f
XW6 outn vss cparasitic c=8f
XW7 clk_cmp vss cparasitic c=8f
XW8 comp vss cparasitic c=5f
XW9 vcm_tp vss cparasitic c=15f
XW10 ibias_dac vss cparasitic c=10f
.ends channel
