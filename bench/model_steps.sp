* Integrator steps for the channel model
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
@ETF_PARAMS@
.include @CHANNEL@
.include @ROOT@/bench/etf.inc

* supply and reference current
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias dc 10u

* drive and phase references (ref0 at 117.5 deg, ref1 at 149.5 deg of 1 MHz)
vref0 ref0_source 0 pulse({vdd} 0 325.889n 1n 1n 499n 1u)
vref1 ref1_source 0 pulse({vdd} 0 414.778n 1n 1n 499n 1u)
xref0 ref0 ref0_source vdd 0 sg13g2_inv_4
xref1 ref1 ref1_source vdd 0 sg13g2_inv_4

* electrothermal filter, heater gated by the sequence
xetf inp inn vcm_tp heat vdd etf

* channel with the comparator's clock held low
* The comparator stays on the integrator as its load, but it never decides,
* so it adds no kickback and no time points at its clock.
xchannel vdd 0 ibias inp inn vcm_tp ref0 ref1 sel chop hold int_rst dac_on cal code3 code2 code1 code0
+ comp clk_ctl outp outn channel_quiet

* controller's input buffers as loads
xclock clock clk_ctl vdd 0 sg13g2_buf_1
xcomp comp_buffered comp vdd 0 sg13g2_buf_1

* control sequence, inverted sources through standard cells as the controller's bridges
@CONTROLS@

* The channel bench's method, tolerances and step cap. This deck has no XSPICE
* device, so ngspice keeps its truncation tolerance at 7, which reads the DAC's
* and the ETF's steps within 0.1 % of the gear run with a 5 ns cap at tt in
* three fifths of its Newton iterations.
.options method=trap reltol=1e-3 vntol=1e-4 abstol=1e-9

.control
save v(outp) v(outn)
tran 5n @STOP@ 0 10n
rusage all
let difference = v(outp) - v(outn)

* integrator state at 930 ns of each period
@MEASURES@
.endc
.end
