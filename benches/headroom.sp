GISOD input-stage headroom, integrator operating point from a transient
.include board.spice
.include ../spice/gisod_wires.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vcm vcm 0 0.9
iref vdd iref 10u
xbias iref nb nc vdd 0 gisod_bias
xwbias nb nc 0 gisod_wires_bias
xxref vddh vcm xref 0 vdd iref gisod_xref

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
xwloop x y 0 gisod_wires_loop
vrst rst 0 0

* COMPARATOR
xcomp y xref cout coutb nb nc vdd 0 gisod_comp

.control
set num_threads=1
op
let corr_v = v(corr) + 2*(v(y) - v(xref))
alter vcorr dc = corr_v
op
let corr_v = v(corr) + 2*(v(y) - v(xref))
alter vcorr dc = corr_v
save y xref i(vdda)
tran 1n 4u

* DEVICE STATE AT THE END OF THE RUN
* The post script picks the op-amp's and the comparator's input-stage devices from this listing by
* their nets, because the extracted comparator does not carry the schematic's device names.
show m : vds vdsat
let last = length(time) - 1
let opamp_idd_ua = -1e6*i(vdda)[last]
let y_off_mv = 1000*(y[last] - xref[last])
print opamp_idd_ua y_off_mv
.endc
.end
