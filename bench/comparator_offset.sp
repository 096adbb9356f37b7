* Comparator offset in the channel
.param first_step=8m step_ratio=0.8

Vdd vdd 0 {vdd}
Vcomparator vdd_comparator 0 {vdd}

* references through kit inverters (ref0 at 117.5 deg, ref1 at 149.5 deg of 1 MHz)
* Both references start high, so the operating point has the comparator in reset.
* With its clock high at the operating point the latch sat balanced at mid-rail,
* and one mismatch sample stopped with a timestep too small at its second decision.
Vref0 ref0_source 0 pulse(0 {vdd} 825.889n 1n 1n 499n 1u)
Vref1 ref1_source 0 pulse(0 {vdd} 914.778n 1n 1n 499n 1u)
Xref0 ref0 ref0_source vdd 0 sg13g2_inv_4
Xref1 ref1 ref1_source vdd 0 sg13g2_inv_4
.include bench/step_marks.inc

* clocks and comparator as wired in the channel
Xclocks vdd 0 ref0 ref1 clk_cmp clk_ctl clocks
Xdut vdd_comparator 0 inp inn clk_cmp comp comparator
Xcontroller_clock controller_clk clk_ctl vdd 0 sg13g2_buf_1
Xcontroller_bit controller_bit comp vdd 0 sg13g2_buf_1

* channel wire loads
Cw_ref0 ref0 0 40f
Cw_ref1 ref1 0 40f
Cw_clk clk_cmp 0 8f
Cw_comp comp 0 5f
Cw_inp inp 0 8f
Cw_inn inn 0 8f

* integrator seen by the comparator: 2 x 6.5 pF across the outputs, and per side
* 4 pF of CM compensation and about 0.3 pF of OTA output wiring and devices
Cint inp inn 13p
Cota_p inp 0 4.3p
Cota_n inn 0 4.3p

* Search for the threshold, one step per period against the last decision.
* Each step moves the trim node in a 200 ns window that starts 80 ns after the
* decision, and the steps shrink by step_ratio a period. A ratio above one half
* lets later steps undo a wrong early decision.
Vwindow window 0 pulse(0 1 1u 1n 1n 198n 1u)
Btrim 0 trim i={-1n*v(window)/200n*first_step*pow(step_ratio, floor(time/1u))*(2*v(comp)/vdd - 1)}
Ctrim trim 0 1n
Rtrim trim 0 1e15

* inputs at vdd/2 through 10 kOhm per side
Esource_p source_p 0 vol={vdd/2 + v(trim)/2}
Esource_n source_n 0 vol={vdd/2 - v(trim)/2}
Rsource_p source_p inp 10k
Rsource_n source_n inn 10k

* Raise the convergence floors from 1 uV and 1 pA to 100 uV and 1 nA, as in the
* channel bench, because the runs take about 70 s instead of 100 s. With either
* floors one of 20 mismatch samples stops with a timestep too small at a
* comparator clock (doc/failures.md), and the samples that finish with both agree
* within 0.04 mV.
.options vntol=1e-4 abstol=1e-9

.control
save v(comp) v(inp) v(inn)
tran 1n 40u
let end_time = time[length(time) - 1]
set end_time = "$&end_time"

* Read the input at 0.9 us of each period, before the clock edge and its kick,
* and the decision at 0.99 us, before the next step.
linearize v(comp) v(inp) v(inn)
let complete = $end_time ge 39.9u
let half = @vdd[dc]/2
let difference = v(inp) - v(inn)
let count = 39
let inputs = vector(count)
let decisions = vector(count)
let k = 0
while k < count
  let sample = (k + 1)*1000 - 100
  let inputs[k] = difference[sample]
  let decisions[k] = v(comp)[sample + 90] gt half
  let input_mv = 1e3*inputs[k]
  let decided = decisions[k]
  echo period $&k input $&input_mv mV decided $&decided
  let k = k + 1
end

* threshold from the last ten decisions, where the steps are below 0.1 mV
let tail = 10
let total = 0
let ones = 0
let k = count - tail
while k < count
  let total = total + inputs[k]
  let ones = ones + decisions[k]
  let k = k + 1
end

* A transient that stopped early, or a search whose last decisions all agree,
* prints no offset, so the run fails.
if (complete eq 0) or (ones eq 0) or (ones eq tail)
  echo no offset, transient complete $&complete, $&ones of $&tail last decisions are 1
else
  * offset, the differential input at which the decision changes
  let offset_mv = 1e3*total/tail
  let offset_abs_mv = abs(offset_mv)
  print offset_mv offset_abs_mv
end
.endc

.end
