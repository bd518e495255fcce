GISOD short idle run for the model bench: inputs at the common mode, limit-cycle frequency only

.param sig_pk=0 iref=10u vdd_from=1 vddh_from=1 t_vdd=1n t_vddh=1n t_ramp=1n t_rst=50n t_en=100n
.include harness.spice

* SETTLED START
.ic v(loadp)={vddh/2} v(loadn)={vddh/2} v(outp)={vddh/2} v(outn)={vddh/2}

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 8u
write model_idle_transistors.raw outp outn
.endc

.end
