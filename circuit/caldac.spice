* Calibration current DAC
.subckt caldac vdd vss ref0 ref1 dac_on cal code3 code2 code1 code0 inp inn vcm_tp ibias_dac

* enable
XN1 dac_off dac_on vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
XP1 dac_off dac_on vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum logic
XN2 enable_b cal enable_stack vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
XN3 enable_stack dac_on vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
XP2 enable_b cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum logic
XP3 enable_b dac_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum logic

* reference decode, static while disabled
XN4 enable enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
XP4 enable enable_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum logic
XN5 ref0_b ref0 ref0_stack vss sg13_lv_nmos w=0.6u l=0.13u $ nand, series pull-down
XN6 ref0_stack enable vss vss sg13_lv_nmos w=0.6u l=0.13u $ nand, series pull-down
XP5 ref0_b ref0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum logic
XP6 ref0_b enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static input
XN7 ref1_b ref1 ref1_stack vss sg13_lv_nmos w=0.6u l=0.13u $ nand, series pull-down
XN8 ref1_stack enable vss vss sg13_lv_nmos w=0.6u l=0.13u $ nand, series pull-down
XP7 ref1_b ref1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum logic
XP8 ref1_b enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static input
XN9 low0 ref0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum nor
XN10 low0 enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum nor
XP9 low0_stack enable_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nor, series pull-up
XP10 low0 ref0 low0_stack vdd sg13_lv_pmos w=0.6u l=0.13u $ nor, series pull-up
XN11 low1 ref1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum nor
XN12 low1 enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum nor
XP11 low1_stack enable_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nor, series pull-up
XP12 low1 ref1 low1_stack vdd sg13_lv_pmos w=0.6u l=0.13u $ nor, series pull-up

* park switch gate
* Every edge breaks before it makes. The park switch opens one gate after a lone
* reference and closes only once both input switches are open. Only the opening
* edges need to be fast, because a closing switch draws all of its channel charge
* from the node that it joins.
XN13 park ref0 park_pull0 vss sg13_lv_nmos w=2u l=0.13u $ fast break of the park switch
XN14 park_pull0 low1 vss vss sg13_lv_nmos w=2u l=0.13u $ fast break of the park switch
XN15 park ref1 park_pull1 vss sg13_lv_nmos w=2u l=0.13u $ fast break of the park switch
XN16 park_pull1 low0 vss vss sg13_lv_nmos w=2u l=0.13u $ fast break of the park switch
XP13 park_stack1 ref0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ slow make is harmless
XP14 park_stack1 low1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ slow make is harmless
XP15 park_stack2 ref1 park_stack1 vdd sg13_lv_pmos w=0.6u l=0.13u $ slow make is harmless
XP16 park_stack2 low0 park_stack1 vdd sg13_lv_pmos w=0.6u l=0.13u $ slow make is harmless
XP17 park_stack3 positive park_stack2 vdd sg13_lv_pmos w=0.6u l=0.13u $ waits for the input switch to open
XP18 park negative park_stack3 vdd sg13_lv_pmos w=0.6u l=0.13u $ waits for the input switch to open

* input switch gates
XN17 positive park vss vss sg13_lv_nmos w=0.3u l=0.13u $ never breaks, minimum
XN18 positive ref1 vss vss sg13_lv_nmos w=1.5u l=0.13u $ fast break on ref1 rising
XN19 positive ref0_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ never breaks, minimum
XN20 positive enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ static input
XP19 positive_stack1 enable_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ slow make is harmless
XP20 positive_stack2 ref0_b positive_stack1 vdd sg13_lv_pmos w=0.6u l=0.13u $ slow make is harmless
XP21 positive_stack3 ref1 positive_stack2 vdd sg13_lv_pmos w=0.6u l=0.13u $ slow make is harmless
XP22 positive park positive_stack3 vdd sg13_lv_pmos w=0.6u l=0.13u $ slow make is harmless
XN21 negative park vss vss sg13_lv_nmos w=0.3u l=0.13u $ never breaks, minimum
XN22 negative ref0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ never breaks, minimum
XN23 negative ref1_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ fast break on ref1 falling
XN24 negative enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ static input
XP23 negative_stack1 enable_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ slow make is harmless
XP24 negative_stack2 ref1_b negative_stack1 vdd sg13_lv_pmos w=0.6u l=0.13u $ slow make is harmless
XP25 negative_stack3 ref0 negative_stack2 vdd sg13_lv_pmos w=0.6u l=0.13u $ slow make is harmless
XP26 negative park negative_stack3 vdd sg13_lv_pmos w=0.6u l=0.13u $ slow make is harmless

* dummy gate drivers
XN25 park_dummy park vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
XP27 park_dummy park vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
XN26 positive_dummy positive vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
XP28 positive_dummy positive vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
XN27 negative_dummy negative vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
XP29 negative_dummy negative vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter

