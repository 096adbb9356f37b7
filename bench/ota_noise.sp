* OTA input-referred noise
* Prints the input-referred density at 1 MHz. The share of each device is in
* ota_noise_share.sp, whose probes name schematic devices.

* supply and reference
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias vcm_out vcm_tp ibias_dac vbp_tail vbn_sink vbp_casc vfold bias
Xdac_ref ibias_dac ibias_dac 0 0 sg13_lv_nmos w=2u l=4u ng=1

* thermopile source, servo in series
* The ETF resistors are noiseless so that the figure is the OTA alone.
Vin sig 0 dc 0 ac 1
Esig_p etf_p servo_p sig 0 0.5
Esig_n etf_n servo_n sig 0 -0.5
Eservo_p servo_p vcm_tp servo 0 0.5
Eservo_n servo_n vcm_tp servo 0 -0.5
Rtp_p etf_p inp 4k noisy=0
Rtp_n etf_n inn 4k noisy=0
Ctp_p inp 0 100f
Ctp_n inn 0 100f

* DC servo, unity loop gain near 0.1 Hz
* Its DC gain is one rather than infinite, so the operating point converges
* and the output offset stays near the input offset.
Gservo 0 servo outp outn 1e-6
Rservo servo 0 1e6 noisy=0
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
* input-referred density at 1 MHz
* ngspice 45 may mis-sum PSP's channel and edge flicker terms, so the
* core_flicker bench compares the .noise drain current of one input device
* (360/0.5 um, its well at vdd, 9 to 97 uA) with PSP's own operating-point
* sid and sfl. They agree within 1e-4 at 1 kHz and 1 MHz at all four
* corners (schematic), and the edge term sfledge is zero in these models, so
* nothing is mis-summed here.
noise v(outp,outn) Vin dec 20 10k 10meg 1
setplot noise1
let at_1mhz = abs(frequency - 1e6) lt 1e3
let noise_nv = 1e9 * vecmax(inoise_spectrum * at_1mhz)
print noise_nv

.endc
.end
