GISOD model from its first enable, typical and slowed parameters
* Run from build/logic/settling by make logic-settling; every filter starts uncharged

.param vdd=1.8 vddh=5.0
.include ../../../benches/board.spice
.include ../../../benches/logic/driver.spice

* MODEL CARDS
* The slow card scales the typical one by the architecture's ss_cold spreads: delay 1.35x,
* resistors 1.14x, capacitors 1.11x and the stability bench's least GBW of 60 MHz
.model gisod_half_va gisod_half
.model half_slow gisod_half delay=10.8e-9 rf1=84.0e3 rf2=84.0e3 rin=33.1e3 cpole=12.1e-12
+ cint=2.72e-12 gbw=60e6

* CONTROL
vrst rst_source 0 pwl(0 {vdd} 0.9u {vdd} 0.901u 0)
rrst rst_source rst 1k
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_source en 1k

* SLOW PAIR
* Its own DAC and line, as for the typical pair in driver.spice
xdacsp vcm inp_slow gisod_dac
xdacsn vcm inn_slow gisod_dac
nxsa vdd vddh 0 inn_slow xref en rst sw_slow half_slow
nxsb vdd vddh 0 inp_slow xref en rst sw_slow_b half_slow
xlcsa sw_slow load_slow 0 gisod_lc
xlcsb sw_slow_b load_slow_b 0 gisod_lc
rline_slow load_slow load_slow_b 100

.options interp
.control
set num_threads=1
pre_osdi ../../model/gisod_half.osdi
tran 2n 101u
write settling.raw v(swa) v(sw_slow) v(loadp) v(loadn)
.endc
.end
