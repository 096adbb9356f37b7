* Core swing in a closed loop
.include bench/swing.inc

.control
save outp outn vcm_out sel vdd
tran 5n 26u
let side_p = 1000 * (v(outp) - v(vcm_out))
let side_n = 1000 * (v(outn) - v(vcm_out))
let state = 1000 * (v(outp) - v(outn))
let cm_error = 1000 * ((v(outp) + v(outn))/2 - v(vcm_out))

* excursions from period 3 to the end of the conversion
meas tran p_high max side_p from=2.937u to=25.937u
meas tran p_low min side_p from=2.937u to=25.937u
meas tran n_high max side_n from=2.937u to=25.937u
meas tran n_low min side_n from=2.937u to=25.937u
meas tran state_high max state from=2.937u to=25.937u
meas tran state_low min state from=2.937u to=25.937u
meas tran cm_high max cm_error from=2.937u to=25.937u
meas tran cm_low min cm_error from=2.937u to=25.937u

* decisions of each half
meas tran sel_first avg v(sel) from=0.937u to=12.937u
meas tran sel_second avg v(sel) from=13.937u to=25.937u

* largest excursion and its margin
let p_peak = (abs(p_high) + abs(p_low) + abs(abs(p_high) - abs(p_low))) / 2
let n_peak = (abs(n_high) + abs(n_low) + abs(abs(n_high) - abs(n_low))) / 2
let swing_mv = (p_peak + n_peak + abs(p_peak - n_peak)) / 2
let swing_margin_mv = 85 - swing_mv
let state_peak_mv = (abs(state_high) + abs(state_low) + abs(abs(state_high) - abs(state_low))) / 2
let cm_peak_mv = (abs(cm_high) + abs(cm_low) + abs(abs(cm_high) - abs(cm_low))) / 2
meas tran supply avg v(vdd) from=0.1u to=0.9u
let ones_first = 12 * sel_first / supply
let ones_second = 12 * sel_second / supply
print swing_mv swing_margin_mv p_high p_low n_high n_low state_peak_mv cm_peak_mv ones_first ones_second
.endc
.end
