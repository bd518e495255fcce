GISOD start-up: both power-up orders from 0 V, filter uncharged

* VDDH first, then VDD, with RST released and EN raised after VDD; the loop repeats it VDD first
.param vdd_first=0
.param sig_pk=0 vdd_from=0 vddh_from=0 t_ramp=2u t_rst=7.5u t_en=8u
.param t_vdd={4u-3.5u*vdd_first} t_vddh={0.5u+3.5u*vdd_first}
.include harness.spice

.control
save v(outp) v(outn) v(loadp) v(loadn) v(vdd) v(vddh) v(xdut.xa.gp) v(xdut.xa.gn) v(xdut.xb.gp) v(xdut.xb.gn) i(v.xlcp.vsense) i(v.xlcn.vsense)
let first = 0
foreach order vddh vdd
  alterparam vdd_first = $&first
  reset
  tran 1n 20u
  let gpa = v(xdut.xa.gp)
  let gna = v(xdut.xa.gn)
  let gpb = v(xdut.xb.gp)
  let gnb = v(xdut.xb.gn)
  let ilp = i(v.xlcp.vsense)
  let iln = i(v.xlcn.vsense)
  set file = startup_{$order}.raw
  write $file outp outn loadp loadn vdd vddh gpa gna gpb gnb ilp iln
  let first = first + 1
end
.endc

.end
