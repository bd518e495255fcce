Design review
=============

The plan was read against the specification by reviewers who had no part in it and had only the
requirements and the plan. They worked concrete cases by hand and from the kit's model files, and
nothing was simulated at that stage. Each finding below was folded into the plan before the first
circuit. The last column names the row or bench that now exercises the case.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 33 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the limit cycle centred at 2.2 MHz and the resistor's temperature coefficient left out,
       the fast hot corner lands at 3.02 to 3.24 MHz, above the 3.0 MHz limit.
     - blocks a row
     - Centre at 2.1 MHz from an ideal-loop run, keep the 400 ns pole and hold the whole loop delay
       at 12.5 ns within 0.80x to 1.35x. The ideal run then gives 1.63, 2.11 and 2.67 MHz.
     - idle_freq and startup at ss_cold and ff_hot; driver delay_ns
   * - R2
     - The loop delay omitted the integrator's lag (2.7 to 5.3 ns at 30 to 60 MHz) and comparator
       hysteresis (0.7 ns per mV), which pulls ss_cold to 1.45 MHz and biases a model fitted to the
       comparator-to-switch delay alone by 13 to 24%.
     - risks a row
     - Count the whole effective delay. Op-amp unity-gain frequency at least 60 MHz, equal diode and
       cross-coupled comparator loads, and the model takes both figures from the block benches.
     - stability gbw_mhz (own row opamp_gbw); comparator hysteresis_mv (own row comp_hysteresis);
       model_freq (pending)
   * - R3
     - A plain diode plus cross-coupled comparator swings from VDD to VDD - Vsg. At ff_hot the low
       level sits near 1.3 V, above the 1.0 V inverter trip, so the half never toggles.
     - risks a row
     - The final comparator of the thesis, whose second positive-feedback load sets the output
       common mode (Design of a Switching xDSL Line Driver, section 4.3.2).
     - comparator swing_margin_mv (own row comp_swing); function at every corner
   * - R4
     - At ss, -40 C and VDD = 1.62 V a pfet_01v8 load leaves the pair's drain near 0.36 V, below
       the 0.43 V that the pair needs with XREF at 1.21 V.
     - risks a row
     - pfet_01v8_lvt loads in both first stages and a headroom check with 50 mV of saturation
       margin at that point with VDDH = 5.5 V.
     - headroom sat_margin_mv (own row input_headroom at ss_cold with vddh 5.5)
   * - R5
     - With VDDH up before VDD the shifter settles by mismatch and EN cannot force the switches off.
       Opposite halves then drive about 52 mA DC into the coupler, and one half with both switches
       on draws about 1.4 A. The start-up figure reads only the last 5 us and would still pass.
     - risks damage and a row
     - EN reaches the VDDH domain on its own path, and the VDDH side holds both switches off while
       VDD is absent (a VDD-gated thick-oxide device and a weak pull).
     - startup gp_below_vddh_v, gn_high_v and il_off_peak_ma (own rows powerup_gp, powerup_gn,
       powerup_current)
   * - R6
     - A true 3 sigma of 44 mV fails the 50 mV row about 25% of the time per corner, because the
       20-sample estimate of sigma scatters by about 16%.
     - risks a row
     - Budget a true 3 sigma of 35 mV or less (pair sigma 1.2 mV, load under 0.5 mV referred to the
       input). A 200-sample make target confirms sigma.
     - offset at every corner; the 200-sample record (make offset-record)
   * - R7
     - At ss_cold the fixed 1 kohm of the DAC against Rin's corner and the finite loop gain at the
       lowest carrier add 2.6 to 3.1% of gain against a 3% limit.
     - risks a row
     - Aim the typical gain at 4.98 with both terms budgeted, so ss_cold lands near 5.10 and ff_hot
       near 4.89. The 400 ns pole is not used to trim frequency.
     - gain, function_typ and function at every corner
   * - R8
     - A non-overlap delay in the 1.8 V domain runs 1.67x to 1.85x slower at ss_cold and reaches
       6.3 to 7.0 ns.
     - risks a row
     - Gate-sensing break-before-make with a short delay in the VDDH domain, centred from the
       ss_cold and ff_hot driver runs with 0.5 ns of margin on each edge.
     - nonoverlap at every corner
   * - R9
     - Sixty whole-driver offset runs with no length set take 21 to 64 minutes on 8 cores.
     - risks CI time
     - Offset runs fixed at 12 us from settled initial conditions, every bench sized from the timed
       typical idle run, and capacitance-only extraction.
     - bench wall times in the README
   * - R10
     - Enable steps the undamped common mode of the output filter, which rings for about 27 us, so
       no ramp-in is possible with a binary EN. A start-up bench that presets the filter while VDDH
       is 0 discharges it through the body diodes.
     - minor
     - The ramp-in claim was dropped. Running benches preset the filter, and the start-up bench
       starts from 0 V and records the peak inductor current.
     - startup il_peak_ma
   * - S1
     - The level shifters are never run at their worst supply pair (ss, -40 C, VDD 1.62 V with
       VDDH 5.5 V), where the 1.8 V-driven NMOS must overcome a PMOS with the whole of VDDH on its
       gate. A shifter that passes ss_cold can stick there.
     - risks damage and a row
     - The driver, idle and start-up benches also run at that point as own rows with the
       specification's limits. The signal shifter is exercised by idle and driver, the EN shifter
       by start-up.
     - own rows nonoverlap_shifter_worst, idle_freq_shifter_worst, startup_shifter_worst (met with
       the core extracted: 4.70 ns, 1.742 MHz, running in both orders)
   * - S2
     - The VDDH-domain non-overlap delay grows with temperature, so each locked extreme corner lets
       temperature cancel process and supply. ff at 5.5 V and -40 C, or ss at 4.5 V and 85 C, can
       leave the 2 to 6 ns window while every locked row passes.
     - risks a row
     - Driver runs at ff, 5.5 V, -40 C and at ss, 4.5 V, 85 C as own rows with the 2 to 6 ns
       limits, and the typical value is centred from them.
     - own rows nonoverlap_fast_cold and nonoverlap_slow_hot (met with the core extracted: 3.44 and
       4.39 ns at worst)
   * - S3
     - READY has no stated meaning. If firmware waits for READY before raising TX_EN while the
       sequencer raises READY only after TX_EN, nothing is ever transmitted.
     - risks the function
     - READY is low in reset and while idle, rises a fixed number of clock cycles after EN rises
       (counted for a 50 MHz clock, so at least the settling time at any slower clock), and falls
       with EN. Firmware raises TX_EN without waiting for READY and starts the DAC on READY.
     - the sequencer's self-checking bench (not built yet, listed as pending)

