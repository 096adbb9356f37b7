* Common-mode loop stability

* supply and reference
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias vcm_out vcm_tp ibias_dac vbp_tail vbn_sink vbp_casc vfold bias
Xdac_ref ibias_dac ibias_dac 0 0 sg13_lv_nmos w=2u l=4u ng=1

* thermopile source, servo in series
Vin sig 0 dc 0 ac 1
Esig_p etf_p servo_p sig 0 0.5
Esig_n etf_n servo_n sig 0 -0.5
Eservo_p servo_p vcm_tp servo 0 0.5
Eservo_n servo_n vcm_tp servo 0 -0.5
Rtp_p etf_p inp 4k
Rtp_n etf_n inn 4k
Ctp_p inp 0 100f
Ctp_n inn 0 100f

* DC servo, unity loop gain near 0.1 Hz
* Its DC gain is one rather than infinite, so the operating point converges
* and the output offset stays near the input offset.
Gservo 0 servo outp outn 1e-6
Rservo servo 0 1e6
Cservo servo 0 0.02

* loop probe between cm_sense and cm_ctrl
* Voltage and current injection together (Tian's method) give the loop gain
* whatever the impedances on either side of the break.
Vprobe cm_ctrl cm_sense dc 0 ac 1
Iprobe 0 cm_sense dc 0 ac 0

* control inputs, chopper held in one state or in hold
.param hold_on=0
Vhold hold_in 0 {hold_on*vdd}
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Xbuf_ref0 ref0 high_in vdd 0 sg13g2_buf_1
Xbuf_ref1 ref1 low_in vdd 0 sg13g2_buf_1
Xbuf_sel sel low_in vdd 0 sg13g2_buf_1
Xbuf_chop chop low_in vdd 0 sg13g2_buf_1
Xbuf_hold hold hold_in vdd 0 sg13g2_buf_1
Xbuf_rst int_rst low_in vdd 0 sg13g2_buf_1

* core, CM loop opened by the probe
Xdut vdd 0 inp inn outp outn ref0 ref1 sel chop hold int_rst cm_sense cm_ctrl vcm_out vbp_tail vbn_sink vbp_casc vfold core

* comparator inputs
* The preamplifier's pair reads about 60 fF a side to ground and 100 fF across (tt, clock low).
Ccmp_p outp 0 60f
Ccmp_n outn 0 60f
Ccmp outp outn 100f

* The detached capacitors float in hold, so 1 GOhm gives them a DC level.
Rhold_p outp vcm_out {1e9 + (1 - hold_on)*1e15}
Rhold_n outn vcm_out {1e9 + (1 - hold_on)*1e15}

.control
* voltage injection
ac dec 20 1k 1g
let tv = -v(cm_sense) / v(cm_ctrl)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1k 1g
let forward = -i(vprobe)
let ti = (1 - forward) / forward

* return ratio from the two injections
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac dc_loop_db find loop_db at=1e3
meas ac low_phase_deg find loop_phase at=1e3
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
