* Core function transient

* supply and reference
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias vcm_out vcm_tp ibias_dac vbp_tail vbn_sink vbp_casc vfold bias
Xdac_ref ibias_dac ibias_dac 0 0 sg13_lv_nmos w=2u l=4u ng=1

* thermopile, 0.8 mV in phase with ref0
.param etf_mv=0.8
Vetf_p etf_p vcm_tp sin(0 {etf_mv/2000} 1meg 0 0 -112.6)
Vetf_n etf_n vcm_tp sin(0 {-etf_mv/2000} 1meg 0 0 -112.6)
Rtp_p etf_p inp 4k
Rtp_n etf_n inn 4k
Ctp_p inp 0 100f
Ctp_n inn 0 100f

* references
Vref0 ref0_in 0 pulse(0 {vdd} 312.8n 100p 100p 499.9n 1u)
Vref1 ref1_in 0 pulse(0 {vdd} 401.7n 100p 100p 499.9n 1u)
Xbuf_ref0 ref0 ref0_in vdd 0 sg13g2_buf_1
Xbuf_ref1 ref1 ref1_in vdd 0 sg13g2_buf_1

* control: reset, 4 periods, hold with chop change, 4 periods, 2 periods on ref1, reset
Vsel sel_in 0 pwl(0 0 10.93u 0 10.9301u {vdd})
Vrst rst_in 0 pwl(0 {vdd} 1.93u {vdd} 1.9301u 0 12.93u 0 12.9301u {vdd})
Vhold hold_in 0 pwl(0 0 5.93u 0 5.9301u {vdd} 6.93u {vdd} 6.9301u 0)
Vchop chop_in 0 pwl(0 0 5.95u 0 5.9501u {vdd})
Xbuf_sel sel sel_in vdd 0 sg13g2_buf_1
Xbuf_chop chop chop_in vdd 0 sg13g2_buf_1
Xbuf_hold hold hold_in vdd 0 sg13g2_buf_1
Xbuf_rst int_rst rst_in vdd 0 sg13g2_buf_1

* core with its CM loop closed
Xdut vdd 0 inp inn outp outn ref0 ref1 sel chop hold int_rst cm cm vcm_out vbp_tail vbn_sink vbp_casc vfold core

* comparator inputs
* The preamplifier's pair reads about 60 fF a side to ground and 100 fF across (tt, clock low).
Ccmp_p outp 0 60f
Ccmp_n outn 0 60f
Ccmp outp outn 100f

.control
save outp outn vcm_out vdd#branch xdut.xdemod.nx xdut.xdemod.ny xdut.xdemod.px xdut.xdemod.py
tran 1n 14u
let diff = v(outp) - v(outn)
let cm_error = (v(outp) + v(outn))/2 - v(vcm_out)

* integrator state at the control edges
meas tran reset_end find diff at=1.93u
meas tran first_half find diff at=5.93u
meas tran hold_start find diff at=6.0u
meas tran hold_end find diff at=6.9u
meas tran second_half find diff at=10.93u
meas tran ref1_end find diff at=12.93u
meas tran reset_final find diff at=13.93u
meas tran ref_high_start find diff at=2.313u
meas tran ref_high_end find diff at=2.812u
meas tran cm_high max cm_error from=1u to=14u
meas tran cm_low min cm_error from=1u to=14u

* chopper overlap, one N and one P switch set always on
let n_gate_on = (v(xdut.xdemod.nx) + v(xdut.xdemod.ny) + abs(v(xdut.xdemod.nx) - v(xdut.xdemod.ny))) / 2
let p_gate_on = (v(xdut.xdemod.px) + v(xdut.xdemod.py) - abs(v(xdut.xdemod.px) - v(xdut.xdemod.py))) / 2
meas tran n_gate_floor_v min n_gate_on from=1u to=14u
meas tran p_gate_ceiling_v max p_gate_on from=1u to=14u

* supply current over the first half, bench reference and buffers included
meas tran idd_avg avg i(vdd) from=2u to=5.9u
let supply_ua = -1e6 * idd_avg

* steps per period and checks
let first_step_mv = 1000 * (first_half - reset_end) / 4
let second_step_mv = 1000 * (second_half - hold_end) / 4
let ref1_step_mv = 1000 * (ref1_end - second_half) / 2
let hold_drift_mv = 1000 * (hold_end - hold_start)
let reset_residue_mv = 1000 * reset_final
let ramp_ref_high_mv = 1000 * (ref_high_end - ref_high_start)
let cm_excursion_mv = 1000 * max(abs(cm_high), abs(cm_low))
print supply_ua first_step_mv second_step_mv ref1_step_mv hold_drift_mv reset_residue_mv ramp_ref_high_mv cm_excursion_mv n_gate_floor_v p_gate_ceiling_v
.endc
.end
