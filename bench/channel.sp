* Channel calibration and conversion
.param etf_temp=62.5 etf_mv=0.8
.include circuit/channel.spice
.include bench/etf.inc
.include bench/step_marks.inc

* supply and reference current
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias dc 10u

* drive and phase references (ref0 at 117.5 deg, ref1 at 149.5 deg of 1 MHz)
vref0 ref0_source 0 pulse({vdd} 0 325.889n 1n 1n 499n 1u)
vref1 ref1_source 0 pulse({vdd} 0 414.778n 1n 1n 499n 1u)
xref0 ref0 ref0_source vdd 0 sg13g2_inv_4
xref1 ref1 ref1_source vdd 0 sg13g2_inv_4

* electrothermal filter, heater gated by the controller
xetf inp inn vcm_tp heat vdd etf

* channel
xchannel vdd 0 ibias inp inn vcm_tp ref0 ref1 sel chop hold int_rst dac_on cal code3 code2 code1 code0
+ comp clk_ctl outp outn channel

* controller in Icarus, reset released between two of its clock edges
vreset reset_source 0 pwl(0 0 2.5u 0 2.501u {vdd})
xclock clock clk_ctl vdd 0 sg13g2_buf_1
xcomp comp_buffered comp vdd 0 sg13g2_buf_1
abridge_in [0 0 0 0 0 0 0 0 0 0 0 comp_buffered reset_source clock]
+ [l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 dcomp dreset dclock] to_digital
.model to_digital adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
acontroller [l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 dcomp dreset dclock]
+ [doverrange dready dvalid dcode3 dcode2 dcode1 dcode0 dheat dcal ddac dint dhold dchop dsel]
+ controller_model
.model controller_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller_cosim.vvp"]
abridge_out [dsel dchop dhold dint ddac dcal dheat dcode3 dcode2 dcode1 dcode0]
+ [sel_b chop_b hold_b int_b dac_b cal_b heat_b code3_b code2_b code1_b code0_b] to_analog
.model to_analog dac_bridge(out_low={vdd} out_high=0 t_rise=1n t_fall=1n)

* controller outputs through standard cells; the bridges invert, so the cells do too
xsel sel sel_b vdd 0 sg13g2_inv_2
xchop chop chop_b vdd 0 sg13g2_inv_2
xhold hold hold_b vdd 0 sg13g2_inv_2
xint int_rst int_b vdd 0 sg13g2_inv_2
xdac dac_on dac_b vdd 0 sg13g2_inv_2
xcal cal cal_b vdd 0 sg13g2_inv_2
xheat heat heat_b vdd 0 sg13g2_inv_2
xcode3 code3 code3_b vdd 0 sg13g2_inv_2
xcode2 code2 code2_b vdd 0 sg13g2_inv_2
xcode1 code1 code1_b vdd 0 sg13g2_inv_2
xcode0 code0 code0_b vdd 0 sg13g2_inv_2

* DAC pulse height in the first and the last period at code 14 of the calibration
.meas tran dac_first avg par('v(inp)-v(inn)') from=12.345u to=12.405u
.meas tran dac_last avg par('v(inp)-v(inn)') from=136.345u to=136.405u
.meas tran dac_drift_pct param='100*abs(dac_last/dac_first-1)'
.meas tran bench_etf_temp param='etf_temp'
.meas tran bench_etf_mv param='etf_mv'

* Tolerances
* The trapezoidal rule at reltol = 1e-3, with ngspice's truncation tolerance for
* circuits with XSPICE devices (trtol = 1) and a 10 ns step cap, keeps the
* calibration's settled integrator steps within 0.01 % at tt and 0.08 % at ss_hot
* of a gear run at reltol = 1e-4 with a 1 ns cap, in a quarter fewer Newton
* iterations than gear with a 5 ns cap. A 20 ns cap or chgtol = 1e-13 moved the
* steps at ss_hot by 0.18 to 0.26 %, and trtol = 2 those at tt by 0.25 %
* (doc/run_cost.md). The floors of the
* convergence tests are raised to 100 uV and 1 nA, because at a comparator
* decision the Newton updates stayed above the default floors.
.options method=trap reltol=1e-3 vntol=1e-4 abstol=1e-9 acct
.save v(inp) v(inn) v(outp) v(outn)
.tran 5n 273.5u 0 10n
