* Bias levels and thermopile common mode

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias vcm_out vcm_tp ibias_dac vbp_tail vbn_sink vbp_casc vfold bias
Xdac_ref ibias_dac ibias_dac 0 0 sg13_lv_nmos w=2u l=4u ng=1

* thermopile halves into the input-pair gates, DAC current out of vcm_tp
Rtp_p vcm_tp inp 4k
Rtp_n vcm_tp inn 4k
Ctp_p inp 0 100f
Ctp_n inn 0 100f
Cgate_p inp 0 0.35p
Cgate_n inn 0 0.35p
Idac vcm_tp 0 dc 0 pulse(0 0.5u 2u 1n 1n 10u 20u)

.control
* regulation
op
let vcm_tp_idle = v(vcm_tp)
let supply_ua = -1e6 * i(vdd)
let dac_ref_ua = 1e6 * @n.xdac_ref.nsg13_lv_nmos[ids]
print vcm_tp_idle v(vcm_out) v(vfold) v(vbp_casc) v(vbp_tail) v(vbn_sink) supply_ua dac_ref_ua
alter idac dc=0.5u
op
let regulation_mv = 1000 * abs(op1.vcm_tp_idle - v(vcm_tp))
print regulation_mv

* step response
alter idac dc=0
tran 2n 8u
meas tran settled find v(vcm_tp) at=1.9u
meas tran loaded find v(vcm_tp) at=7.9u
meas tran dip min v(vcm_tp) from=2u to=8u
let step_mv = 1000 * (settled - loaded)
let undershoot_mv = 1000 * (loaded - dip)
print step_mv undershoot_mv
.endc
.end
