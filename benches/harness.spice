* Whole-driver harness: the fixture and the 100 ohm line, with the bench currents following VDD, RST
* released at t_rst and EN raised at t_en
* Each deck sets sig_pk, iref, the supply start levels and ramps, and the RST and EN times before it
* includes this

.include fixture.spice

* BIAS CURRENTS
iirefa vdd irefa pwl(0 {iref*vdd_from} {t_vdd} {iref*vdd_from} {t_vdd+t_ramp} {iref})
iirefb vdd irefb pwl(0 {iref*vdd_from} {t_vdd} {iref*vdd_from} {t_vdd+t_ramp} {iref})

* CONTROL
* RST follows VDD up, is released at t_rst, and EN rises at t_en, with 1 ns edges behind 1 kohm
vrst rst_source 0 pwl(0 {vdd*vdd_from} {t_vdd} {vdd*vdd_from} {t_vdd+t_ramp} {vdd} {t_rst} {vdd} {t_rst+1n} 0)
rrst rst_source rst 1k
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren en_source en 1k

* LINE
rline loadp loadn 100
