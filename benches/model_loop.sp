GISOD model loop: two Verilog-A halves on the shared reference, the bench LC filter and the line
* The model bench supplies the .model card of gisod_half_model and sig_pk, tone_hz and t_stop
.include board.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* DAC
vvcm vcm 0 0.9
vdacp dacp vcm sin(0 {sig_pk} {tone_hz})
vdacn dacn vcm sin(0 {-sig_pk} {tone_hz})
xdacp dacp inp gisod_dac
xdacn dacn inn gisod_dac

* CONTROL
* RST released at 50 ns and EN raised at 100 ns, 1 ns edges behind 1 kohm, as on the idle bench
vrst rst_source 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rrst rst_source rst 1k
ven en_source 0 pwl(0 0 100n 0 101n {vdd})
ren en_source en 1k

* DRIVER
* The reference divider runs while a bench current flows, so one bias cell feeds its IREF tap.
* Each half takes its own bench current.
iiref vdd iref 10u
xbias iref nb nc vdd 0 gisod_bias
xxref vddh vcm xref 0 vdd iref gisod_xref
iirefa vdd irefa 10u
iirefb vdd irefb 10u
na vdd vddh 0 inn xref irefa en rst outp gisod_half_model
nb vdd vddh 0 inp xref irefb en rst outn gisod_half_model

* LINE
xlcp outp loadp 0 gisod_lc
xlcn outn loadn 0 gisod_lc
rline loadp loadn 100
.ic v(loadp)={vddh/2} v(loadn)={vddh/2} v(outp)={vddh/2} v(outn)={vddh/2}
.csparam stop_time={t_stop}

.control
set num_threads=1
pre_osdi ../build/model/gisod_half.osdi
save outp outn loadp loadn dacp dacn
tran 0.2n $&stop_time 0 1n
write model_loop.raw outp outn loadp loadn dacp dacn
.endc
.end
