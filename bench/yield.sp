* Low-voltage yield of the core
.include circuit/ota.spice
.include circuit/demod.spice
.include circuit/integrator.spice
.param reset_closed=1

* supply and reference
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias vcm_out vcm_tp ibias_dac vbp_tail vbn_sink vbp_casc vfold bias
Xdac_ref ibias_dac ibias_dac 0 0 sg13_lv_nmos w=2u l=4u ng=1

* thermopile at rest
Rtp_p vcm_tp inp 4k
Rtp_n vcm_tp inn 4k
Ctp_p inp 0 100f
Ctp_n inn 0 100f

* control inputs, chopper held in one state
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Vrst rst_in 0 {reset_closed*vdd}
Xbuf_ref0 ref0 high_in vdd 0 sg13g2_buf_1
Xbuf_ref1 ref1 low_in vdd 0 sg13g2_buf_1
Xbuf_sel sel low_in vdd 0 sg13g2_buf_1
Xbuf_chop chop low_in vdd 0 sg13g2_buf_1
Xbuf_hold hold low_in vdd 0 sg13g2_buf_1
Xbuf_rst int_rst rst_in vdd 0 sg13g2_buf_1

* core from its blocks, CM loop closed
Xota vdd 0 inp inn oa ob fa fb sa sb ga gb boost_a boost_b pa pb qa qb cm cm vcm_out vbp_tail vbn_sink vbp_casc vfold ota
Xdemod vdd 0 ref0 ref1 sel chop hold fa fb sa sb ga gb boost_a boost_b pa pb qa qb demod
Xint vdd 0 oa ob outp outn chop hold int_rst vcm_out integrator

* comparator inputs
* The preamplifier's pair reads about 60 fF a side to ground and 100 fF across (tt, clock low).
Ccmp_p outp 0 60f
Ccmp_n outn 0 60f
Ccmp outp outn 100f

* Start the operating point with gmin stepping. A direct Newton start ran into
* NaN in 1 of 100 samples at ss_cold, and ngspice 45's OSDI devices then carry
* the NaN into every later step, so that sample had no operating point at all.
.options noopiter

.control
op

* output common mode
let cm_offset = (v(outp) + v(outn))/2 - v(vcm_out)
let cm_error = abs(cm_offset)
let worst = 0.05 - cm_error

* saturation margins
* PSP reports vds and vdss in the device's own polarity, so both are positive
* for a PMOS in saturation, and a reversed device shows a negative margin.
foreach d xmn1 xmn2 xmn3 xmn4 xmn5 xmn6 xmn7 xmn8 xmn9 xmn10 xmn11 xmn12 xmn13 xmn14
  let vds = @n.xota.{$d}.nsg13_lv_nmos[vds]
  let vdss = @n.xota.{$d}.nsg13_lv_nmos[vdss]
  let margin = vds - vdss - 0.05
  echo $d vds $&vds vdss $&vdss
  if margin lt worst
    let worst = margin
  end
end
foreach d xmp1 xmp2 xmp3 xmp4 xmp5 xmp6 xmp7 xmp8 xmp9 xmp10 xmp11 xmp12 xmp13 xmp14 xmp15
  let vds = @n.xota.{$d}.nsg13_lv_pmos[vds]
  let vdss = @n.xota.{$d}.nsg13_lv_pmos[vdss]
  let margin = vds - vdss - 0.05
  echo $d vds $&vds vdss $&vdss
  if margin lt worst
    let worst = margin
  end
end
let tail_margin_mv = 1000 * (@n.xota.xmp1.nsg13_lv_pmos[vds] - @n.xota.xmp1.nsg13_lv_pmos[vdss] - 0.05)
let margin_mv = 1000 * worst

* verdict
let pass = 0
if margin_mv ge 0
  let pass = 1
end
print pass margin_mv tail_margin_mv cm_error cm_offset
.endc
.end
