post case: sleep run folder whose operating point took the transient fallback
vvdd vdd 0 1.8
vvddh vddh 0 5
vvcm vcm 0 0.9
rvdd vdd 0 180k
rvddh vddh 0 200k
rvcm vcm 0 90k
vgpa gpa 0 4.99
vgpb gpb 0 4.98
vgna gna 0 0.01
vgnb gnb 0 0.02

* A current into a capacitor with no DC path has no operating point
ifloat 0 float 1
cfloat float 0 1n

.control
tran 100n 20u
let ivdd = i(vvdd)
let ivddh = i(vvddh)
let ivcm = i(vvcm)
write sleep.raw vdd vddh vcm ivdd ivddh ivcm gpa gna gpb gnb
.endc
.end
