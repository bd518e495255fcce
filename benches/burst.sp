GISOD burst start: a burst from the receive state, from sleep, or after a TX_EN gap, to READY plus 5 us

* BURST CASES
* 0  from the settled receive state, its DC operating point
* 1  from sleep: the sleep state's operating point, then the bench currents on and the precharge
*    count (50000 cycles, 1.0 ms at 50 MHz) with EN low
* 2  after a 10 us TX_EN gap: a running burst stops, and the sequencer holds EN low for its holdoff
*    (16384 cycles, 327.68 us at 50 MHz) before the next
* 3  after a 1 ms TX_EN gap
* Each phase hands its end state to the next through .ic on the loads and the switched nodes. Phases
* with EN low are not switching, so they take a coarse step.
.param burst_case=0
.param sig_pk=0 iref=10u vdd_from=1 vddh_from=1 t_vdd=1n t_vddh=1n t_ramp=1n

* PHASES
* 0  wake from sleep: the bench currents rise at 0.5 us, EN low
* 1  running from the settled state, EN falls at 3 us and RST rises 80 ns later
* 2  the gap, EN low
* 3  the burst: RST falls at 0.42 us, EN rises at 0.5 us, READY 512 cycles (10.24 us) later
.param phase=3
.param iref_start={phase == 0 ? 0 : iref}
.param t_en={phase == 1 ? 100n : phase == 3 ? 0.5u : 1}
.param t_off={phase == 1 ? 3u : 2}
.param t_rst={phase == 1 ? 50n : phase == 3 ? 0.42u : 1}
.param t_rst_up={phase == 1 ? 3.08u : 2}
.param load_p={vddh/2} load_n={vddh/2} switch_p={vddh/2} switch_n={vddh/2}
.include fixture.spice
vcase case_flag 0 {burst_case}
rcase case_flag 0 1meg

* BIAS CURRENTS
iirefa vdd irefa pwl(0 {iref_start} 0.5u {iref_start} 1.5u {iref})
iirefb vdd irefb pwl(0 {iref_start} 0.5u {iref_start} 1.5u {iref})

* CONTROL
* EN and RST as the sequencer drives them, 1 ns edges behind 1 kohm
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd} {t_off} {vdd} {t_off+1n} 0)
ren en_source en 1k
vrst rst_source 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+1n} 0 {t_rst_up} 0 {t_rst_up+1n} {vdd})
rrst rst_source rst 1k

* LINE
rline loadp loadn 100

.ic v(loadp)={load_p} v(loadn)={load_n} v(outp)={switch_p} v(outn)={switch_n}

.control
set num_threads=1
let start_case = @vcase[dc]
save v(outp) v(outn) v(loadp) v(loadn) v(vddh) v(en) i(v.xlcp.vsense) i(v.xlcn.vsense)

* START STATE
if start_case = 0
  op
end
if start_case = 1
  alterparam phase = 0
  reset
  op
end
if start_case < 2
  let end_load_p = v(loadp)
  let end_load_n = v(loadn)
  let end_switch_p = v(outp)
  let end_switch_n = v(outn)
  alterparam load_p = $&end_load_p
  alterparam load_n = $&end_load_n
  alterparam switch_p = $&end_switch_p
  alterparam switch_n = $&end_switch_n
end

* WAKE
if start_case = 1
  reset
  tran 20n 1m 0 100n
  write burst_wake.raw outp outn loadp loadn vddh en
end

* STOP AND GAP
if start_case > 1
  alterparam phase = 1
  reset
  tran 1n 5u
  let ilp = i(v.xlcp.vsense)
  let iln = i(v.xlcn.vsense)
  write burst_stop.raw outp outn loadp loadn vddh en ilp iln
  let end_load_p = loadp[length(loadp) - 1]
  let end_load_n = loadn[length(loadn) - 1]
  let end_switch_p = outp[length(outp) - 1]
  let end_switch_n = outn[length(outn) - 1]
  alterparam load_p = $&end_load_p
  alterparam load_n = $&end_load_n
  alterparam switch_p = $&end_switch_p
  alterparam switch_n = $&end_switch_n
  alterparam phase = 2
  reset
  * EN fell 2 us before this phase and rises 0.5 us into the burst phase
  if start_case = 2
    tran 20n 325.26u 0 100n
  else
    tran 20n 997.5u 0 100n
  end
  write burst_gap.raw outp outn loadp loadn vddh en
end
if start_case > 0
  let end_load_p = loadp[length(loadp) - 1]
  let end_load_n = loadn[length(loadn) - 1]
  let end_switch_p = outp[length(outp) - 1]
  let end_switch_n = outn[length(outn) - 1]
  alterparam load_p = $&end_load_p
  alterparam load_n = $&end_load_n
  alterparam switch_p = $&end_switch_p
  alterparam switch_n = $&end_switch_n
end

* BURST
alterparam phase = 3
reset
tran 1n 15.8u
let ilp = i(v.xlcp.vsense)
let iln = i(v.xlcn.vsense)
write burst.raw outp outn loadp loadn vddh en ilp iln
.endc

.end
