* Device sweep
.subckt dummy a b
XR1 a b vss rhigh w=0.5u l=20u
.ends
vd d 0 0.6
vg g 0 0.6
XM1 d g 0 0 sg13_lv_nmos w=10u l=1u ng=1
.control
op
print @n.xm1.nsg13_lv_nmos[vdss] @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[ids]
.endc
.end
