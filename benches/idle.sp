GISOD idle: inputs at the common mode, limit-cycle frequency and supply power

.param sig_pk=0 iref=10u vdd_from=1 vddh_from=1 t_vdd=1n t_vddh=1n t_ramp=1n t_rst=50n t_en=100n

* RUN LENGTH
* 12 us holds 2 us of settling and the 10 us power window, and the frequency alone needs 7 us
.param t_idle=12u
.csparam t_stop={t_idle}
.include harness.spice

* SETTLED START
* The filter starts at its running level, so the common-mode tank does not ring through the window
.ic v(loadp)={vddh/2} v(loadn)={vddh/2} v(outp)={vddh/2} v(outn)={vddh/2}

.control
set num_threads=1
save v(outp) v(outn) v(loadp) v(loadn) v(vdd) v(vddh) i(vvdd) i(vvddh)
tran 1n $&t_stop
let ivdd = i(vvdd)
let ivddh = i(vvddh)
write idle.raw outp outn loadp loadn vdd vddh ivdd ivddh
.endc

.end
