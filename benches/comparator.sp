GISOD comparator: delay on a slow ramp through XREF, hysteresis and swing at the replica inverters
.param iref=10u
.include ../spice/gisod_wires.spice

* SUPPLIES AND BIAS
* The comparator has its own VDD source so that its current reads alone
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddh vddh 0 {vddh}
iref vdd iref {iref}
xbias iref nb nc vdd 0 gisod_bias
xwbias nb nc 0 gisod_wires_bias

* INPUTS
* 1.4 mV/ns up through XREF at 50 ns and down at 150 ns
vref ref 0 1.17
rref ref inm 1k
vramp ramp 0 dc 1.17 pwl(0 1.10 100n 1.24 200n 1.10)
rramp ramp inp 1k

* COMPARATOR WITH ITS DRIVER LOAD
ven enable 0 {vdd}
ren enable en 1k
xcomp inp inm out outb nb nc vddc 0 gisod_comp
xdrv out outb en gp gn vdd vddh 0 nb gisod_drv
xwdrv out outb gp gn 0 0 gisod_wires_driver

.control
set num_threads=1
save inp inm out outb vddc xcomp.pa xcomp.pb xcomp.la xcomp.lb vddc#branch

* DELAY
tran 0.02n 200n
let mid = v(vddc)[0] / 2
set half = "$&mid"
meas tran t_up when v(inp)=v(inm) rise=1
meas tran t_down when v(inp)=v(inm) fall=1
meas tran out_up when v(out)=$half rise=1 from=$&t_up
meas tran out_down when v(out)=$half fall=1 from=$&t_down
let delay_ns = (out_up - t_up) * 1e9
print delay_ns
let delay_ns = (out_down - t_down) * 1e9
print delay_ns
meas tran idd_avg avg vddc#branch from=20n to=200n
let comp_idd_ua = -idd_avg * 1e6
print comp_idd_ua

* HYSTERESIS AND INVERTER TRIP
* Quasi-static sweeps up and down in 50 uV steps; each point starts from the last. The up sweep also
* gives each replica inverter's trip, the preamp level where its output crosses VDD/2.
dc vramp 1.165 1.175 50u
meas dc flip_up when v(out)=$half rise=1
meas dc trip_a find v(xcomp.pa) when v(xcomp.la)=$half
meas dc trip_b find v(xcomp.pb) when v(xcomp.lb)=$half
set flip_up = "$&flip_up"
set trip_a = "$&trip_a"
set trip_b = "$&trip_b"
dc vramp 1.175 1.165 -50u
meas dc flip_down when v(out)=$half fall=1
let hysteresis_mv = abs($flip_up - flip_down) * 1e3
print hysteresis_mv

* SWING MARGIN
* The preamp levels 100 mV either side of XREF, against each inverter's trip
dc vramp 1.07 1.27 0.2
let pa = v(xcomp.pa)
let pb = v(xcomp.pb)
let high_a = pa[0] - $trip_a
let low_a = $trip_a - pa[1]
let high_b = pb[1] - $trip_b
let low_b = $trip_b - pb[0]
let margin_a = (high_a + low_a - abs(high_a - low_a)) / 2
let margin_b = (high_b + low_b - abs(high_b - low_b)) / 2
let swing_margin_mv = (margin_a + margin_b - abs(margin_a - margin_b)) / 2 * 1e3
print swing_margin_mv
.endc
.end
