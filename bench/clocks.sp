* Sample clocks testbench

Vdd vdd 0 {vdd}
Vclocks vdd_clocks 0 {vdd}
Vcomparator vdd_comparator 0 {vdd}

* channel references through kit buffers
Vref0 ref0_source 0 pulse(0 {vdd} 312.8n 0.2n 0.2n 499.8n 1u)
Vref1 ref1_source 0 pulse(0 {vdd} 401.7n 0.2n 0.2n 499.8n 1u)
Xref0 ref0 ref0_source vdd 0 sg13g2_buf_1
Xref1 ref1 ref1_source vdd 0 sg13g2_buf_1

* clocks into the comparator and one buffer input
Xdut vdd_clocks 0 ref0 ref1 clk_cmp clk_ctl clocks
Xcomparator vdd_comparator 0 inp inn clk_cmp comp comparator
Xcontroller controller_clk clk_ctl vdd 0 sg13g2_buf_1
Xbit controller_bit comp vdd 0 sg13g2_buf_1

* integrator outputs that flip sign every period, so every decision toggles
Vinp input_p 0 pulse({vdd/2-5m} {vdd/2+5m} 0.6u 1n 1n 1u 2u)
Vinn input_n 0 pulse({vdd/2+5m} {vdd/2-5m} 0.6u 1n 1n 1u 2u)
Rinp input_p inp 20k
Rinn input_n inn 20k
Cinp inp 0 5p
Cinn inn 0 5p

.control
save v(ref0) v(ref1) v(clk_cmp) v(clk_ctl) i(vclocks) i(vcomparator)
tran 1n 5u
let half = @vdd[dc]/2
let low = 0.1*@vdd[dc]
let high = 0.9*@vdd[dc]
let cmp_delay = 0
let ctl_lag = 0
let clear = 0
let clear_ctl = 0
let rise = 0
let period = 1
while period <= 4
  let start = period*1u

  * later reference falling to both clocks rising
  meas tran later when v(ref1)=$&half fall=1 td=$&start
  meas tran compare when v(clk_cmp)=$&half rise=1 td=$&start
  meas tran control when v(clk_ctl)=$&half rise=1 td=$&start
  let cmp_delay = max(cmp_delay, compare - later)
  let ctl_lag = max(ctl_lag, control - compare)

  * rising edge of the comparator clock
  meas tran bottom when v(clk_cmp)=$&low rise=1 td=$&start
  meas tran top when v(clk_cmp)=$&high rise=1 td=$&start
  let rise = max(rise, top - bottom)

  * first reference rising to both clocks falling
  meas tran first when v(ref0)=$&half rise=1 td=$&start
  meas tran compare_off when v(clk_cmp)=$&half fall=1 td=$&start
  meas tran control_off when v(clk_ctl)=$&half fall=1 td=$&start
  let clear = max(clear, compare_off - first)
  let clear_ctl = max(clear_ctl, control_off - first)
  let period = period + 1
end

* average supply of the clocks and the comparator together
meas tran clocks_supply avg i(vclocks) from=1u to=5u
meas tran comparator_supply avg i(vcomparator) from=1u to=5u

* figures
let cmp_delay_ns = 1e9*cmp_delay
let ctl_lag_ns = 1e9*ctl_lag
let clear_ns = 1e9*clear
let clear_ctl_ns = 1e9*clear_ctl
let cmp_rise_ns = 1e9*rise
let supply_ua = -1e6*(clocks_supply + comparator_supply)
print cmp_delay_ns ctl_lag_ns clear_ns clear_ctl_ns cmp_rise_ns supply_ua
.endc

.end
