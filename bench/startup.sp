* Output common-mode start-up from either rail
.param etf_temp=62.5 etf_mv=0.8
.include circuit/channel.spice
.include bench/etf.inc

* supply switched on at once, reference current
vdd vdd 0 {vdd}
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
.ic v(outp_high)={vdd} v(outn_high)={vdd} v(outp_low)=0 v(outn_low)=0

.meas tran cm_high find par('abs((v(outp_high)+v(outn_high))/2-v(xhigh.vcm_out))') at=20u
.meas tran cm_low find par('abs((v(outp_low)+v(outn_low))/2-v(xlow_start.vcm_out))') at=20u
.meas tran cm_error_v param='max(cm_high,cm_low)'

.save v(outp_high) v(outn_high) v(outp_low) v(outn_low) v(xhigh.vcm_out) v(xlow_start.vcm_out)
.tran 5n 20.5u uic
