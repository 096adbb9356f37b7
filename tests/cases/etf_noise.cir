Bench ETF noise check
.param etf_temp=62.5 etf_mv=0.8
.include etf.inc

vdd vdd 0 1.2
vheat heat 0 dc 1.2 ac 1
vcentre centre 0 0.25
xetf inp inn centre heat vdd etf

.control
noise v(inp,inn) vheat dec 1 1e6 1e6
setplot noise1
let density_nv = onoise_spectrum*1e9
print density_nv
.endc
.end
