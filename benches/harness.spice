* Whole-driver fixture: supplies, DAC, bias currents, EN and RST, the driver, the output filter and the line
* Each deck sets sig_pk, the supply start levels and ramps, and the RST and EN times before it includes this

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

* BIAS CURRENTS
iirefa vdd irefa pwl(0 {10u*vdd_from} {t_vdd} {10u*vdd_from} {t_vdd+t_ramp} 10u)
iirefb vdd irefb pwl(0 {10u*vdd_from} {t_vdd} {10u*vdd_from} {t_vdd+t_ramp} 10u)

* CONTROL
* RST follows VDD up, is released at t_rst, and EN rises at t_en, with 1 ns edges behind 1 kohm
vrst rst_source 0 pwl(0 {vdd*vdd_from} {t_vdd} {vdd*vdd_from} {t_vdd+t_ramp} {vdd} {t_rst} {vdd} {t_rst+1n} 0)
rrst rst_source rst 1k
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren en_source en 1k

* DRIVER
xdut vdd vddh 0 inp inn vcm irefa irefb en rst outp outn gisod_top

* LINE
xlcp outp loadp 0 gisod_lc
xlcn outn loadn 0 gisod_lc
rline loadp loadn 100
