GISOD driver path: comparator, gate driver and half-bridge into the bench LC filter
.param iref=10u
.include board.spice
.include ../spice/gisod_wires.spice

* SUPPLIES AND BIAS
* The bridge has its own VDDH source so that the driver's current reads alone
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vbridge vddhb 0 {vddh}
iref vdd iref {iref}
xbias iref nb nc vdd 0 gisod_bias
xwbias nb nc 0 gisod_wires_bias

* RAMP THROUGH XREF
* One low and one high phase of the idle limit cycle (about 240 ns each at 1.4 mV/ns),
* starting mid-phase so that the inductor current is near its settled swing at both edges
vref ref 0 1.17
rref ref inm 1k
vramp ramp 0 pwl(0 1.002 240n 1.338 480n 1.002)
rramp ramp inp 1k

* ENABLE
* Held low through the operating point so that SW settles at the filter voltage
ven enable 0 pwl(0 0 4n 0 5n {vdd})
ren enable en 1k

* DRIVER PATH
xcomp inp inm out outb nb nc vdd 0 gisod_comp
xdrv out outb en gp gn vdd vddh 0 nb gisod_drv
xbridge gp gn sw vddhb 0 gisod_bridge
xwdrv out outb gp gn sw 0 gisod_wires_driver

* FILTER AND LOAD
* The 50 ohm load returns to the other half, which sits at VDDH/2 on average
xlc sw load 0 gisod_lc
rload load half 50
vhalf half 0 {vddh/2}
.ic v(load)={vddh/2}

.control
set num_threads=1
save inp inm gp gn sw vddh out vdd#branch vddh#branch vbridge#branch
tran 0.02n 440n

* RAW FILE FOR THE POST SCRIPT
let inp = v(inp)
let inm = v(inm)
let gp = v(gp)
let gn = v(gn)
let sw = v(sw)
let vddh = v(vddh)
write driver.raw inp inm gp gn sw vddh

* SUPPLY CURRENTS
meas tran idd_avg avg vdd#branch from=100n to=440n
meas tran iddh_avg avg vddh#branch from=100n to=440n
meas tran ibridge_avg avg vbridge#branch from=100n to=440n
let drv_vdd_ua = -idd_avg * 1e6
let drv_vddh_ma = -iddh_avg * 1e3
let drv_bridge_ma = -ibridge_avg * 1e3
print drv_vdd_ua drv_vddh_ma drv_bridge_ma
.endc
.end
