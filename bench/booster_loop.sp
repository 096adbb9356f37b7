* Cascode booster loop stability
.include circuit/ota.spice
.include circuit/demod.spice
.include circuit/integrator.spice

* supply and reference
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias vcm_out vcm_tp ibias_dac vbp_tail vbn_sink vbp_casc vfold bias
Xdac_ref ibias_dac ibias_dac 0 0 sg13_lv_nmos w=2u l=4u ng=1

* thermopile source, servo in series
Vin sig 0 dc 0 ac 0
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

* control inputs, chopper held in one state
* ref0 high with sel and chop low turns ny on, so booster a drives gb and
* XMN4's source sb reaches fa through XMN3 of the N chopper.
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Xbuf_ref0 ref0 high_in vdd 0 sg13g2_buf_1
Xbuf_ref1 ref1 low_in vdd 0 sg13g2_buf_1
Xbuf_sel sel low_in vdd 0 sg13g2_buf_1
Xbuf_chop chop low_in vdd 0 sg13g2_buf_1
Xbuf_hold hold low_in vdd 0 sg13g2_buf_1
Xbuf_rst int_rst low_in vdd 0 sg13g2_buf_1

* core blocks wired as in circuit/core.spice, CM loop closed
* boost_a and boost_b are internal to core, so its three blocks are placed
* here from their schematics and the booster loops run on the schematic only.
Xota vdd 0 inp inn oa ob fa fb sa sb ga gb boost_a boost_b pa pb qa qb cm cm vcm_out vbp_tail vbn_sink vbp_casc vfold ota
Xdemod vdd 0 ref0 ref1 sel chop hold fa fb sa sb ga gb gate_a gate_b pa pb qa qb demod
Xint vdd 0 oa ob outp outn chop hold int_rst vcm_out integrator

* loop probes between each booster output and the gate chopper
* Voltage and current injection together (Tian's method) give the loop gain
* whatever the impedances on either side of the break.
Vprobe_a gate_a boost_a dc 0 ac 0
Iprobe_a 0 boost_a dc 0 ac 0
Vprobe_b gate_b boost_b dc 0 ac 0
Iprobe_b 0 boost_b dc 0 ac 0

* wire loads of the loop nets
* Wiring capacitance of build/extracted/core_reduced.spice (make extracted),
* rounded to 1 fF. The booster nets sit on the OTA side of the break. The a
* and b nets of each pair run side by side, so their coupling stays a
* capacitor between them.
XW1 boost_a 0 cparasitic c=86f
XW2 boost_b 0 cparasitic c=87f
XW3 boost_a boost_b cparasitic c=78f
XW4 ga 0 cparasitic c=140f
XW5 gb 0 cparasitic c=140f
XW6 ga gb cparasitic c=97f
XW7 ga oa cparasitic c=6f
XW8 gb ob cparasitic c=7f
XW9 ga sa cparasitic c=6f
XW10 gb sb cparasitic c=6f
XW11 fa 0 cparasitic c=142f
XW12 fb 0 cparasitic c=142f
XW13 fa fb cparasitic c=128f
XW14 sa 0 cparasitic c=58f
XW15 sb 0 cparasitic c=57f
XW16 sa sb cparasitic c=49f
XW17 xota.boost_mirror_a 0 cparasitic c=94f
XW18 xota.boost_mirror_b 0 cparasitic c=94f
XW19 xota.boost_mirror_a xota.boost_mirror_b cparasitic c=80f
XW20 xota.boost_tail_a 0 cparasitic c=50f
XW21 xota.boost_tail_b 0 cparasitic c=50f
XW22 xota.boost_tail_a xota.boost_tail_b cparasitic c=47f

* comparator inputs
* The preamplifier's pair reads about 60 fF a side to ground and 100 fF across (tt, clock low).
Ccmp_p outp 0 60f
Ccmp_n outn 0 60f
Ccmp outp outn 100f

.control
* booster a, voltage injection
alter vprobe_a acmag=1
ac dec 20 1 1g
let tv = -v(boost_a) / v(gate_a)
set voltage_plot = $curplot

* booster a, current injection
alter vprobe_a acmag=0
alter iprobe_a acmag=1
ac dec 20 1 1g
let forward = -i(vprobe_a)
let ti = (1 - forward) / forward
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)

* booster a, margin
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac dc_loop_a_db find loop_db at=10
meas ac low_phase_a_deg find loop_phase at=10
meas ac peak_loop_a_db max loop_db
meas ac unity_a_hz when loop_db=0 fall=1
meas ac phase_at_unity_a find loop_phase when loop_db=0 fall=1
let unity_a_mhz = unity_a_hz / 1e6
let phase_margin_a_deg = 180 + phase_at_unity_a

* A loop whose low-frequency phase is not near zero has the wrong sign, so
* its margin is reported as zero.
if abs(low_phase_a_deg) gt 90
  let phase_margin_a_deg = 0
end
print dc_loop_a_db peak_loop_a_db low_phase_a_deg unity_a_mhz phase_margin_a_deg

* booster b, voltage injection
alter iprobe_a acmag=0
alter vprobe_b acmag=1
ac dec 20 1 1g
let tv = -v(boost_b) / v(gate_b)
set voltage_plot = $curplot

* booster b, current injection
alter vprobe_b acmag=0
alter iprobe_b acmag=1
ac dec 20 1 1g
let forward = -i(vprobe_b)
let ti = (1 - forward) / forward
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)

* booster b, margin
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac dc_loop_b_db find loop_db at=10
meas ac low_phase_b_deg find loop_phase at=10
meas ac peak_loop_b_db max loop_db
meas ac unity_b_hz when loop_db=0 fall=1
meas ac phase_at_unity_b find loop_phase when loop_db=0 fall=1
let unity_b_mhz = unity_b_hz / 1e6
let phase_margin_b_deg = 180 + phase_at_unity_b
if abs(low_phase_b_deg) gt 90
  let phase_margin_b_deg = 0
end
print dc_loop_b_db peak_loop_b_db low_phase_b_deg unity_b_mhz phase_margin_b_deg
.endc
.end
