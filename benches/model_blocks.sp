GISOD model parameters from the blocks: op-amp gain and GBW, filter-divider R and C, bridge on-resistance, keeper legs
.include board.spice
.include ../spice/gisod_wires.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vcm vcm 0 0.9
iref vdd iref 10u
xbias iref nb nc vdd 0 gisod_bias
xwbias nb nc 0 gisod_wires_bias
xxref vddh vcm xref 0 vdd iref gisod_xref

* OP-AMP IN ITS INTEGRATOR NETWORK
* As on the stability bench: a DC-only servo centres SW, the DAC sits at the common mode,
* and the comparator loads Y. The loop is broken at Y by a series and a shunt injection.
vdac dac 0 0.9
xdac dac in gisod_dac
rsv out ysv 1meg
csv ysv 0 1
vcorr corr 0 0
esw swdc 0 value={vddh/2 + 2*(v(ysv) - v(xref)) + v(corr)}
vswac sw swdc dc 0 ac 0
xfb sw in x y 0 gisod_fbdiv
xop xref x out rst nb nc vdd 0 gisod_opamp
xwloop x y 0 gisod_wires_loop
vrst rst 0 0
xcomp y xref cout coutb nb nc vdd 0 gisod_comp
vinj out y dc 0 ac 0
iinj 0 y dc 0 ac 0

* FILTER-DIVIDER ALONE
* X and Y held at 0 V. DC: 1 V on SW and IN. AC: one port driven at a time.
vdsw dsw 0 dc 1 ac 0
vdin din 0 dc 1 ac 0
vdx dx 0 0
vdy dy 0 dc 0 ac 0
xdiv dsw din dx dy 0 gisod_fbdiv

* KEEPER, EN LOW
* The bench current on, SW held by a source that the control section moves
vkeep_en keep_en 0 0
vkeep_sw keep_sw 0 0
xkeep keep_en nb keep_sw keep_vddc vdd vddh 0 gisod_keep

* BRIDGE, EACH SIDE ON
* Gates at the rails as the driver drives them, 20 mA through the switch that is on
vbh vbh 0 {vddh}
xhigh 0 0 swh vbh 0 gisod_bridge
ihigh swh 0 20m
vbl vbl 0 {vddh}
xlow vddh vddh swl vbl 0 gisod_bridge
ilow 0 swl 20m

.control
set num_threads=1
* OPERATING POINT
* Two passes of the servo take out its last millivolts at Y
op
let corr_v = v(corr) + 2*(v(y) - v(xref))
alter vcorr dc = corr_v
op
let corr_v = v(corr) + 2*(v(y) - v(xref))
alter vcorr dc = corr_v
op

* FILTER-DIVIDER DC
let rf_ohm = -1/i(vdsw)
let rin_ohm = -1/i(vdin)
let pole_share = v(xdiv.p)

* BRIDGE
let ron_high_ohm = (v(vbh) - v(swh))/20m
let ron_low_ohm = v(swl)/20m
let y_off_mv = 1000*(v(y) - v(xref))
print rf_ohm rin_ohm pole_share ron_high_ohm ron_low_ohm y_off_mv

* BENCH CURRENT INPUT
let iref_v = v(iref)
print iref_v

* KEEPER LEGS
* SW at a quarter and at three quarters of VDDH; the two currents give the Thevenin source.
* Each op starts a new plot, so every figure is printed in the plot that holds it.
let keep_vddh = v(vddh)
let keep_v1 = 0.25*v(vddh)
print keep_vddh keep_v1
alter vkeep_sw dc = keep_v1
op
let keep_i1 = i(vkeep_sw)
let keep_v2 = 0.75*v(vddh)
print keep_i1 keep_v2
alter vkeep_sw dc = keep_v2
op
let keep_i2 = i(vkeep_sw)
print keep_i2

* OP-AMP GAIN
alter @vinj[acmag] = 1
ac dec 40 1 10g
let va = v(out)
let vb = v(y)
let aol = v(out)/(v(xref) - v(x))
set acv = $curplot
meas ac dc_gain_db find vdb(aol) at=10
let aol_re = real(aol)
let aol_im = imag(aol)
meas ac aol_re_2meg find aol_re at=2e6
meas ac aol_im_2meg find aol_im at=2e6

* PATH FROM SW TO Y
alter @vinj[acmag] = 0
alter @vswac[acmag] = 1
ac lin 8 1meg 4.5meg
let path_re = real(v(y)/v(sw))
let path_im = imag(v(y)/v(sw))
print path_re[0] path_im[0] path_re[1] path_im[1] path_re[2] path_im[2] path_re[3] path_im[3]
print path_re[4] path_im[4] path_re[5] path_im[5] path_re[6] path_im[6] path_re[7] path_im[7]
alter @vswac[acmag] = 0

* OP-AMP LOOP IN ITS NETWORK
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 10g
let tv = -{$acv}.va/{$acv}.vb
let ti = -i(vinj)/(i(vinj) + 1)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let tloop_re = real(tloop)
let tloop_im = imag(tloop)
meas ac loop_unity_hz when tdb=0 fall=last
meas ac loop_phase_deg find tph when tdb=0 fall=last
meas ac tloop_re_2meg find tloop_re at=2e6
meas ac tloop_im_2meg find tloop_im at=2e6
alter @iinj[acmag] = 0

* FILTER-DIVIDER AC
* At 1 MHz: the SW port's admittance gives the pole capacitor, and the current into X with
* Y driven gives the integrating capacitor
alter @vdsw[acmag] = 1
ac lin 1 1meg 1meg
let ysw_re = real(-i(vdsw))
let ysw_im = imag(-i(vdsw))
print ysw_re ysw_im
alter @vdsw[acmag] = 0
alter @vdy[acmag] = 1
ac lin 1 1meg 1meg
let yint_re = real(i(vdx))
let yint_im = imag(i(vdx))
print yint_re yint_im
.endc
.end
