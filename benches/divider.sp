GISOD filter-divider ratio, DC, one mismatch sample

* ratio_err_pct is the departure from the typical ratio, so its scatter is the mismatch of the ratio.
* Rf and Rin are built from different units, so ratio_typ is taken from a run at tt with no mismatch.
* SW and IN at 1 V into X held at 0 V; each source's current is 1 V over its resistance
vsw sw 0 1
vin in 0 1
vx x 0 0
vy y 0 0
xfb sw in x y 0 gisod_fbdiv

.control
set num_threads=1
op
let ratio_typ = 5.0280
let rf_kohm = -1/i(vsw)/1000
let rin_kohm = -1/i(vin)/1000
let rf2_kohm = rf_kohm*v(xfb.p)
let rf1_kohm = rf_kohm - rf2_kohm
let rpole_kohm = rf1_kohm*rf2_kohm/rf_kohm
let ratio = rf_kohm/rin_kohm
let ratio_err_pct = 100*(ratio/ratio_typ - 1)
print rf_kohm rin_kohm rpole_kohm ratio ratio_err_pct
.endc
.end
