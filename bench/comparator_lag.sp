* Comparator input lag
.param first_step=8m step_ratio=0.8

Vdd vdd 0 {vdd}

* clock through a kit buffer, rising about 920 ns into each period as in the channel
Vclock clock_source 0 pulse(0 {vdd} 920n 0.2n 0.2n 400n 1u)
Xclock clk clock_source vdd 0 sg13g2_buf_1

* one comparator on a held input and one on a ramp through the clock edge
Xheld vdd 0 held_p held_n clk held_comp comparator
Xramp vdd 0 ramp_p ramp_n clk ramp_comp comparator
Xheld_load held_buffered held_comp vdd 0 sg13g2_buf_1
Xramp_load ramp_buffered ramp_comp vdd 0 sg13g2_buf_1

* Search each threshold as the offset bench does, one step per period against
* the last decision, in a window that starts 80 ns after the decision.
Vwindow window 0 pulse(0 1 1u 1n 1n 198n 1u)
Bheld_trim 0 held_trim i={-1n*v(window)/200n*first_step*pow(step_ratio, floor(time/1u))*(2*v(held_comp)/vdd - 1)}
Bramp_trim 0 ramp_trim i={-1n*v(window)/200n*first_step*pow(step_ratio, floor(time/1u))*(2*v(ramp_comp)/vdd - 1)}
Cheld_trim held_trim 0 1n
Cramp_trim ramp_trim 0 1n
Rheld_trim held_trim 0 1e15
Rramp_trim ramp_trim 0 1e15

* inputs at vdd/2, the ramp rising 1 mV/ns through its trim at 920.1 ns into
* each period; the control block uses the same slope and time
Eheld_p held_p 0 vol={vdd/2 + v(held_trim)/2}
Eheld_n held_n 0 vol={vdd/2 - v(held_trim)/2}
Eramp_p ramp_p 0 vol={vdd/2 + (v(ramp_trim) + 1e6*(time - floor(time/1u)*1u - 920.1n))/2}
Eramp_n ramp_n 0 vol={vdd/2 - (v(ramp_trim) + 1e6*(time - floor(time/1u)*1u - 920.1n))/2}

.control
save v(clk) v(held_comp) v(ramp_comp) v(held_trim) v(ramp_trim)
tran 1n 32u
let end_time = time[length(time) - 1]
set end_time = "$&end_time"
let half = @vdd[dc]/2

* clock edge of the last period against the ramp's zero
meas tran edge when v(clk)=$&half rise=31
let clock_offset = edge - 30u - 920.1n
set clock_offset = "$&clock_offset"

* Read each trim at 0.9 us of the last ten periods and the decision at 0.99 us.
linearize v(held_comp) v(ramp_comp) v(held_trim) v(ramp_trim)
let complete = $end_time ge 31.9u
let half = @vdd[dc]/2
let clock_offset = $clock_offset
let tail = 10
let held_total = 0
let ramp_total = 0
let held_ones = 0
let ramp_ones = 0
let k = 32 - tail
while k < 32
  let sample = k*1000 - 100
  let held_total = held_total + v(held_trim)[sample]
  let ramp_total = ramp_total + v(ramp_trim)[sample]
  let held_ones = held_ones + (v(held_comp)[sample + 90] gt half)
  let ramp_ones = ramp_ones + (v(ramp_comp)[sample + 90] gt half)
  let k = k + 1
end

* A transient that stopped early, or a search whose last decisions all agree,
* prints no lag, so the run fails.
if (complete eq 0) or (held_ones eq 0) or (held_ones eq tail) or (ramp_ones eq 0) or (ramp_ones eq tail)
  echo no lag, transient complete $&complete, last decisions $&held_ones and $&ramp_ones of $&tail are 1
else
  * The ramp comparator decides on the input of lag_ns before its clock edge.
  let held_offset_mv = 1e3*held_total/tail
  let ramp_offset_mv = 1e3*ramp_total/tail
  let lag_ns = 1e9*(clock_offset + (ramp_total - held_total)/tail/1e6)
  print held_offset_mv ramp_offset_mv lag_ns
end
.endc

.end
