GISOD filter-divider ratio, DC, one mismatch sample

* The unit counts of xschem/gisod_fbdiv.sch: Rf is n_f equal units, Rin n_in of the same units.
* ratio_err_pct is the ratio's departure from n_f / n_in, so its scatter is the mismatch of the ratio.
* SW and IN at 1 V into X held at 0 V; each source's current is 1 V over its resistance
vsw sw 0 1
vin in 0 1
vx x 0 0
vy y 0 0
xfb sw in x y 0 gisod_fbdiv

.control
op
let n_f = 66
let n_in = 13
let rf_kohm = -1/i(vsw)/1000
let rin_kohm = -1/i(vin)/1000
let rf2_kohm = rf_kohm*v(xfb.p)
let rf1_kohm = rf_kohm - rf2_kohm
let rpole_kohm = rf1_kohm*rf2_kohm/rf_kohm
let ratio = rf_kohm/rin_kohm
let ratio_err_pct = 100*(ratio/(n_f/n_in) - 1)
print rf_kohm rin_kohm rpole_kohm ratio ratio_err_pct
.endc
.end
