* Core in a closed loop with the ETF at 1.6 mV
.param etf_temp=125 etf_mv=1.6
.include bench/etf.inc

* supply and reference
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias vcm_out vcm_tp ibias_dac vbp_tail vbn_sink vbp_casc vfold bias
Xdac_ref ibias_dac ibias_dac 0 0 sg13_lv_nmos w=2u l=4u ng=1

* electrothermal filter with the heater on
xetf inp inn vcm_tp vdd vdd etf

* references as the channel bench drives them (ref0 at 117.5 deg, ref1 at 149.5 deg)
vref0 ref0_source 0 pulse({vdd} 0 325.889n 1n 1n 499n 1u)
vref1 ref1_source 0 pulse({vdd} 0 414.778n 1n 1n 499n 1u)
xref0 ref0 ref0_source vdd 0 sg13g2_inv_4
xref1 ref1 ref1_source vdd 0 sg13g2_inv_4
cref0 ref0 0 40f
cref1 ref1 0 40f

* ideal comparator, sampled 5.5 ns after ref1 falls
* The controller's register then passes the bit to sel at its clock, 16 ns
* later. Periods end at x.937 us: reset in period 0, sel held low in period 1,
* 11 counted periods, hold with the chop change in period 13, 12 periods.
ecompare compare 0 outp outn 1
vsample sample_clock 0 pulse(0 1 920.8n 0.1n 0.1n 5n 1u)
vcontrol control_clock 0 pulse(0 1 936.8n 0.1n 0.1n 5n 1u)
venable enable 0 pwl(0 0 1.9u 0 1.901u 1)
abridge_in [compare sample_clock control_clock enable] [dcompare dsample dcontrol denable] to_digital
.model to_digital adc_bridge(in_low=0 in_high=0)
asample dcompare dsample NULL NULL dbit NULL flop
aenable [dbit denable] dsel_next gate
acontrol dsel_next dcontrol NULL NULL dsel NULL flop
.model flop d_dff
.model gate d_and
abridge_out [dsel] [sel_in] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* controls as the controller sets them
Vrst rst_in 0 pwl(0 {vdd} 0.937u {vdd} 0.938u 0)
Vhold hold_in 0 pwl(0 0 12.937u 0 12.938u {vdd} 13.937u {vdd} 13.938u 0)
Vchop chop_in 0 pwl(0 0 12.937u 0 12.938u {vdd})
Xbuf_sel sel sel_in vdd 0 sg13g2_buf_1
Xbuf_chop chop chop_in vdd 0 sg13g2_buf_1
Xbuf_hold hold hold_in vdd 0 sg13g2_buf_1
Xbuf_rst int_rst rst_in vdd 0 sg13g2_buf_1

* core with its CM loop closed
Xdut vdd 0 inp inn outp outn ref0 ref1 sel chop hold int_rst cm cm vcm_out vbp_tail vbn_sink vbp_casc vfold core

* comparator inputs
Ccmp_p outp 0 20f
Ccmp_n outn 0 20f

* Tolerances of the channel bench. Against reltol = 1e-4 with a 1 ns step cap
* the swing moved by 0.7 % (tt, extracted core), in half the CPU time.
.options reltol=1e-3 vntol=1e-4 abstol=1e-9