* steering switches and half-size dummies
XS1 inn positive steer vss sg13_lv_nmos w=0.3u l=0.13u $ small switch, little channel charge
XS2 inp negative steer vss sg13_lv_nmos w=0.3u l=0.13u $ small switch, little channel charge
XS3 park_end park steer vss sg13_lv_nmos w=0.3u l=0.13u $ matches the input switches, so the charge balances
XS4 inn positive_dummy inn vss sg13_lv_nmos w=0.15u l=0.13u $ half of the switch it cancels
XS5 inp negative_dummy inp vss sg13_lv_nmos w=0.15u l=0.13u $ half of the switch it cancels
XS6 park_end park_dummy park_end vss sg13_lv_nmos w=0.15u l=0.13u $ half of the switch it cancels

* park resistor
* It equals a thermopile half, so steer sits at the same voltage parked as in a pulse
* and its capacitance moves no charge at the pulse edges.
XR1 park_end vcm_tp vss rppd w=0.5u l=7.6u $ 4 kOhm, like the thermopile half

* replica steering without current
* Every edge also switches a replica on the other input, so the charge that the
* dummies leave behind appears in common mode.
XS7 inp positive replica vss sg13_lv_nmos w=0.3u l=0.13u $ copy of the inn switch
XS8 inn negative replica vss sg13_lv_nmos w=0.3u l=0.13u $ copy of the inp switch
XS9 replica_end park replica vss sg13_lv_nmos w=0.3u l=0.13u $ copy of the park switch
XS10 inp positive_dummy inp vss sg13_lv_nmos w=0.15u l=0.13u $ half of the switch it cancels
XS11 inn negative_dummy inn vss sg13_lv_nmos w=0.15u l=0.13u $ half of the switch it cancels
XS12 replica_end park_dummy replica_end vss sg13_lv_nmos w=0.15u l=0.13u $ half of the switch it cancels
XR2 replica_end vcm_tp vss rppd w=0.5u l=7.6u $ copy of the park resistor
XS13 replica vss replica vss sg13_lv_nmos w=4u l=8u ng=4 $ junction load near that of steer at mid code

* code select
* The units carry no current while the DAC is off, so the code switches need no
* gating by dac_on.
XN28 idle0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, static
XP30 idle0 code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter, static
XN29 idle1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, static
XP31 idle1 code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter, static
XN30 idle2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, static
XP32 idle2 code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter, static
XN31 idle3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, static
XP33 idle3 code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter, static

* code switches
XS14 steer code0 bit0 vss sg13_lv_nmos w=0.15u l=0.13u $ static and narrow, to keep steer light
XS15 vcm_tp idle0 bit0 vss sg13_lv_nmos w=0.15u l=0.13u $ static and narrow, to keep steer light
XS16 steer code1 bit1 vss sg13_lv_nmos w=0.15u l=0.13u $ static and narrow, to keep steer light
XS17 vcm_tp idle1 bit1 vss sg13_lv_nmos w=0.15u l=0.13u $ static and narrow, to keep steer light
XS18 steer code2 bit2 vss sg13_lv_nmos w=0.15u l=0.13u $ static and narrow, to keep steer light
XS19 vcm_tp idle2 bit2 vss sg13_lv_nmos w=0.15u l=0.13u $ static and narrow, to keep steer light
XS20 steer code3 bit3 vss sg13_lv_nmos w=0.15u l=0.13u $ static and narrow, to keep steer light
XS21 vcm_tp idle3 bit3 vss sg13_lv_nmos w=0.15u l=0.13u $ static and narrow, to keep steer light

* reference diode, open while the DAC is off
XB1 ibias_dac dac_on bias vss sg13_lv_nmos w=0.5u l=0.13u $ series switch, 1 uA drop is small
XB2 bias bias vss vss sg13_lv_nmos w=41u l=8u ng=41 $ one unit per finger, the 41st makes up for its lower drain voltage
XB3 bias dac_off vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the unit gates low while off

* current units, 25 nA each
* One device per bit, because the same current forms both halves of the pulse and
* the units need not match each other.
XU1 bit0 bias vss vss sg13_lv_nmos w=1u l=8u $ one 25 nA unit in weak inversion, long for output resistance
XU2 bit1 bias vss vss sg13_lv_nmos w=2u l=8u ng=2 $ two units
XU3 bit2 bias vss vss sg13_lv_nmos w=4u l=8u ng=4 $ four units
XU4 bit3 bias vss vss sg13_lv_nmos w=8u l=8u ng=8 $ eight units

* wire loads
XW1 steer vss cparasitic c=2f
XW2 bias vss cparasitic c=10f
XW3 positive vss cparasitic c=1f
XW4 negative vss cparasitic c=1f
XW5 park vss cparasitic c=1f
.ends
