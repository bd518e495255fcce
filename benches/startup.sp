GISOD start-up: both power-up orders from 0 V, the keeper's precharge, then the first burst to READY plus 5 us

* POWER-UP AND PRECHARGE
* VDDH comes first, then VDD with the bench currents; EN stays low while the keepers charge the
* filter for the sequencer's precharge count (50000 cycles, 1.0 ms at 50 MHz). The loop repeats it
* VDD first.
.param vdd_first=0 burst=0
.param sig_pk=0 iref=10u t_ramp={burst ? 1n : 2u}
.param t_vdd={burst ? 1n : 4u-3.5u*vdd_first} t_vddh={burst ? 1n : 0.5u+3.5u*vdd_first}

* FIRST BURST
* From the precharge's end state the supplies are up from t = 0, RST falls 4 cycles (80 ns) before EN
* at 0.5 us, and READY rises 512 cycles (10.24 us) after EN; the run ends 5 us after READY
.param vdd_from={burst} vddh_from={burst}
.param t_rst={burst ? 0.42u : 1} t_en={burst ? 0.5u : 1}
.param load_p=0 load_n=0 switch_p=0 switch_n=0
.include harness.spice
.ic v(loadp)={load_p} v(loadn)={load_n} v(outp)={switch_p} v(outn)={switch_n}

.control
set num_threads=1
let first = 0
foreach order vddh vdd
  alterparam vdd_first = $&first
  alterparam burst = 0
  alterparam load_p = 0
  alterparam load_n = 0
  alterparam switch_p = 0
  alterparam switch_n = 0
  reset

  * Nothing switches while EN is low, so the precharge takes a coarse step
  save v(outp) v(outn) v(loadp) v(loadn) v(vdd) v(vddh) v(xdut.xa.gp) v(xdut.xa.gn) v(xdut.xb.gp) v(xdut.xb.gn) i(v.xlcp.vsense) i(v.xlcn.vsense)
  tran 20n 1.006m 0 100n
  let gpa = v(xdut.xa.gp)
  let gna = v(xdut.xa.gn)
  let gpb = v(xdut.xb.gp)
  let gnb = v(xdut.xb.gn)
  let ilp = i(v.xlcp.vsense)
  let iln = i(v.xlcn.vsense)
  set file = startup_{$order}_precharge.raw
  write $file outp outn loadp loadn vdd vddh gpa gna gpb gnb ilp iln

  let end_load_p = loadp[length(loadp) - 1]
  let end_load_n = loadn[length(loadn) - 1]
  let end_switch_p = outp[length(outp) - 1]
  let end_switch_n = outn[length(outn) - 1]
  alterparam load_p = $&end_load_p
  alterparam load_n = $&end_load_n
  alterparam switch_p = $&end_switch_p
  alterparam switch_n = $&end_switch_n
  alterparam burst = 1
  reset

  save v(outp) v(outn) v(loadp) v(loadn) v(vddh) v(en) i(v.xlcp.vsense) i(v.xlcn.vsense)
  tran 1n 15.8u
  let ilp = i(v.xlcp.vsense)
  let iln = i(v.xlcn.vsense)
  set file = startup_{$order}.raw
  write $file outp outn loadp loadn vddh en ilp iln
  let first = first + 1
end
.endc

.end
