post case: receive run folder with resistive supply loads and a 100 kHz line
vvdd vdd 0 1.8
vvddh vddh 0 5
vvcm vcm 0 0.9
rvdd vdd 0 1.8k
rvddh vddh 0 25k
ivcm 0 vcm 30u

* LINE
vloadp loadp 0 sin(2.5 1.4 100k)
vloadn loadn 0 sin(2.5 -1.2 100k)
vilp ilp_drive 0 sin(0 0.8 100k)
rilp ilp_drive 0 10k
viln iln_drive 0 sin(0 -0.6 100k)
riln iln_drive 0 10k

.control
tran 20n 30u
let ivdd = i(vvdd)
let ivddh = i(vvddh)
let ivcm = i(vvcm)
let ilp = i(vilp)
let iln = i(viln)
write receive.raw loadp loadn vdd vddh vcm ivdd ivddh ivcm ilp iln
.endc
.end