Second round
------------

The first cut was then read as netlists, bench decks and waveforms, its sign-off figures were set
against the ideal-loop run, and the revised plan was worked through again by hand from the kit's model
files. These findings and their fixes are in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 33 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The offset reads -50.3 mV at ss_cold with sigma of 15 to 17 mV. The res_high_po_1p41 unit
       mismatches 0.84%, so the feedback ratio scatters 0.29% and moves each half 3.9 mV, and the
       op-amp is 1.77 mV referred to its input against 1.3 mV budgeted.
     - blocks a row
     - A larger op-amp pair with loads of more area and under a fifth of its gm, divider units with
       at most 0.2% ratio scatter, an op-amp bench with its own row, and a 200-sample record.
     - offset at every corner; own rows opamp_offset and divider_ratio; make offset-record
   * - R12
     - The non-overlap spans 2.44 ns (ff, 5.5 V, -40 C) to 6.72 ns (ss, 4.5 V, 85 C), wider than the
       4 ns window, and the falling edge runs 1.2 ns longer than the rising one at the slow hot point.
     - risks a row
     - A dead-time element with little temperature and process dependence, both edges within
       0.3 ns, all five driver points 0.5 ns inside the window.
     - nonoverlap at every corner; own rows nonoverlap_fast_cold, nonoverlap_slow_hot and
       nonoverlap_shifter_worst; core row on the driver alone
   * - R13
     - The gain at ss_cold is 5.110, 0.8% from its limit before mismatch and extraction.
     - risks a row
     - The typical gain is centred near 4.98, so both extremes keep about 1% of margin.
     - gain, function_typ and function at every corner
   * - R14
     - The schematics place every device in a grid joined only by net labels, which hides the pair,
       the mirrors and the cross-coupled loads, and makes the layout hard to check by eye.
     - minor
     - Every leaf cell is redrawn with wires in signal-flow order, and each redrawn cell's netlist
       equals the one before it.
     - read at the next review; LVS of the drawn core against these schematics
   * - R15
     - Start-up at ss_cold fails at 1.49 MHz with the idle loop at 1.65 MHz. After the first enable
       the common-mode ring makes the inductor current one-signed, one edge turns hard and half the
       non-overlap joins the loop delay.
     - blocks a row
     - A shorter non-overlap, and a keeper that starts every burst from a centred filter, so the
       common-mode ring stays small. R37 gives the idle window's centre. The start-up bench prints
       cm_ring_v.
     - startup at every corner and own row startup_shifter_worst; idle_freq on the extracted core
   * - R16
     - A model delay pole fitted to the driver bench's hard-edge delay includes the whole
       non-overlap, so the model would read 10% low at tt and 11.6% low at ss_cold.
     - risks a row
     - The pole is fitted to the idle loop's effective delay from a driver run whose inductor
       carries the settled idle ripple. The hard-edge delay is kept as a second figure.
     - model_freq at every corner; the model bench prints the hard-edge delay beside it
   * - R17
     - Once the comparator is drawn, a schematic patch to it reaches only LVS, and an op-amp input
       device at half width moves the mean by about 23 mV while a row on sigma alone still passes.
     - risks a row and CI
     - The op-amp row holds the mean and 3 sigma together. The model-moving fault halves the
       filter-divider's pole capacitor.
     - faults check: opamp_narrow_input, comp_cross_load_one_branch, fbdiv_pole_cap_half and
       seq_ready_with_en
   * - R18
     - The quoted 86 CPU-minutes of the first sign-off run cannot hold. Its own offset run times
       add up to about 145, and the extracted core, the model, the core configuration, the flow,
       the logic benches and the faults add about 55 more.
     - risks CI time
     - The budget is kept in CPU-minutes, now 200, and the README's run-time table gives both wall
       and CPU time from one whole run. The whole-driver benches simulate the drawn cells with
       their parallel fingers merged and solve with KLU, which brought the whole run from 386 to
       157 CPU-minutes, and every ngspice run takes one thread. The run of 636ab59 took 226.
     - the README's run-time table; ci_time in signoff/pending while over
   * - R19
     - A model whose switch ignores EN and whose integrator ignores RST oscillates from time zero,
       so a sequencer that never raises EN, or raises RST while EN is high, still passes.
     - risks a row
     - The model takes EN and RST continuously, and the logic bench checks that nothing switches
       while EN is low and that RST never rises while EN is high.
     - logic_bench

