GISOD offset: differential DC at the load with the inputs at the common mode, one mismatch sample

.param sig_pk=0 iref=10u vdd_from=1 vddh_from=1 t_vdd=1n t_vddh=1n t_ramp=1n t_rst=50n t_en=100n
.include harness.spice

* SETTLED START
.ic v(loadp)={vddh/2} v(loadn)={vddh/2} v(outp)={vddh/2} v(outn)={vddh/2}

.control
set num_threads=1
save v(loadp) v(loadn) v(outp) v(outn) v(vddh)
tran 1n 4u
write offset.raw loadp loadn outp outn vddh
.endc

.end
