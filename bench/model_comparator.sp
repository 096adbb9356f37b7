* Comparator threshold and delay for the channel model
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/bench/step_marks.inc

vdd vdd 0 {vdd}

* references through kit inverters, starting high so that the comparator is in reset at the operating point
vref0 ref0_source 0 pulse(0 {vdd} 825.889n 1n 1n 499n 1u)
vref1 ref1_source 0 pulse(0 {vdd} 914.778n 1n 1n 499n 1u)
xref0 ref0 ref0_source vdd 0 sg13g2_inv_4
xref1 ref1 ref1_source vdd 0 sg13g2_inv_4

* clocks and comparator as wired in the channel
xclocks vdd 0 ref0 ref1 clk_cmp clk_ctl clocks
xcomparator vdd 0 inp inn clk_cmp comp comparator
xclock clock clk_ctl vdd 0 sg13g2_buf_1
xcomp comp_buffered comp vdd 0 sg13g2_buf_1

* channel wire loads
xw1 ref0 0 cparasitic c=40f
xw2 ref1 0 cparasitic c=40f
xw5 inp 0 cparasitic c=8f
xw6 inn 0 cparasitic c=8f
xw7 clk_cmp 0 cparasitic c=8f
xw8 comp 0 cparasitic c=5f

* integrator seen by the comparator: 2 x 6.5 pF across, 4 pF of CM compensation and about 0.3 pF of OTA output wiring and devices per side
cint inp inn 13p
cside_p inp 0 4.3p
cside_n inn 0 4.3p

* Search for the threshold, one step a period against the last decision, as in
* the offset bench. The trim moves in the first 200 ns of a period, long after
* the decision, and its steps shrink by step_ratio a period. It stands still
* after the search, and the probe then adds an overdrive of alternating sign.
.param first_step=8m step_ratio=0.8
vwindow window 0 pwl(@WINDOW@)
btrim 0 trim i={-1n*v(window)/200n*first_step*pow(step_ratio, floor(time/1u))*(2*v(comp)/vdd - 1)}
ctrim trim 0 1n
rtrim trim 0 1e15
vprobe probe 0 pwl(@PROBE@)

* inputs at vdd/2 through 1 kOhm per side, which settle within 0.1 us
esource_p source_p 0 vol={vdd/2 + (v(trim) + v(probe))/2}
esource_n source_n 0 vol={vdd/2 - (v(trim) + v(probe))/2}
rsource_p source_p inp 1k
rsource_n source_n inn 1k

.options reltol=1e-4

.control
save v(inp) v(inn) v(comp) v(clk_cmp) v(clk_ctl)
tran 5n @STOP@
rusage all
let difference = v(inp) - v(inn)
let half = @vdd[dc]/2

* input before and decision after each clock, then the probes' delays
@MEASURES@
.endc
.end
