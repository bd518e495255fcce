GISOD receive: EN low, RST high, bench currents on, a remote transmitter on the line

.param sig_pk=0 iref=10u vdd_from=1 vddh_from=1 t_vdd=1n t_vddh=1n t_ramp=1n
.include fixture.spice

* BIAS CURRENTS
iirefa vdd irefa {iref}
iirefb vdd irefb {iref}

* CONTROL
* EN held low and RST high, each behind 1 kohm
vrst rst_source 0 {vdd}
rrst rst_source rst 1k
ven en_source 0 0
ren en_source en 1k

* LINE
* A remote 100 kHz transmitter of 3 V peak in series with the 100 ohm line
rline loadp remote 100
vremote remote loadn sin(0 3 100k)

.control
set num_threads=1
save v(loadp) v(loadn) v(vdd) v(vddh) v(vcm) i(vvdd) i(vvddh) i(vvcm) i(v.xlcp.vsense) i(v.xlcn.vsense)
tran 20n 30u
let ivdd = i(vvdd)
let ivddh = i(vvddh)
let ivcm = i(vvcm)
let ilp = i(v.xlcp.vsense)
let iln = i(v.xlcn.vsense)
write receive.raw loadp loadn vdd vddh vcm ivdd ivddh ivcm ilp iln
.endc

.end
