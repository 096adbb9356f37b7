* Saturation margins of the core in a closed loop
.include bench/swing.inc

.control
* The device probes name the schematic's instances, so run this deck with --schematic
save outp outn vcm_out
foreach d xmn1 xmn2 xmn3 xmn4 xmn5 xmn6 xmn7 xmn8 xmn9 xmn10 xmn11 xmn12 xmn13 xmn14
  save @n.xdut.xota.{$d}.nsg13_lv_nmos[vds] @n.xdut.xota.{$d}.nsg13_lv_nmos[vdss]
end
foreach d xmp1 xmp2 xmp3 xmp4 xmp5 xmp6 xmp7 xmp8 xmp9 xmp10 xmp11 xmp12 xmp13 xmp14 xmp15
  save @n.xdut.xota.{$d}.nsg13_lv_pmos[vds] @n.xdut.xota.{$d}.nsg13_lv_pmos[vdss]
end
tran 5n 26u

* smallest vds - vdss of each OTA device over periods 3 to 25
* PSP reports vds and vdss in the device's own polarity, so both are positive
* for a PMOS in saturation.
let worst = 10
set worst_device = none
foreach d xmn1 xmn2 xmn3 xmn4 xmn5 xmn6 xmn7 xmn8 xmn9 xmn10 xmn11 xmn12 xmn13 xmn14
  let margin = @n.xdut.xota.{$d}.nsg13_lv_nmos[vds] - @n.xdut.xota.{$d}.nsg13_lv_nmos[vdss]
  meas tran lowest min margin from=2.937u to=25.937u
  echo $d lowest $&lowest
  if lowest lt worst
    let worst = lowest
    set worst_device = $d
  end
end
foreach d xmp1 xmp2 xmp3 xmp4 xmp5 xmp6 xmp7 xmp8 xmp9 xmp10 xmp11 xmp12 xmp13 xmp14 xmp15
  let margin = @n.xdut.xota.{$d}.nsg13_lv_pmos[vds] - @n.xdut.xota.{$d}.nsg13_lv_pmos[vdss]
  meas tran lowest min margin from=2.937u to=25.937u
  echo $d lowest $&lowest
  if lowest lt worst
    let worst = lowest
    set worst_device = $d
  end
end

* margin beyond the 50 mV of the headroom budget, as in the yield bench
let margin_mv = 1000 * (worst - 0.05)
print margin_mv
echo worst_device $worst_device
.endc
.end
