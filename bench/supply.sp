* Supply current while converting, DAC idle
.param etf_temp=62.5 etf_mv=0.8
.include circuit/channel.spice
.include bench/etf.inc

* Bound the step at the clock edges with the channel bench's marks. Without them
* the ss_cold run with the preamplified comparator stopped with a timestep too
* small at 0.927 us, at the first comparator clock on the supply ramp.
.include bench/step_marks.inc

* channel supply with its reference current, drivers on their own supply
vdd vdd 0 pwl(0 0 1u {vdd})
vdrive drive 0 pwl(0 0 1u {vdd})
ibias vdd ibias dc 10u

* phase references, and controls as the controller drives them in a conversion
vref0 ref0_source 0 pulse(0 {vdd} 325.889n 1n 1n 499n 1u)
vref1 ref1_source 0 pulse(0 {vdd} 414.778n 1n 1n 499n 1u)
vsel sel_source 0 pulse(0 {vdd} 1.935u 1n 1n 999n 2u)
vheat heat_source 0 pwl(0 0 1.935u 0 1.936u {vdd})
xref0 ref0 ref0_source drive 0 sg13g2_buf_4
xref1 ref1 ref1_source drive 0 sg13g2_buf_4
xsel sel sel_source drive 0 sg13g2_buf_2
xheat heat heat_source drive 0 sg13g2_buf_2
xtie low 0 drive 0 sg13g2_buf_2

* ETF and channel
xetf inp inn vcm_tp heat drive etf
xchannel vdd 0 ibias inp inn vcm_tp ref0 ref1 sel low low low low low low low low low
+ comp clk_ctl outp outn channel
xcomp comp_buffer comp drive 0 sg13g2_buf_1
xclock clock_buffer clk_ctl drive 0 sg13g2_buf_1

.meas tran supply_current avg i(vdd) from=6u to=12u
.meas tran idd_ma param='-1e3*supply_current'

.save i(vdd)
* Integrate with the trapezoidal rule, which runs about 1.5 times faster than gear here
* (no cosimulation needs to step back). Keep reltol at 1e-4, because at 1e-3 the run at
* ff, 1.08 V, 125 C with wcs passives stopped with a timestep too small on a reference edge.
.options reltol=1e-4 method=trap
.tran 5n 12u 0 50n
