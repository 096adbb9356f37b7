* StrongARM comparator with preamplifier
.subckt comparator vdd vss inp inn clk comp

* preamplifier
* The pair stays on in both clock phases, so its large gate presents a constant
* load to the integrator, and the StrongARM's switched gate charge reaches the
* integrator only through the pair's overlap capacitance.
XA0 amp_tail vdd vss vss sg13_lv_nmos w=0.5u l=4u $ long triode tail, about 13 uA at tt, for an input lag of 2.4 to 5.4 ns
XA1 amp_n inp amp_tail vss sg13_lv_nmos w=30u l=1u $ 30 um2 for about 1 mV of pair offset, wide for weak inversion
XA2 amp_p inn amp_tail vss sg13_lv_nmos w=30u l=1u $ 30 um2 for about 1 mV of pair offset, wide for weak inversion
XA3 amp_n amp_n vdd vdd sg13_lv_pmos w=2u l=1u $ diode load, long for a small share of the offset
XA4 amp_p amp_p vdd vdd sg13_lv_pmos w=2u l=1u $ diode load, long for a small share of the offset
XA5 amp_n amp_p vdd vdd sg13_lv_pmos w=1.2u l=1u $ 0.6 of the diode, raises the gain to about 8 without hysteresis
XA6 amp_p amp_n vdd vdd sg13_lv_pmos w=1.2u l=1u $ 0.6 of the diode, raises the gain to about 8 without hysteresis

* input pair and tail
XM0 tail clk vss vss sg13_lv_nmos w=2u l=0.13u $ short tail switch, fast discharge
XM1 drain_p amp_p tail vss sg13_lv_nmos w=4u l=0.5u $ mid-length for low threshold at the preamplifier's output level
XM2 drain_n amp_n tail vss sg13_lv_nmos w=4u l=0.5u $ mid-length for low threshold at the preamplifier's output level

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
