* Whole-driver fixture: supplies, DAC, the driver and the output filters
* A deck sets sig_pk and the supply start levels and ramps, and adds the bench currents, EN, RST and
* the line itself or through harness.spice

.include board.spice
.include ../spice/gisod_top.spice

* SUPPLIES
* A start level of 1 holds a supply at its corner value from t = 0; 0 ramps it up at its start time
vvdd vdd 0 pwl(0 {vdd*vdd_from} {t_vdd} {vdd*vdd_from} {t_vdd+t_ramp} {vdd})
vvddh vddh 0 pwl(0 {vddh*vddh_from} {t_vddh} {vddh*vddh_from} {t_vddh+t_ramp} {vddh})

* DAC
* The common mode comes from the DAC's own reference on VDD
vvcm vcm 0 pwl(0 {0.9*vdd_from} {t_vdd} {0.9*vdd_from} {t_vdd+t_ramp} 0.9)
vdacp dacp vcm sin(0 {sig_pk} 100k)
vdacn dacn vcm sin(0 {-sig_pk} 100k)
xdacp dacp inp gisod_dac
xdacn dacn inn gisod_dac

* DRIVER
xdut vdd vddh 0 inp inn vcm irefa irefb en rst outp outn gisod_top

* OUTPUT FILTERS
xlcp outp loadp 0 gisod_lc
xlcn outn loadn 0 gisod_lc
