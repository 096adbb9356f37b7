* Thermopile common-mode regulator loop stability
.param park_ua=0.5

* supply and reference
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias vcm_out vcm_tp ibias_dac vbp_tail vbn_sink vbp_casc vfold bias
Xdac_ref ibias_dac ibias_dac 0 0 sg13_lv_nmos w=2u l=4u ng=1

* regulator under test, fed from the divider tap of bias
* The regulator inside bias keeps driving its own vcm_tp, unloaded. This copy
* shares its reference and bias lines, which carry no current into the gates.
Xregulator vdd 0 xbias.tp_div sense out vbp_tail vbn_sink tp_regulator

* loop probe at the follower's output
* Voltage and current injection together (Tian's method) give the loop gain
* whatever the impedances on either side of the break.
Vprobe sense out dc 0 ac 1
Iprobe 0 out dc 0 ac 0

* thermopile halves into the OTA input gates
* 100 fF per terminal as bench/etf.inc, 10 fF of input wiring as circuit/channel.spice,
* and 0.35 pF for an input-pair gate as bench/core_bias.sp.
Rtp_p out inp 4k
Rtp_n out inn 4k
Ctp_p inp 0 100f
Ctp_n inn 0 100f
Cwire_p inp 0 10f
Cwire_n inn 0 10f
Cgate_p inp 0 0.35p
Cgate_n inn 0 0.35p

* calibration DAC parked on vcm_tp
* Its park resistor and the replica resistor are 4 kOhm each (circuit/caldac.spice).
* The park current sinks through the resistor into the DAC units.
Rpark out park_end 4k
Ipark park_end 0 {park_ua*1e-6}
Cpark park_end 0 10f
Rreplica out replica_end 4k
Creplica replica_end 0 20f

* wire loads of vcm_tp, 20 fF in bias and 15 fF in the channel
Cwire_bias out 0 20f
Cwire_channel out 0 15f

.control
* voltage injection
ac dec 20 1 1g
let tv = -v(out) / v(sense)
set voltage_plot = $curplot

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 1g
let forward = -i(vprobe)
let ti = (1 - forward) / forward

* return ratio from the two injections
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac dc_loop_db find loop_db at=10
meas ac low_phase_deg find loop_phase at=10
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase when loop_db=0 fall=1
let unity_mhz = unity_hz / 1e6
let phase_margin_deg = 180 + phase_at_unity

* A loop whose low-frequency phase is not near zero has the wrong sign, so
* its margin is reported as zero.
if abs(low_phase_deg) gt 90
  let phase_margin_deg = 0
end
print dc_loop_db low_phase_deg unity_mhz phase_margin_deg
.endc
.end
