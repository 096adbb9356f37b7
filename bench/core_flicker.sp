* Flicker noise of one input device

* input device at its operating point, drain into a low resistance
Vdd vdd 0 {vdd}
Vsource src 0 0.75
Vgate gate 0 dc 0.33 ac 0
Vdrain drain_bias 0 0.3
XMP1 drain gate src vdd sg13_lv_pmos w=360u l=0.5u ng=36
Rload drain drain_bias 100 noisy=0

.control
* densities that PSP reports at the operating point
op
let ids_ua = 1e6 * @n.xmp1.nsg13_lv_pmos[ids]
let sid = @n.xmp1.nsg13_lv_pmos[sid]
let sfl = @n.xmp1.nsg13_lv_pmos[sfl]
let sfl_edge = @n.xmp1.nsg13_lv_pmos[sfledge]
let rout = 1 / @n.xmp1.nsg13_lv_pmos[gds]
let rload = 100 * rout / (100 + rout)
let expected_1k = sqrt(sid + sfl / 1e3)
let expected_1meg = sqrt(sid + sfl / 1e6)
print ids_ua sid sfl sfl_edge

* drain-current density from .noise
noise v(drain) Vgate dec 3 1e3 1e6
setplot noise1
let at_1k = abs(frequency - 1e3) lt 1
let at_1meg = abs(frequency - 1e6) lt 1e3
let simulated_1k = vecmax(onoise_spectrum * at_1k) / op1.rload
let simulated_1meg = vecmax(onoise_spectrum * at_1meg) / op1.rload
let flicker_ratio_1k = simulated_1k / op1.expected_1k
let flicker_ratio_1meg = simulated_1meg / op1.expected_1meg
print flicker_ratio_1k flicker_ratio_1meg
.endc
.end
