* Output common-mode start-up from either rail
.param etf_temp=62.5 etf_mv=0.8
.include circuit/channel.spice
.include bench/etf.inc

* Bound the step at the clock edges with the channel bench's marks. Without them
* the tt run of the core with the booster capacitors stopped with a timestep too
* small at 10.937 us, at the clock block's comparator ramp.
.include bench/step_marks.inc

* supply ramp and reference currents
vdd vdd 0 pwl(0 0 1u {vdd})
ibias_high vdd ibias_high dc 10u
ibias_low vdd ibias_low dc 10u

* phase references and static controls through standard cells
vref0 ref0_source 0 pulse(0 {vdd} 325.889n 1n 1n 499n 1u)
vref1 ref1_source 0 pulse(0 {vdd} 414.778n 1n 1n 499n 1u)
xref0 ref0 ref0_source vdd 0 sg13g2_buf_4
xref1 ref1 ref1_source vdd 0 sg13g2_buf_4
xtie low 0 vdd 0 sg13g2_buf_2

* ETF sources with the heater off
xetf_high inp_high inn_high tp_high low vdd etf
xetf_low inp_low inn_low tp_low low vdd etf

* channels whose outputs start at vdd and at ground
xhigh vdd 0 ibias_high inp_high inn_high tp_high ref0 ref1 low low low low low low low low low low
+ comp_high clk_high outp_high outn_high channel
xlow_start vdd 0 ibias_low inp_low inn_low tp_low ref0 ref1 low low low low low low low low low low
+ comp_low clk_low outp_low outn_low channel
xload_high comp_buffer_high comp_high vdd 0 sg13g2_buf_1
xload_low comp_buffer_low comp_low vdd 0 sg13g2_buf_1
xclock_high clock_buffer_high clk_high vdd 0 sg13g2_buf_1
xclock_low clock_buffer_low clk_low vdd 0 sg13g2_buf_1

* pin the outputs to a rail through the ramp, then let go
vpin pin 0 pwl(0 1 1.5u 1 1.51u 0)
spin_high_p outp_high vdd pin 0 pin_switch
spin_high_n outn_high vdd pin 0 pin_switch
spin_low_p outp_low 0 pin 0 pin_switch
spin_low_n outn_low 0 pin 0 pin_switch
.model pin_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.meas tran cm_high find par('abs((v(outp_high)+v(outn_high))/2-v(xhigh.vcm_out))') at=20u
.meas tran cm_low find par('abs((v(outp_low)+v(outn_low))/2-v(xlow_start.vcm_out))') at=20u
.meas tran cm_error_v param='max(cm_high,cm_low)'
.meas tran start_high find par('(v(outp_high)+v(outn_high))/2') at=1.4u
.meas tran start_low find par('(v(outp_low)+v(outn_low))/2') at=1.4u

.save v(outp_high) v(outn_high) v(outp_low) v(outn_low) v(xhigh.vcm_out) v(xlow_start.vcm_out)
* Loosen the tolerances and integrate with the trapezoidal rule, which runs about four
* times faster than gear at reltol = 1e-4 here (no cosimulation needs to step back).
.options reltol=1e-3 method=trap
.tran 5n 20.5u 0 50n
