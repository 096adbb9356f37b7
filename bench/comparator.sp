* Comparator testbench

Vdd vdd 0 {vdd}
Vcomparator vdd_comparator 0 {vdd}

* clock through a kit buffer
Vclock clock_source 0 pulse(0 {vdd} 1u 0.2n 0.2n 400n 1u)
Xclock clk clock_source vdd 0 sg13g2_buf_1

* comparator into one buffer input
Xdut vdd_comparator 0 inp inn clk comp comparator
Xload controller_in comp vdd 0 sg13g2_buf_1

* integrator model: 13 pF differential, 1 pF per side to ground
Cdiff inp inn 13p
Cp inp 0 1p
Cn inn 0 1p
Edifference difference 0 inp inn 1

* input steps, connected only while the comparator is in reset
Vconnect connect 0 pulse(0 1 0.45u 1n 1n 0.45u 1u)
Sp source_p inp connect 0 hold_switch
Sn source_n inn connect 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=2k roff=1e13

* differential input of each decision, in volts, also listed in the control block
* Each sign of the 0.5 mV decision follows both a large decision and a 0.5 mV one
* of the other sign, so comp toggles at every 0.5 mV decision and its delay can be timed.
.param step1=150m step2=-0.5m step3=0.5m step4=-120m step5=0.5m step6=-0.5m step7=40m step8=-7m step9=0.5m step10=-0.5m
Vsp source_p 0 pwl(0 {vdd/2+step1/2}
+ 1.46u {vdd/2+step1/2} 1.47u {vdd/2+step2/2}
+ 2.46u {vdd/2+step2/2} 2.47u {vdd/2+step3/2}
+ 3.46u {vdd/2+step3/2} 3.47u {vdd/2+step4/2}
+ 4.46u {vdd/2+step4/2} 4.47u {vdd/2+step5/2}
+ 5.46u {vdd/2+step5/2} 5.47u {vdd/2+step6/2}
+ 6.46u {vdd/2+step6/2} 6.47u {vdd/2+step7/2}
+ 7.46u {vdd/2+step7/2} 7.47u {vdd/2+step8/2}
+ 8.46u {vdd/2+step8/2} 8.47u {vdd/2+step9/2}
+ 9.46u {vdd/2+step9/2} 9.47u {vdd/2+step10/2})
Vsn source_n 0 pwl(0 {vdd/2-step1/2}
+ 1.46u {vdd/2-step1/2} 1.47u {vdd/2-step2/2}
+ 2.46u {vdd/2-step2/2} 2.47u {vdd/2-step3/2}
+ 3.46u {vdd/2-step3/2} 3.47u {vdd/2-step4/2}
+ 4.46u {vdd/2-step4/2} 4.47u {vdd/2-step5/2}
+ 5.46u {vdd/2-step5/2} 5.47u {vdd/2-step6/2}
+ 6.46u {vdd/2-step6/2} 6.47u {vdd/2-step7/2}
+ 7.46u {vdd/2-step7/2} 7.47u {vdd/2-step8/2}
+ 8.46u {vdd/2-step8/2} 8.47u {vdd/2-step9/2}
+ 9.46u {vdd/2-step9/2} 9.47u {vdd/2-step10/2})

.control
save v(clk) v(comp) v(difference) i(vcomparator)
tran 1n 11u
let half = @vdd[dc]/2
compose steps values 150m (-0.5m) 0.5m (-120m) 0.5m (-0.5m) 40m (-7m) 0.5m (-0.5m)
let delay = 0
let kick = 0
let wrong_decisions = 0
let k = 0
while k < length(steps)
  let number = k + 1
  let edge = number*1u

  * clock to output, 0.5 mV decisions only
  if abs(steps[k]) < 1m
    let after = edge - 10n
    meas tran tclk when v(clk)=$&half rise=$&number
    meas tran tcomp when v(comp)=$&half cross=1 td=$&after
    let delay = max(delay, tcomp - tclk)
  end

  * level in the middle of the clock phase
  let probe = edge + 300n
  meas tran level find v(comp) at=$&probe
  if (level > half) ne (steps[k] > 0)
    let wrong_decisions = wrong_decisions + 1
  end

  * differential kick while the inputs float
  let before = edge - 5n
  let late = edge + 440n
  meas tran start find v(difference) at=$&before
  meas tran high max v(difference) from=$&before to=$&late
  meas tran low min v(difference) from=$&before to=$&late
  let kick = max(kick, max(high - start, start - low))
  let k = k + 1
end

* figures
meas tran supply avg i(vcomparator) from=1u to=11u
let delay_ns = delay*1e9
let kickback_mv = kick*1e3
let idd_ua = -supply*1e6
print delay_ns kickback_mv wrong_decisions idd_ua
.endc

.end
