GISOD gate driver alone: non-overlap into the bridge switches' gates
.param iref=10u
.include board.spice
.include ../spice/gisod_wires.spice

* SUPPLIES AND BIAS
* The switches have their own VDDH source so that the driver's current reads alone
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vbridge vddhb 0 {vddh}
iref vdd iref {iref}
xbias iref nb nc vdd 0 gisod_bias

* COMPLEMENTARY INPUTS
* 1 ns edges behind 200 ohm, one high and one low phase of about 240 ns
vin inx 0 pulse(0 {vdd} 20n 1n 1n 239n 480n)
rin inx in 200
vinb inbx 0 pulse({vdd} 0 20n 1n 1n 239n 480n)
rinb inbx inb 200

* ENABLE
* Held low through the operating point so that SW settles at the filter voltage
ven enable 0 pwl(0 0 4n 0 5n {vdd})
ren enable en 1k

* DRIVER
xdrv in inb en gp gn vdd vddh 0 nb gisod_drv
xwdrv in inb gp gn sw 0 gisod_wires_driver
xwbias nb nc 0 gisod_wires_bias

* BRIDGE SWITCHES
* The kit's devices at the bridge's sizes stand in for gisod_bridge, which is not drawn
xmp sw gp vddhb vddhb sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1800 nf=90 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmn sw gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=600 nf=30 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* FILTER AND LOAD
* The 50 ohm load returns to the other half, which sits at VDDH/2 on average
xlc sw load 0 gisod_lc
rload load half 50
vhalf half 0 {vddh/2}
.ic v(load)={vddh/2}

.control
set num_threads=1
save in inb gp gn sw vddh
tran 0.02n 320n

* RAW FILE FOR THE POST SCRIPT
* INP and INM are the complementary inputs, which cross at each input edge
let inp = v(in)
let inm = v(inb)
let gp = v(gp)
let gn = v(gn)
let sw = v(sw)
let vddh = v(vddh)
write driver.raw inp inm gp gn sw vddh
.endc
.end
