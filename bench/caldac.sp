* Calibration DAC testbench
.param vcm_level=0.25

Vdd vdd 0 {vdd}
Vcaldac vdd_caldac 0 {vdd}

* channel references, dac_on at 1 us and cal at 9 us, both inside the window
Vref0 ref0_source 0 pulse(0 {vdd} 312.8n 0.2n 0.2n 499.8n 1u)
Vref1 ref1_source 0 pulse(0 {vdd} 401.7n 0.2n 0.2n 499.8n 1u)
Von on_source 0 pwl(0 0 1u 0 1.0002u {vdd})
Vcal cal_source 0 pwl(0 0 9u 0 9.0002u {vdd})
Vhigh high_source 0 {vdd}
Xref0 ref0 ref0_source vdd 0 sg13g2_buf_1
Xref1 ref1 ref1_source vdd 0 sg13g2_buf_1
Xon dac_on on_source vdd 0 sg13g2_buf_1
Xcal cal cal_source vdd 0 sg13g2_buf_1
Xhigh high high_source vdd 0 sg13g2_buf_1
Xlow low 0 vdd 0 sg13g2_buf_1

* code 14 and code 1, each with its own load and bias
Xdac14 vdd_caldac 0 ref0 ref1 dac_on cal high high high low pin_p14 pin_n14 pin_c14 pin_bias14 caldac
Xdac1 vdd_caldac 0 ref0 ref1 dac_on cal low low low high pin_p1 pin_n1 pin_c1 pin_bias1 caldac

* bias block model, 1 uA through a long PMOS mirror
Ireference14 mirror14 0 1u
XPd14 mirror14 mirror14 vdd vdd sg13_lv_pmos w=4u l=10u
XPm14 bias14 mirror14 vdd vdd sg13_lv_pmos w=4u l=10u
Vbias14 bias14 pin_bias14 0
Ireference1 mirror1 0 1u
XPd1 mirror1 mirror1 vdd vdd sg13_lv_pmos w=4u l=10u
XPm1 bias1 mirror1 vdd vdd sg13_lv_pmos w=4u l=10u
Vbias1 bias1 pin_bias1 0

* ETF load: 4 kOhm halves, 100 fF pad and 150 fF OTA gate per input, centre tap from the bias block
Vcm14 vcm_source14 0 {vcm_level}
Rcm14 vcm_source14 vcm14 2k
Vp14 inp14 pin_p14 0
Vn14 inn14 pin_n14 0
Vc14 vcm14 pin_c14 0
Rp14 inp14 vcm14 4k
Rn14 inn14 vcm14 4k
Cp14 inp14 0 250f
Cn14 inn14 0 250f
Vcm1 vcm_source1 0 {vcm_level}
Rcm1 vcm_source1 vcm1 2k
Vp1 inp1 pin_p1 0
Vn1 inn1 pin_n1 0
Vc1 vcm1 pin_c1 0
Rp1 inp1 vcm1 4k
Rn1 inn1 vcm1 4k
Cp1 inp1 0 250f
Cn1 inn1 0 250f

* The differential charge is the integral of i(vn) - i(vp), the current that the DAC
* pulls out of inn less that out of inp, so a positive pulse reads +I. Each current edge
* is taken at the 50% point of the gate of the switch that opens there, the park switch
* where a pulse starts and the input switch where it ends. The charge of an edge is the
* integral over 10 ns either side, less the plateau current times the part of that window
* after a start or before an end. A dummy driven in phase instead of antiphase reads
* about 0.5 fC.
* Note that $& prints six digits, so the ideal share uses the window limits as rounded.
.control
save v(ref0) v(ref1) v(xdac14.positive) v(xdac14.negative) v(xdac14.park) v(xdac1.positive) v(xdac1.negative) v(xdac1.park)
+ i(vp14) i(vn14) i(vc14) i(vp1) i(vn1) i(vcaldac) i(vbias14)
tran 1n 21u 0 5n
let half = @vdd[dc]/2
let window = 10n
let pulses = 12

* currents while dac_on is low
meas tran supply_off avg i(vcaldac) from=0.2u to=0.95u
meas tran bias_off avg i(vbias14) from=0.2u to=0.95u
meas tran p_off avg i(vp14) from=0.2u to=0.95u
meas tran n_off avg i(vn14) from=0.2u to=0.95u
meas tran c_off avg i(vc14) from=0.2u to=0.95u
let off_na = 1e9*(abs(supply_off) + abs(bias_off) + abs(p_off) + abs(n_off) + abs(c_off))

* plateaus and edge charges of every pulse
let charge = 0
foreach code 14 1
  let differential = i(vn{$code}) - i(vp{$code})
  let pulse = 1
  while pulse <= pulses
    let opening = 2*pulse - 1
    meas tran t1 when v(xdac{$code}.park)=$&half fall=$&opening
    meas tran t2 when v(xdac{$code}.positive)=$&half fall=$&pulse
    let opening = 2*pulse
    meas tran t3 when v(xdac{$code}.park)=$&half fall=$&opening
    meas tran t4 when v(xdac{$code}.negative)=$&half fall=$&pulse
    let from = t1 + 20n
    let to = t2 - 20n
    meas tran high avg differential from=$&from to=$&to
    let from = t3 + 20n
    let to = t4 - 20n
    meas tran low avg differential from=$&from to=$&to
    let from = t1 - window
    let to = t1 + window
    meas tran q1 integ differential from=$&from to=$&to
    let share1 = high*($&to - t1)
    let from = t2 - window
    let to = t2 + window
    meas tran q2 integ differential from=$&from to=$&to
    let share2 = high*(t2 - $&from)
    let from = t3 - window
    let to = t3 + window
    meas tran q3 integ differential from=$&from to=$&to
    let share3 = low*($&to - t3)
    let from = t4 - window
    let to = t4 + window
    meas tran q4 integ differential from=$&from to=$&to
    let share4 = low*(t4 - $&from)
    let charge = max(charge, abs(q1 - share1))
    let charge = max(charge, abs(q2 - share2))
    let charge = max(charge, abs(q3 - share3))
    let charge = max(charge, abs(q4 - share4))
    let height = (high - low)/2
    if pulse = 1
      let first = height
    end
    let pulse = pulse + 1
  end
  let height{$code} = height
  let first{$code} = first
end

* mean delay from the reference pins to the opening switches, last pulse
let from = t1 - 2n
meas tran edge1 when v(ref0)=$&half rise=1 td=$&from
let from = t2 - 2n
meas tran edge2 when v(ref1)=$&half rise=1 td=$&from
let from = t3 - 2n
meas tran edge3 when v(ref0)=$&half fall=1 td=$&from
let from = t4 - 2n
meas tran edge4 when v(ref1)=$&half fall=1 td=$&from
let delay = (t1 - edge1 + t2 - edge2 + t3 - edge3 + t4 - edge4)/4

* figures
let charge_fc = 1e15*charge
let current_na = 1e9*height14
let current_code1_na = 1e9*height1
let settle_pct = 100*abs(height14 - first14)/height14
let delay_ps = 1e12*delay

* code 14 against fourteen code-1 units, the ratio that the weighted count assumes
let weight_ratio = height14/(14*height1)
print charge_fc current_na current_code1_na weight_ratio settle_pct off_na delay_ps
.endc

.end
