GISOD tone: 100 kHz at full scale, load amplitude, gain, third harmonic and efficiency

.param sig_pk=0.3 iref=10u vdd_from=1 vddh_from=1 t_vdd=1n t_vddh=1n t_ramp=1n t_rst=50n t_en=100n
.include harness.spice

* SETTLED START
* The filter starts at its running level, so the common-mode tank does not ring through the window
.ic v(loadp)={vddh/2} v(loadn)={vddh/2} v(outp)={vddh/2} v(outn)={vddh/2}

.control
set num_threads=1
save v(dacp) v(dacn) v(loadp) v(loadn) v(vdd) v(vddh) i(vvdd) i(vvddh)
tran 1n 55u
let ivdd = i(vvdd)
let ivddh = i(vvddh)
write tone.raw dacp dacn loadp loadn vdd vddh ivdd ivddh
.endc

.end