Third round
-----------

The signed-off driver was then read in service: as a transmitter that works in bursts, in the
receive slot and in sleep, across the crossings of the operating ranges, and as drawn. The revised
plan was worked through again by hand from the kit's model files. Rows that later work adds are named
as such.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 33 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - Every burst starts with a common-mode ring that no row bounds. The loads swing 3.3 V from
       VDDH/2 after the first enable, SW reaches 1.9 V below VSS and 2.1 V above VDDH, each inductor
       carries 70 mA, and READY rises inside the ring.
     - risks damage and a row
     - A keeper (gisod_keep) holds each switched node at VDDH/2 through about 21 kohm while EN is low
       and the bench current flows, and the sequencer's precharge count (50000 cycles) lets it charge
       the filter after power-up and sleep. The startup bench runs to READY plus 5 us.
     - own rows startup_ring, startup_excursion, startup_current, precharge and their
       shifter-worst twins; burst_ring, burst_excursion, burst_current, burst_running
   * - R21
     - With EN low the filter discharges towards XREF with a time constant near 1.1 ms, so a burst
       after a gap of about 1 ms rings again.
     - risks a row
     - The keeper holds the filter through every gap. The burst bench starts from the settled
       receive state and after a 1 ms gap.
     - burst bench, burst_case 0 and 3
   * - R22
     - The dead time follows IREF, which has no tolerance.
     - risks a row
     - IREF is 10 uA +/- 20%. The whole-driver, driver, comparator and driver-alone benches take it as
       iref, and the MIM of the driver's DP ramp is 8% smaller in area, so the longest non-overlap at
       8 uA is 5.39 ns.
     - nonoverlap_iref, nonoverlap_iref_shifter_worst and idle_freq_iref in signoff/gisod.toml
   * - R23
     - The integrator's phase margin reads 39.0 degrees at ff, 85 C, 1.98 V with resistors high and
       capacitors low.
     - risks a row
     - The nulling resistor is a triode pfet biased one Vsg below OUT by a replica, so it tracks
       1/gm of the second stage. The second stage is shorter, its degeneration is bypassed above
       about 37 MHz, and the loads and second stage sit in wells tied to their sources. The crossings
       run in CI.
     - integrator_pm and opamp_gbw in signoff/gisod.toml and signoff/crossed.toml
   * - R24
     - The hand-written levels carry wire loads only on OUT and OUTB.
     - weakens the evidence
     - Estimated loads on X, Y, P, GP, GN, SW, NB, NC, OUT and OUTB (spice/gisod_wires.spice), in
       the half and in every bench that builds part of it.
     - stability, driver, comparator and headroom at every corner and crossing; every whole-driver
       bench
   * - R25
     - The ratioed circuits were never run at sf or fs.
     - weakens the evidence
     - sf and fs at both temperature ends in the crossings, since the kit's fs pairs its slow nfet
       with a fast pfet. The comparator's tail cascode, which lost its margin as XREF fell with VDDH,
       is gone, and input_headroom holds both ends of the VDDH range.
     - signoff/crossed.toml nonoverlap, comp_swing, input_headroom and idle_freq
   * - R26
     - The comparator pair's input fingers sit at the strip ends, where diffusion-length stress
       moves an end finger 9 mV from an inner one.
     - risks a row in silicon
     - Tail at the strip ends with dummies on the same diffusion, or two rows.
     - layout review; comp_delay and opamp_offset on the extraction (later work)
   * - R27
     - The driver's output stages have no guard rings while SW drives their body diodes every cycle.
     - risks damage in silicon
     - Rings and a tap strip; the bridge drawn with double rings.
     - DRC and layout review (later work)
   * - R28
     - GP's charging current runs through single vias and thin metal.
     - risks damage in silicon
     - Via arrays and wider straps, sized by hand.
     - the layout note (later work)
   * - R29
     - The XREF divider alone draws 99 to 137 uW from VDDH, above a 0.1 mW sleep row. Without a bench
       current the comparator's second load still conducts and its outputs rest near mid supply,
       which turns on both inputs of the driver's level shifter; the first sleep operating point read
       4.3 mW at tt.
     - blocks a row
     - The XREF divider's top leg opens when half A's bench current stops. The keeper cell switches
       the comparator's supply with a high-threshold header and holds it at VSS while open, and the
       keeper is off without the bench current.
     - own rows sleep_power, sleep_gp, sleep_gn at every corner
   * - R30
     - Bursts from sleep and after short gaps were never benched.
     - risks a row
     - The burst bench starts from sleep through the precharge, after a 10 us TX_EN gap and after a
       1 ms gap, each from its computed state. The sequencer holds EN low for 16384 cycles after it
       falls, because the inductor current dumped at the stop moves the loads by up to 0.1 V.
     - burst bench, burst_case 1 to 3; logic_bench
   * - R31
     - A ramp of XREF would leave the op-amp's and comparator's tails without headroom.
     - risks a row
     - No ramp of XREF. The keeper holds the switched nodes instead.
     - burst bench; input_headroom
   * - R32
     - A burst run of 40 us or more, a 300 us precharge with the loop switching and package pins on
       every bench would overrun the CPU budget.
     - risks CI time
     - Every EN-low phase (precharge, gaps) is its own transient with a coarse step, and each phase
       hands its end state to the next through .ic; the switching part runs 15.8 us.
     - the README's run-time table
   * - R33
     - make run fails on a fresh clone because it builds no layout or extraction.
     - minor
     - make run and make signoff build what the benches need.
     - a fresh clone in CI's conditions
   * - R34
     - Sizing comments disagree with the circuit.
     - minor
     - Comments corrected: the XREF pole note reads 16 kohm and 1.0 MHz, the driver's weak pull
       4.2 uA, the bias's spread 9.7% and the bridge's on-resistance 2.80 to 3.54 ohm.
     - reading the schematics
   * - R35
     - No document gives the pin loading of VCM and the DAC outputs.
     - minor
     - The datasheet's pin table gives them over the corners.
     - the datasheet
   * - R36
     - With mismatch the free-running halves differ in frequency and leave a differential carrier at
       the load, while the idle plot shows none.
     - weakens the evidence
     - The offset bench prints the differential carrier (ripple_mv) of every sample, and the
       datasheet states it from CI's offset runs; locking the halves is later work.
     - offset bench ripple_mv; the datasheet
   * - R37
     - Fast devices at -40 C with 12 uA idled at 3.095 MHz.
     - blocks a row
     - C1 12% larger centres the window between that point and slow devices at 85 C, and Rin 1%
       longer re-centres the gain.
     - idle_freq_fast_cold, idle_freq_slow_hot
   * - R38
     - Sleep straight from power-up leaves the level shifters' latches and dead-time ramps
       floating, over the 0.1 mW sleep row.
     - blocks a row
     - None. The documents limit the sleep figures to sleep after receive or a burst.
     - sleep_after_powerup in signoff/pending
