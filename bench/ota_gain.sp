* OTA differential gain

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

* control inputs, chopper held in one state
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Xbuf_ref0 ref0 high_in vdd 0 sg13g2_buf_1
Xbuf_ref1 ref1 low_in vdd 0 sg13g2_buf_1
Xbuf_sel sel low_in vdd 0 sg13g2_buf_1
Xbuf_chop chop low_in vdd 0 sg13g2_buf_1
Xbuf_hold hold low_in vdd 0 sg13g2_buf_1
Xbuf_rst int_rst low_in vdd 0 sg13g2_buf_1

* core with its CM loop closed
Xdut vdd 0 inp inn outp outn ref0 ref1 sel chop hold int_rst cm cm vcm_out vbp_tail vbn_sink vbp_casc vfold core

* comparator inputs
* The preamplifier's pair reads about 60 fF a side to ground and 100 fF across (tt, clock low).
Ccmp_p outp 0 60f
Ccmp_n outn 0 60f
Ccmp outp outn 100f

.control
* gain against the voltage at the core inputs, so the servo drops out
ac dec 10 0.1 100meg
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)

* plateau between the servo corner and the integrator pole
meas ac dc_gain_db find gain_db at=10
meas ac gain_1hz_db find gain_db at=1
meas ac pole_hz when gain_db=dc_gain_db-3
meas ac unity_hz when gain_db=0
let rc_us = 1e6 / (2 * pi * pole_hz)
let unity_mhz = unity_hz / 1e6
print dc_gain_db gain_1hz_db pole_hz rc_us unity_mhz
.endc
.end
