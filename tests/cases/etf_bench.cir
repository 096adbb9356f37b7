Bench ETF check
.param etf_temp=62.5 etf_mv=0.8
.include etf.inc

vdd vdd 0 1.2
vheat heat 0 pwl(0 0 0.5u 0 0.501u 1.2)
vcentre centre 0 0.25
xetf inp inn centre heat vdd etf

* Difference, Fourier products and the ref0 square
bdiff diff 0 v = v(inp) - v(inn)
bsin psin 0 v = v(diff)*sin(2*pi*1e6*time)
bcos pcos 0 v = v(diff)*cos(2*pi*1e6*time)
bref ref0 0 v = (time*1e6 - floor(time*1e6) >= 117.5/360) && (time*1e6 - floor(time*1e6) < 297.5/360) ? 1 : -1
bdem pdem 0 v = v(diff)*v(ref0)

.tran 0.1n 3u 0 0.1n

.control
run
meas tran gate_time when v(xetf.gate)=0.6321 rise=1
meas tran sine_integral integ v(psin) from=2u to=3u
meas tran cosine_integral integ v(pcos) from=2u to=3u
meas tran mean_integral integ v(diff) from=2u to=3u
meas tran step0_integral integ v(pdem) from=2u to=3u
let gate_delay_ns = (gate_time - 0.5005e-6)*1e9
let amplitude_mv = 2e9*sqrt(sine_integral^2 + cosine_integral^2)
let angle_deg = 180/pi*atan(cosine_integral/sine_integral)
let mean_mv = 1e9*mean_integral
let step0_mv = 1e9*step0_integral
print gate_delay_ns amplitude_mv angle_deg mean_mv step0_mv
.endc
.end
