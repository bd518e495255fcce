GISOD model from its first enable after the keeper's precharge, typical and slowed parameters
* Run from build/logic/settling by make logic-settling. Every filter starts uncharged, and the
* keepers hold it for 1 ms before EN rises.

.param vdd=1.8 vddh=5.0
.include ../../../benches/board.spice
.include ../../../benches/logic/driver.spice

* MODEL CARDS
* The slow card scales the typical one by the architecture's ss_cold spreads: delay 1.35x,
* resistors 1.14x, capacitors 1.11x and the stability bench's least GBW of 60 MHz
.model gisod_half_va gisod_half
.model half_slow gisod_half delay=13.8e-9 rf1=84.1e3 rf2=84.1e3 rin=33.4e3 cpole=13.8e-12
+ cint=2.74e-12 gbw=60e6 keep_top=45.2e3 keep_bottom=52.6e3

* CONTROL
* The bench currents flow from time zero, RST is released at 999.9 us and EN rises at 1 ms
vbias bias_en 0 {vdd}
vrst rst_source 0 pwl(0 {vdd} 999.9u {vdd} 999.901u 0)
rrst rst_source rst 1k
ven en_source 0 pwl(0 0 1m 0 1.000001m {vdd})
ren en_source en 1k

* SLOW PAIR
* Its own bench currents, DAC and line, as for the typical pair in driver.spice
iirefsa vdd iref_slow 10u
iirefsb vdd iref_slow_b 10u
xdacsp vcm inp_slow gisod_dac
xdacsn vcm inn_slow gisod_dac
nxsa vdd vddh 0 inn_slow xref iref_slow en rst sw_slow half_slow
nxsb vdd vddh 0 inp_slow xref iref_slow_b en rst sw_slow_b half_slow
xlcsa sw_slow load_slow 0 gisod_lc
xlcsb sw_slow_b load_slow_b 0 gisod_lc
rline_slow load_slow load_slow_b 100

.ic v(loadp)=0 v(loadn)=0 v(load_slow)=0 v(load_slow_b)=0

* The precharge takes long steps, and the model bounds them once EN rises

.control
set num_threads=1
pre_osdi ../../model/gisod_half.osdi
tran 2n 1.1m 0 50n
write settling.raw v(swa) v(sw_slow) v(loadp) v(loadn) v(load_slow) v(load_slow_b)
.endc
.end
