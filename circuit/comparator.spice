* StrongARM comparator
.subckt comparator vdd vss inp inn clk comp

* input pair and tail
XM0 tail clk vss vss sg13_lv_nmos w=2u l=0.13u $ short tail switch, fast discharge
XM1 drain_p inp tail vss sg13_lv_nmos w=4u l=0.5u $ mid-length for low threshold at 0.54 V, area for offset
XM2 drain_n inn tail vss sg13_lv_nmos w=4u l=0.5u $ mid-length for low threshold at 0.54 V, area for offset

* regenerative latch
XM3 latch_p latch_n drain_p vss sg13_lv_nmos w=1u l=0.13u $ fast regeneration
XM4 latch_n latch_p drain_n vss sg13_lv_nmos w=1u l=0.13u $ fast regeneration
XM5 latch_p latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ fast regeneration
XM6 latch_n latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u $ fast regeneration

* precharge
XM7 latch_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ resets in well under the 600 ns low phase
XM8 latch_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ resets in well under the 600 ns low phase
XM9 drain_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ resets in well under the 600 ns low phase
XM10 drain_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ resets in well under the 600 ns low phase

* low-threshold detectors
XM11 set latch_p vdd vdd sg13_lv_pmos w=0.15u l=1u $ weak pull-up puts the threshold near 0.3 V
XM12 set latch_p vss vss sg13_lv_nmos w=1u l=0.5u $ low-threshold pull-down puts the threshold near 0.3 V
XM13 reset latch_n vdd vdd sg13_lv_pmos w=0.15u l=1u $ weak pull-up puts the threshold near 0.3 V
XM14 reset latch_n vss vss sg13_lv_nmos w=1u l=0.5u $ low-threshold pull-down puts the threshold near 0.3 V

* set-reset latch
XM15 stack_p reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nor, series pull-up
XM16 hold_p hold_n stack_p vdd sg13_lv_pmos w=0.6u l=0.13u $ nor, series pull-up
XM17 hold_p hold_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum nor
XM18 hold_p reset vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum nor
XM19 stack_n set vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nor, series pull-up
XM20 hold_n hold_p stack_n vdd sg13_lv_pmos w=0.6u l=0.13u $ nor, series pull-up
XM21 hold_n hold_p vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum nor
XM22 hold_n set vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum nor

* output driver
XM23 comp hold_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the controller's buffer input
XM24 comp hold_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the controller's buffer input

* wire loads
XW1 latch_p vss cparasitic c=1f
XW2 latch_n vss cparasitic c=1f
XW3 comp vss cparasitic c=3f
.ends
