GISOD input-stage headroom, integrator operating point from a transient
.include board.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vcm vcm 0 0.9
iref vdd iref 10u
xbias iref nb nc vdd 0 gisod_bias
xxref vddh vcm xref 0 gisod_xref

* DAC AT THE COMMON MODE
vdac dac 0 0.9
xdac dac in gisod_dac

* SWITCHED NODE
* A proportional servo stands in for the switching loop, so the integrator settles
* at its running level during the transient even if the operating point is off.
* On its own it leaves Y a few millivolts off XREF (the SW level that the divider needs,
* less VDDH/2, over the servo's gain), and that is enough to steer the comparator's pair.
* vcorr takes out that error from a first operating point, so Y rests on XREF, where the
* comparator trips in the running loop.
vcorr corr 0 0
esw sw 0 value={vddh/2 + 2*(v(y) - v(xref)) + v(corr)}

* INTEGRATOR
xfb sw in x y 0 gisod_fbdiv
xop xref x y rst nb nc vdda 0 gisod_opamp
vrst rst 0 0

* COMPARATOR
xcomp y xref cout coutb nb nc vdd 0 gisod_comp

.control
op
let corr_v = v(corr) + 2*(v(y) - v(xref))
alter vcorr dc = corr_v
op
let corr_v = v(corr) + 2*(v(y) - v(xref))
alter vcorr dc = corr_v
save y xref i(vdda)
+ @m.xop.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xop.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xop.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xop.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xop.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xop.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xop.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xop.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xop.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xop.xm5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xop.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xop.xm6.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcomp.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xcomp.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcomp.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xcomp.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcomp.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xcomp.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcomp.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xcomp.xm4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcomp.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcomp.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcomp.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcomp.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcomp.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcomp.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcomp.xm8.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcomp.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 1n 4u

* MARGINS AT THE END OF THE RUN
* op-amp pair, loads, tail cascode and sink, then the comparator preamp
let last = length(time) - 1
let margins = vector(14)
let margin = @m.xop.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xop.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let margins[0] = margin[last]
let margin = @m.xop.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xop.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let margins[1] = margin[last]
let margin = @m.xop.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xop.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margins[2] = margin[last]
let margin = @m.xop.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xop.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margins[3] = margin[last]
let margin = @m.xop.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xop.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let margins[4] = margin[last]
let margin = @m.xop.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xop.xm6.msky130_fd_pr__nfet_01v8[vdsat]
let margins[5] = margin[last]
let margin = @m.xcomp.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let margins[6] = margin[last]
let margin = @m.xcomp.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let margins[7] = margin[last]
let margin = @m.xcomp.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let margins[8] = margin[last]
let margin = @m.xcomp.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let margins[9] = margin[last]
let margin = @m.xcomp.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcomp.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margins[10] = margin[last]
let margin = @m.xcomp.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcomp.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margins[11] = margin[last]
let margin = @m.xcomp.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcomp.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margins[12] = margin[last]
let margin = @m.xcomp.xm8.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcomp.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margins[13] = margin[last]
let sat_margin_mv = 1000*vecmin(margins)
let opamp_idd_ua = -1e6*i(vdda)[last]
let y_off_mv = 1000*(y[last] - xref[last])
print sat_margin_mv opamp_idd_ua y_off_mv
.endc
.end
