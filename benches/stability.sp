GISOD integrator loop gain, op-amp in its filter-divider network, loop broken at Y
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

* SWITCHED NODE AT ITS DC LEVEL
* A DC-only servo stands in for the switching loop. It centres SW so the integrator
* stays linear, and its 1e6 s filter makes it inert at every AC frequency.
rsv out ysv 1meg
csv ysv 0 1
* vcorr takes out the few millivolts by which the servo alone leaves Y off XREF, so the
* comparator's pair is balanced as where it trips in the running loop.
vcorr corr 0 0
esw sw 0 value={vddh/2 + 2*(v(ysv) - v(xref)) + v(corr)}

* DEVICE UNDER TEST
xfb sw in x y 0 gisod_fbdiv
xop xref x out rst nb nc vdda 0 gisod_opamp
xwloop x y 0 gisod_wires_loop
vrst rst 0 0

* COMPARATOR
xcomp y xref cout coutb nb nc vdd 0 gisod_comp

* LOOP BREAK
* Middlebrook's double injection: a series voltage source and a shunt current source at Y,
* one excited per run, combined as T = (Tv Ti - 1) / (Tv + Ti + 2).
vinj out y dc 0 ac 0
iinj 0 y dc 0 ac 0

.control
set num_threads=1
op
let corr_v = v(corr) + 2*(v(y) - v(xref))
alter vcorr dc = corr_v
op
let corr_v = v(corr) + 2*(v(y) - v(xref))
alter vcorr dc = corr_v
op
let y_off_mv = 1000*(v(y) - v(xref))
print y_off_mv
alter @vinj[acmag] = 1
ac dec 40 1 10g
let va = v(out)
let vb = v(y)
let aol = v(out)/(v(xref) - v(x))
set acv = $curplot
meas ac dc_gain_db find vdb(aol) at=10
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 10g
let tv = -{$acv}.va/{$acv}.vb
let ti = -i(vinj)/(i(vinj) + 1)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac gbw_hz when tdb=0 fall=last
meas ac phase_at_unity_deg find tph when tdb=0 fall=last
let gbw_mhz = gbw_hz/1e6
let pm_deg = 180 + phase_at_unity_deg
print gbw_mhz pm_deg
.endc
.end
