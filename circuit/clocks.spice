* Sample clocks
.subckt clocks vdd vss ref0 ref1 clk_cmp clk_ctl

* both references low
XN1 idle ref0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ light load on the reference buffers
XN2 idle ref1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ light load on the reference buffers
XP1 idle_stack ref0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ series pair, its rising edge is delayed anyway
XP2 idle ref1 idle_stack vdd sg13_lv_pmos w=0.6u l=0.13u $ series pair, its rising edge is delayed anyway

* comparator clock
* Each clock is the AND of idle and a delayed copy, so it rises late and falls
* as soon as either reference rises.
XP3 ramp_cmp idle vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ fast reset of the ramp
XN3 ramp_cmp idle vss vss sg13_lv_nmos w=0.15u l=2u $ starved pull-down sets the 5 ns delay
XN13 vss ramp_cmp vss vss sg13_lv_nmos w=2.8u l=2u $ gate load tracks the pull-down's oxide, which narrows the corner spread
XP4 late_cmp ramp_cmp vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ threshold near vdd/2
XN4 late_cmp ramp_cmp vss vss sg13_lv_nmos w=0.3u l=0.13u $ threshold near vdd/2
XP5 clk_cmp_b idle vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand, pull-up
XP6 clk_cmp_b late_cmp vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand, pull-up
XN5 clk_cmp_b idle nand_cmp vss sg13_lv_nmos w=0.6u l=0.13u $ series pair sized for the driver input
XN6 nand_cmp late_cmp vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair sized for the driver input
XP7 clk_cmp clk_cmp_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ sharp edge into the comparator clock
XN7 clk_cmp clk_cmp_b vss vss sg13_lv_nmos w=1u l=0.13u $ sharp edge into the comparator clock

* controller clock, delayed from the comparator clock
XP8 ramp_ctl clk_cmp vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ fast reset of the ramp
XN8 ramp_ctl clk_cmp vss vss sg13_lv_nmos w=0.15u l=4u $ starved pull-down sets the 15 ns lag
XN14 vss ramp_ctl vss vss sg13_lv_nmos w=6u l=2u $ gate load tracks the pull-down's oxide, which narrows the corner spread
XP9 late_ctl ramp_ctl vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ threshold near vdd/2
XN9 late_ctl ramp_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u $ threshold near vdd/2
XP10 clk_ctl_b idle vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand, pull-up
XP11 clk_ctl_b late_ctl vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand, pull-up
XN10 clk_ctl_b idle nand_ctl vss sg13_lv_nmos w=0.6u l=0.13u $ series pair sized for the driver input
XN11 nand_ctl late_ctl vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair sized for the driver input
XP12 clk_ctl clk_ctl_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ drives one buffer input
XN12 clk_ctl clk_ctl_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives one buffer input

* wire loads
* Every internal node carries at least 1 fF of estimated wire load; the inverter
* outputs that the slow ramps switch had only their gate loads. These loads did not
* remove the channel runs' timestep-too-small stops (doc/failures.md).
XW1 idle vss cparasitic c=2f
XW2 clk_cmp vss cparasitic c=5f
XW3 clk_ctl vss cparasitic c=5f
XW4 late_cmp vss cparasitic c=2f
XW5 clk_cmp_b vss cparasitic c=2f
XW6 nand_cmp vss cparasitic c=1f
XW7 late_ctl vss cparasitic c=2f
XW8 clk_ctl_b vss cparasitic c=2f
XW9 nand_ctl vss cparasitic c=1f
XW10 idle_stack vss cparasitic c=1f
.ends
