* Integrator switch resistance
.include circuit/integrator.spice

Vdd vdd 0 {vdd}
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Xbuf_chop chop low_in vdd 0 sg13g2_buf_1
Xbuf_hold hold low_in vdd 0 sg13g2_buf_1
Xbuf_open open low_in vdd 0 sg13g2_buf_1
Xbuf_rst int_rst high_in vdd 0 sg13g2_buf_1
Vcm vcm 0 {vdd/2}

* swap switches, 10 mV across each straight switch
Vswap_p oa_s 0 {vdd/2 + 0.01}
Vswap_n ob_s 0 {vdd/2 - 0.01}
Vcap_p outp_s 0 {vdd/2}
Vcap_n outn_s 0 {vdd/2}
Xswap vdd 0 oa_s ob_s outp_s outn_s chop hold open vcm integrator

* reset switch, 10 mV across it
Vrst_p outp_r 0 {vdd/2 + 0.005}
Vrst_n outn_r 0 {vdd/2 - 0.005}
Xreset vdd 0 oa_r ob_r outp_r outn_r chop hold int_rst vcm integrator

.control
op
let swap_kohm = 0.01 / abs(i(vswap_p)) / 1000
let reset_kohm = 0.01 / abs(i(vrst_p)) / 1000
print swap_kohm reset_kohm
.endc
.end
