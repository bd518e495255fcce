GISOD driver path: comparator, gate driver and half-bridge into the bench LC filter
.include board.spice

* SUPPLIES AND BIAS
* The bridge has its own VDDH source so that the driver's current reads alone
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vbridge vddhb 0 {vddh}
iref vdd iref 10u
xbias iref nb nc vdd 0 gisod_bias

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
xdrv out outb en gp gn vdd vddh 0 gisod_drv
xbridge gp gn sw vddhb 0 gisod_bridge

* FILTER AND LOAD
* The 50 ohm load returns to the other half, which sits at VDDH/2 on average
xlc sw load 0 gisod_lc
rload load half 50
vhalf half 0 {vddh/2}
.ic v(load)={vddh/2}

.control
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

* DESIGN FIGURES
let high = vddh[0] - 1
let half = vddh[0] / 2
meas tran t_up when v(inp)=v(inm) rise=1
meas tran t_down when v(inp)=v(inm) fall=1
meas tran sw_up when v(sw)=$&half rise=1 from=$&t_up
meas tran sw_down when v(sw)=$&half fall=1 from=$&t_down
meas tran gn_off when v(gn)=1 fall=1 from=$&t_up
meas tran gp_on when v(gp)=$&high fall=1 from=$&t_up
meas tran gp_off when v(gp)=$&high rise=1 from=$&t_down
meas tran gn_on when v(gn)=1 rise=1 from=$&t_down
let drv_delay_rise_ns = (sw_up - t_up) * 1e9
let drv_delay_fall_ns = (sw_down - t_down) * 1e9
let drv_nonoverlap_rise_ns = (gp_on - gn_off) * 1e9
let drv_nonoverlap_fall_ns = (gn_on - gp_off) * 1e9
let drv_skew_ns = drv_delay_rise_ns - drv_delay_fall_ns
print drv_delay_rise_ns drv_delay_fall_ns drv_skew_ns drv_nonoverlap_rise_ns drv_nonoverlap_fall_ns
meas tran idd_avg avg vdd#branch from=100n to=440n
meas tran iddh_avg avg vddh#branch from=100n to=440n
meas tran ibridge_avg avg vbridge#branch from=100n to=440n
let drv_vdd_ua = -idd_avg * 1e6
let drv_vddh_ma = -iddh_avg * 1e3
let drv_bridge_ma = -ibridge_avg * 1e3
print drv_vdd_ua drv_vddh_ma drv_bridge_ma
.endc
.end
