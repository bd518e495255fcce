GISOD loop delay: comparator, driver and bridge with soft edges (idle ripple) and with hard edges
.include board.spice
.include ../spice/gisod_wires.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* RAMP THROUGH XREF
* One low and one high phase of the idle limit cycle (about 240 ns each at 1.4 mV/ns), as on the
* driver bench; each path has its own 1 kohm source resistance
vref ref 0 1.17
vramp ramp 0 pwl(0 1.002 240n 1.338 480n 1.002)

* ENABLE
* Held low through the operating point so that SW settles at the filter voltage
ven enable 0 pwl(0 0 4n 0 5n {vdd})

* SOFT PATH
* The inductor current builds up over the first half phase, so at each edge it flows the way
* SW is going and slews it within the non-overlap, as in idle
iref_s vdd iref_s 10u
xbias_s iref_s nb_s nc_s vdd 0 gisod_bias
rref_s ref inm_s 1k
rramp_s ramp inp_s 1k
ren_s enable en_s 1k
xcomp_s inp_s inm_s out_s outb_s nb_s nc_s vdd 0 gisod_comp
xdrv_s out_s outb_s en_s gp_s gn_s vdd vddh 0 nb_s gisod_drv
xbridge_s gp_s gn_s sw_s vddh 0 gisod_bridge
xwdrv_s out_s outb_s gp_s gn_s sw_s 0 gisod_wires_driver
xwbias_s nb_s nc_s 0 gisod_wires_bias
xlc_s sw_s load_s 0 gisod_lc
rload_s load_s half 50
vhalf half 0 {vddh/2}
.ic v(load_s)={vddh/2}

* HARD PATH
* 8 mA against each edge (drawn from SW while it rises, pushed in while it falls), so SW waits
* for the on-going switch, as after the first enable when the inductor current is one-signed
iref_h vdd iref_h 10u
xbias_h iref_h nb_h nc_h vdd 0 gisod_bias
rref_h ref inm_h 1k
rramp_h ramp inp_h 1k
ren_h enable en_h 1k
xcomp_h inp_h inm_h out_h outb_h nb_h nc_h vdd 0 gisod_comp
xdrv_h out_h outb_h en_h gp_h gn_h vdd vddh 0 nb_h gisod_drv
xbridge_h gp_h gn_h sw_h vddh 0 gisod_bridge
xwdrv_h out_h outb_h gp_h gn_h sw_h 0 gisod_wires_driver
xwbias_h nb_h nc_h 0 gisod_wires_bias
iagainst sw_h 0 pwl(0 0 5n 0 10n 8m 230n 8m 250n -8m 480n -8m)
rhold_h sw_h half 10k

.control
set num_threads=1
save inp_s inm_s gp_s gn_s sw_s inp_h inm_h gp_h gn_h sw_h vddh
tran 0.02n 440n
let inp_s = v(inp_s)
let inm_s = v(inm_s)
let gp_s = v(gp_s)
let gn_s = v(gn_s)
let sw_s = v(sw_s)
let inp_h = v(inp_h)
let inm_h = v(inm_h)
let gp_h = v(gp_h)
let gn_h = v(gn_h)
let sw_h = v(sw_h)
let vddh = v(vddh)
write model_driver.raw inp_s inm_s gp_s gn_s sw_s inp_h inm_h gp_h gn_h sw_h vddh
.endc
.end
