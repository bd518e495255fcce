# GISOD

GISOD is a self-oscillating class-D line driver on SKY130 for the power-line transmitter of a smart-meter
microcontroller. It drives 3 V peak differential (45 mW) into a 100 ohm bridge-tied line from a 0.6 V
peak differential DAC signal at a 0.9 V common mode, with a closed-loop gain of 5. Each side of the
bridge is a first-order self-oscillating loop: an inverting integrator compares the DAC signal with the
filtered switched output, a comparator turns the integrator ramp into a pulse train, and a level shifter
with a non-overlap gate driver steers a 5 V half-bridge. The loop oscillates near 2.1 MHz with no input,
and the input moves the duty cycle. The LC filter on the board removes the carrier.

```
 INN --[DAC 1k]--+                                          VDDH
                 | half A                                    |
 XREF -----------+- integrator - comparator - shifter/driver - bridge -- OUTP - L -+- LOADP
 (gisod_xref)    |   ^   (gisod_opamp,  (gisod_comp)  (gisod_drv)  (gisod_bridge)   C   100 ohm
                 |   |    gisod_fbdiv)                              |               |
                 |   +---------- filter-divider (gisod_fbdiv) <----+                LOADN
 INP --[DAC 1k]--+ half B, the same, drives OUTN - L -+- LOADN
```

Half A inverts INN onto OUTP and half B inverts INP onto OUTN, so V(LOADP) - V(LOADN) = 5 (INP - INN).

The driver works in bursts. Between bursts EN is low, both switches are off, and a keeper in each
half holds its switched node at VDDH/2, so the next burst starts from a centred filter without a
common-mode ring. With the bench currents off (sleep) the keepers, the comparators and the XREF
divider are off, and in sleep entered from receive or after a burst the driver draws microwatts.
Sleep entered straight from power-up fails the 0.1 mW sleep row, because the level shifters' latches
and the dead-time ramp nodes float until the bench currents first flow. The sequencer gisod_seq
(SystemVerilog) orders the bench currents, the integrator reset, EN and READY, and waits for the
keeper after power-up, after sleep and after each burst.

| mode | EN | RST | bench currents | state |
|---|---|---|---|---|
| transmit | high | low | on | both loops switching |
| receive | low | high | on | switches off, analog blocks biased, each switched node kept at VDDH/2 through about 21 kohm |
| sleep | low | high | off | switches off from VDDH alone, keepers, comparators and XREF divider off |
| burst start | rising | falling | on | the loop starts from the kept level, and READY rises 512 cycles after EN |

## Results

Every figure below comes from one whole run of .ci/run on a clean clone of commit 636ab59, in which
all three configurations (gisod.toml, core.toml and crossed.toml) end SIGNOFF PASS. In that run the
comparator, the driver and the bias are simulated from their extracted layouts (capacitance only,
parallel fingers merged, see Layout), and the op-amp, bridge, XREF divider, filter-divider and keeper
from their schematics, with junction areas and the estimated wire loads of the nets between the
blocks (see Testbenches). The corners are tt (1.8 V, VDDH 5.0 V, 27 C), ss_cold (1.62 V, 4.5 V,
-40 C, resistors and capacitors high) and ff_hot (1.98 V, 5.5 V, 85 C, low), with IREF at 10 uA
unless a row sets 8 or 12 uA. Where a figure is printed for each half, each edge or each case, the
worst is shown. doc/datasheet.md has the full characteristics, the modes, the describing-function
analysis beside the model and the transistors, and the application notes.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| load amplitude, 100 kHz tone (V peak differential) | 2.91 to 3.09 | 2.992 | 3.060 | 2.939 | met |
| closed-loop gain (V/V) | 4.85 to 5.15 | 4.987 | 5.100 | 4.898 | met |
| HD3 over five tone periods (dBc) | -45 at tt, -40 | -56.0 | -49.1 | -60.5 | met |
| idle limit-cycle frequency (MHz), extracted core | 1.5 to 3.0 | 2.115 | 1.677 | 2.640 to 2.642 | met |
| efficiency at full power (%) | at least 70 at tt | 85.8 | | | met |
| idle power (mW) | at most 15 at tt | 3.24 | | | met |
| non-overlap time, both edges (ns), extracted core | 2 to 6 | 3.78 to 3.85 | 4.04 to 4.16 | 3.57 to 3.58 | met |
| driver skew (ns, stretch), extracted core | under 0.5 | 0.118 | 0.116 | 0.133 | met |
| integrator phase margin (deg) | at least 45 | 79.9 | 88.9 | 72.5 | met |
| differential offset, mean and 3 sigma of 20 samples (mV) | within 50 | -21.3 | -20.2 | -22.5 | met |
| start-up in both orders (flag) | 1 | 1 | 1 | 1 | met |
| model idle frequency against the transistors (%), model | at most 10 | 0.30 | 2.17 | 0.08 | met |

| row | limit | figure | status |
|---|---|---|---|
| sequencer bench around the model, failed checks | 0 | 0 | met |
| sequencer outputs unknown after reset in Icarus | 0 | 0 | met |
| routed sequencer, worst setup slack, slow corner (ns) | at least 0 | 9.82 | met |
| routed sequencer, worst hold slack, fast corner (ns) | at least 0 | 0.200 | met |
| routing and design-rule violations of the flow | 0 | 0 | met |

The offset samples have a sigma of 6.3 to 7.0 mV and a mean of -1.4 to -1.6 mV. The signoff table
marks the whole-driver rows "met on the schematic", because the blocks that stay schematic (above)
are in every whole-driver run. The model reads 2.111, 1.714 and 2.642 MHz against 2.118, 1.678 and
2.640 MHz from the model bench's 8 us transistor run. The sequencer waits 512 cycles after EN before
READY, and its routed layout has 227 cells on sky130hd (doc/sequencer.md).

The project's own rows, from the same run:

| row | limit | worst | where |
|---|---|---|---|
| op-amp offset, mean and 3 sigma of 20 samples (mV) | within 4.5 | 3.02 | ff_hot |
| filter-divider ratio, sigma of 20 samples (%) | at most 0.2 | 0.116 | ss_cold |
| op-amp unity loop-gain frequency (MHz) | at least 60 | 97.2 | ff_hot |
| comparator hysteresis (mV) | at most 1 | 0.004 | ff_hot |
| comparator swing margin at the replica inverters (mV) | at least 100 | 251 | ss_cold |
| input-stage saturation margin, every corner at VDDH 4.5 and 5.5 V (mV) | at least 50 | 91.7 | ss_cold, 4.5 V |
| GP below VDDH with VDD absent (V) | at most 0.3 | 7e-5 | ff_hot |
| GN with VDD absent (V) | at most 0.3 | 4e-5 | ss_cold |
| inductor current with VDD absent (mA) | at most 1 | 0.0017 | ff_hot |
| non-overlap at VDD 1.62 V, VDDH 5.5 V, ss, -40 C (ns) | 2 to 6 | 4.54 to 4.56 | |
| idle frequency at that supply pair (MHz) | 1.5 to 3.0 | 1.714 | |
| start-up at that supply pair (flag) | 1 | 1 | |
| non-overlap at ff, 5.5 V, -40 C (ns) | 2 to 6 | 3.41 to 3.44 | |
| non-overlap at ss, 4.5 V, 85 C (ns) | 2 to 6 | 4.21 to 4.26 | |
| non-overlap with IREF at 8 and 12 uA, ss_cold and ff_hot (ns) | 2 to 6 | 3.17 to 4.90 | ff_hot 12 uA, ss_cold 8 uA |
| the same at VDD 1.62 V, VDDH 5.5 V, ss, -40 C (ns) | 2 to 6 | 3.97 to 5.39 | 12 uA, 8 uA |
| idle frequency with IREF at 8 and 12 uA, ss_cold and ff_hot (MHz) | 1.5 to 3.0 | 1.651 to 2.686 | ss_cold 8 uA, ff_hot 12 uA |
| idle frequency at ff, 5.5 V, -40 C with IREF at 10 and 12 uA (MHz) | 1.5 to 3.0 | 2.871 to 2.939 | 12 uA |
| idle frequency at ss, 4.5 V, 85 C with IREF at 10 and 8 uA (MHz) | 1.5 to 3.0 | 1.569 to 1.590 | 8 uA |
| load common-mode ring after READY, first burst after power-up (V) | at most 0.25 | 0.178 | ss_cold |
| load excursion beyond a rail from EN, first burst after power-up (V) | at most 0.3 | -2.07 | ss_cold |
| peak inductor current from EN, first burst after power-up (mA) | at most 45 | 10.0 | ss_cold |
| load level at the end of the precharge count, from VDDH/2 (V) | at most 0.05 | 0.016 | ff_hot |
| the same three at VDD 1.62 V, VDDH 5.5 V, ss, -40 C (V, V, mA) | 0.25, 0.3, 45 | 0.199, -2.55, 11.7 | |
| burst running in the last 5 us, each of the four burst cases (flag) | 1 | 1 | every case |
| load common-mode ring after READY, each burst case (V) | at most 0.25 | 0.182 | ss_cold, receive |
| load excursion beyond a rail from EN, each burst case (V) | at most 0.3 | -2.07 | ss_cold, 1 ms gap |
| peak inductor current from EN, each burst case (mA) | at most 45 | 10.1 | ss_cold, receive |
| peak current into a switched node in receive, remote 3 V peak on the line (uA) | at most 150 | 88.4 | ff_hot |
| each load's distance from VDDH/2 at the receive operating point (V) | at most 0.05 | 0.015 | ff_hot |
| load excursion beyond a rail in receive (V) | at most 0.3 | -0.79 | ss_cold |
| power in sleep after receive, bench currents off (mW) | at most 0.1 | 0.0068 | ff_hot |
| GP below VDDH and GN in sleep after receive (V) | at most 0.3 | 3e-7, 4e-8 | ff_hot |

The op-amp's tail sink M6 has the least saturation margin of the input stages. A negative excursion
means the loads stayed inside the rails by that much. The burst cases start from the receive
state's operating point, from sleep through the sequencer's precharge count, after a 10 us TX_EN gap
(which the sequencer's holdoff stretches to 328 us of EN low) and after a 1 ms gap. With the
bench current at 8 or 12 uA the dead time stays at least 1.1 ns inside its 2 to 6 ns window at
ss_cold and ff_hot, and 0.6 ns inside it at the level shifter's worst supply pair with 8 uA.

The drawn core, in the same run of signoff/core.toml (signoff's own per-finger extraction, each
edge):

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| comparator delay on its own bench (ns) | 2.5 to 13.3 | 5.75 to 6.02 | 7.17 to 8.05 | 4.36 to 4.90 |
| non-overlap of the driver alone into the bridge switches' gates (ns) | 2 to 6 | 3.58 to 3.92 | 3.89 to 4.15 | 3.32 to 3.74 |

DRC, LVS and the extraction pass on all three cells. The comparator's window is worked in
signoff/core.toml from the whole loop at ss_cold and ff_hot, with the loop figures of the circuit on
which it was set. The whole loop at the temperature ends is held by the idle rows above.

The offset record (`make offset-record`, doc/offset_record.md, rerun on the circuit of commit
636ab59) runs 200 samples of the op-amp and divider benches at each corner on the schematic and
predicts a differential 3 sigma of 21.7 to 23.4 mV at the load. The HD3 sweep (`make hd3-sweep`,
doc/hd3_sweep.md, rerun on the model of commit 636ab59) runs the model from 35 to 150 kHz at the
three corners, and no point exceeds its limit (worst -54.2 dBc at tt and -45.5 dBc at ss_cold, at
150 kHz).

The burst bench hands each phase's end state to the next. One continuous run of its case 2 at tt,
with a 1 ns step through the whole 328 us of EN low (the deck's phases joined into one transient, run
by hand on the circuit of commit 17d2c73, 727 CPU-seconds), read the same figures: a ring of
0.1147 V after READY against 0.1156 V, 8.294 mA peak in both, and the load common mode at the end of
the gap 2.49229 V in both.

### Crossings of the ranges

signoff/crossed.toml (kind models, with rows of its own and no locked include) runs the blocks'
shorter benches and the idle bench at seven crossings of the specification's ranges that the three
locked corners leave out: fast devices with high-sheet passives, slow devices with low ones, and both
skewed processes at both temperature ends, which move the n to p ratio of the level shifter, the
dead-time inverters and the comparator's replica inverters. It lists the same cells and layouts as
gisod.toml. From the same CI run, where it ends SIGNOFF PASS:

| crossing | process, VDD, VDDH, temperature, passives | phase margin (deg) | GBW (MHz) | non-overlap (ns) | comparator swing margin (mV) | op-amp offset, no mismatch (mV) | input-stage margin (mV) | idle (MHz) |
|---|---|---|---|---|---|---|---|---|
| ff_hot_highrc | ff, 1.98 V, 5.5 V, 85 C, resistors and capacitors high | 82.5 | 82.9 | 4.09 to 4.15 | 345 | 0.23 | 94.0 | 1.897 to 1.898 |
| ff_hot_hl | ff, 1.98 V, 5.5 V, 85 C, resistors high, capacitors low | 73.6 | 94.2 | 3.57 to 3.58 | 345 | 0.23 | 94.0 | 2.238 |
| ss_cold_lowrc | ss, 1.62 V, 4.5 V, -40 C, resistors and capacitors low | 80.8 | 123.4 | 3.55 to 3.58 | 251 | 0.00 | 91.7 | 2.389 to 2.390 |
| sf_cold | sf, 1.62 V, 5.5 V, -40 C, typical | 81.2 | 78.7 | 3.97 to 4.20 | 174 | -0.29 | 65.8 | 2.090 to 2.101 |
| fs_hot | fs, 1.98 V, 4.5 V, 85 C, typical | 77.1 | 94.3 | 3.52 to 3.66 | 350 | 0.28 | 98.1 | 2.109 |
| fs_cold | fs, 1.62 V, 5.5 V, -40 C, typical | 81.6 | 95.5 | 3.93 to 4.18 | 354 | -0.08 | 89.8 | 2.067 to 2.073 |
| sf_hot | sf, 1.98 V, 4.5 V, 85 C, typical | 79.4 | 90.1 | 3.49 to 3.74 | 330 | 0.21 | 95.9 | 2.106 |
| limit | | at least 45 | at least 60 | 2 to 6 | at least 100 | within 4.5 | at least 50 | 1.5 to 3.0 |

The passives move the idle frequency more than the devices do. The filter-divider's time constant
follows both its resistors and its MIM, so fast devices with high passives idle slowest and slow
devices with low passives fastest. The op-amp's M1 at sf_cold is the input-stage device with the
least margin. The tone, offset, start-up, burst, receive and sleep benches do not run at the
crossings.

## Planted faults

| fault | configuration | caught by |
|---|---|---|
| tests/faults/opamp_narrow_input.patch: op-amp input M2 at 40 um against 48 um for M1 | gisod.toml | opamp_offset (12.0, 10.6 and 13.4 mV) |
| tests/faults/fbdiv_pole_cap_half.patch: the filter-divider's pole capacitor at half its area | gisod.toml | idle_freq (3.71 MHz at ff_hot, where tt reads 2.99 MHz) |
| tests/faults/keep_legs_swapped.patch: the keeper's two legs drawn the wrong way round | gisod.toml | rx_rest (0.34, 0.29 and 0.38 V) |
| tests/faults/seq_ready_with_en.patch: READY raised with EN instead of after the settling count | gisod.toml | logic_bench |
| tests/faults/comp_cross_load_one_branch.patch: a cross-coupled load of the drawn comparator wired as a second diode | core.toml | LVS |

All five were caught in the run above, with the figures shown at tt, ss_cold and ff_hot where a row
reads one. The keeper fault rests each switched node about 0.3 V from VDDH/2, so the receive bench's
rest level catches it in three short runs. With the pole-capacitor fault, a run by hand at tt, made
before the pole capacitor grew to 11.4 pF, read the idle frequency at 3.074 MHz and the model at
3.026 MHz against 3.072 MHz on the transistors, so the fault moves the model's figure with the
circuit's (design notes).

## Run time

The whole of .ci/run on a clean clone of commit 636ab59 took 226 CPU-minutes (13382 s user and
159 s system, /usr/bin/time) and 65 minutes of wall time, run alone on an 8-core machine (Intel Xeon
Processor at 2.00 GHz, KVM), against a budget of 200 CPU-minutes. It stays over the budget and is
listed in signoff/pending as ci_time, after three recorded attempts (design notes, "CI over 200
CPU-minutes on a 2.0 GHz machine"). The builds (the OpenROAD flow among them), the tests and the four
planted faults of gisod.toml (358 s of wall time) are included. A second clean-clone run, of
commit 9950fbe (the same circuit and benches, with only documents changed), read every figure of
the three configurations identically and took 204 CPU-minutes (12096 s user and 145 s system) and
59 minutes, also run alone. Every ngspice run takes one thread,
and CI runs at most four at once (`signoff run -j`, the core count up to four). Per bench, from each
run folder's wall time (tools/run_times.py), so with one thread a run the sums estimate the CPU
time:

| bench | runs | least (s) | most (s) | minutes |
|---|---|---|---|---|
| offset | 60 | 35 | 71 | 54.9 |
| burst | 12 | 139 | 229 | 38.6 |
| startup | 4 | 405 | 435 | 28.3 |
| tone | 3 | 517 | 607 | 28.1 |
| idle | 12 | 62 | 138 | 18.5 |
| model | 3 | 170 | 183 | 8.8 |
| idle (crossed.toml) | 7 | 60 | 81 | 8.3 |
| comparator (crossed.toml) | 7 | 44 | 69 | 5.9 |
| driver | 12 | 22 | 33 | 5.8 |
| driver (crossed.toml) | 7 | 24 | 29 | 3.1 |
| comparator (core.toml) | 3 | 46 | 71 | 3.0 |
| comparator (gisod.toml) | 3 | 39 | 70 | 2.5 |
| logic | 1 | 123 | 123 | 2.1 |
| driver_core (core.toml) | 3 | 15 | 18 | 0.8 |
| receive | 3 | 13 | 16 | 0.7 |
| opamp, divider, stability, headroom (gisod.toml and crossed.toml) | 150 | 0 | 6 | 2.4 |
| sleep | 3 | 4 | 8 | 0.3 |
| flow (reads the reports of `make flow`) | 1 | 0 | 0 | 0.0 |

The whole-driver benches (offset, burst, tone, startup, idle and the model bench's transistor run)
take about four fifths of the time, at about 10 CPU-seconds per simulated microsecond of switching.
Each phase with EN low in the startup and burst benches runs as its own transient with a step of up
to 100 ns, so a millisecond of precharge or gap costs about 40 CPU-seconds (about 10 CPU-minutes
over both benches), and the switching phases keep their 1 ns step. The comparator bench spends about
40 of its 50 s in its two 50 uV DC sweeps, because with the extracted bias every sweep point falls
back to gmin stepping (design notes).

## Testbenches

The whole-driver benches include benches/fixture.spice, which holds the supplies, the DAC (an EMF
behind 1 kohm per side), gisod_top and the board's output filter (37.5 uH with 0.79 ohm, 7.5 nF to
ground, per side). benches/harness.spice adds the bench current into each IREF (the parameter iref,
10 uA unless a row sets 8 or 12 uA), RST and EN with 1 ns edges behind 1 kohm, and the 100 ohm line.
The burst, receive and sleep benches add their own bench currents, controls and line.

The half is not drawn yet, so spice/gisod_wires.spice gives the nets between its blocks their
estimated wiring from a floorplan: 40 fF on X, Y and the filter-divider's pole node, 60 fF on GP and
GN, 200 fF on SW, 30 fF on NB and NC and 10 fF on OUT and OUTB. gisod_half and every bench that
builds part of the half (stability, headroom, driver, driver_core, comparator and the model bench's
blocks) load their nets with the same subcircuits.

A phase with EN low does not switch, so the startup and burst benches run it as its own transient
with a step of up to 100 ns, and the next phase starts from its end state through .ic on the loads and the
switched nodes. The burst bench refuses a hand-off while more than 0.1 mA flows in an inductor. The
switching phases keep the 1 ns step.

| bench | circuit and stimulus | figures |
|---|---|---|
| idle | whole driver, inputs at the common mode, filter preset with .ic, 12 us (the parameter t_idle; 7 us for the frequency rows away from the locked corners) | freq_mhz (each half, from 2 us on), power_mw (last 10 us, printed only by runs that hold it) |
| tone | whole driver, 100 kHz at 0.6 V peak differential, 5 us settling and five periods | vload_pk_v, gain, hd3_dbc, efficiency_pct |
| offset | whole driver, inputs at the common mode, one mismatch sample, 4 us: the differential load from 2 us on through a moving average over one period of each half, which takes out both carriers | vout_mv, ripple_mv (differential carrier at the load, peak to peak) |
| startup | whole driver from 0 V, VDDH first and then VDD first, EN low through the precharge count (1.0 ms), then the first burst to READY plus 5 us | running, il_peak_ma, cm_ring_v (after READY), load_excursion_v (from EN), precharge_error_v (each order), and with VDD absent gp_below_vddh_v, gn_high_v, il_off_peak_ma |
| burst | whole driver, a burst to READY plus 5 us from the receive state's operating point (burst_case 0), from sleep through the precharge (1), after a 10 us TX_EN gap, that is the holdoff of 328 us (2), and after a 1 ms gap (3) | running, il_peak_ma, cm_ring_v, load_excursion_v, step_v (the load common mode's distance from VDDH/2 at EN) |
| receive | whole driver in the receive state from its operating point, a remote 100 kHz EMF of 3 V peak in series with the line, 30 us | rx_power_mw, rx_pin_current_ua, rx_load_excursion_v, rx_rest_error_v (each load's distance from VDDH/2 at the operating point) |
| sleep | whole driver with the bench currents off, from its operating point with each level shifter's latch set by .nodeset to the state that receive leaves, 20 us | sleep_power_mw, gp_below_vddh_v, gn_high_v |
| driver | bias, comparator, driver and bridge, ramp through XREF, filter and 50 ohm, bench current iref | nonoverlap_ns (each edge), delay_ns, skew_ns |
| driver_core | bias and driver alone, complementary 1.8 V inputs, the bridge switches as the kit's devices, bench current iref | nonoverlap_ns (each edge) |
| comparator | bias and comparator loaded by the driver, bench current iref, slow ramp both ways, a 50 uV DC sweep each way through the trip and the preamp levels 100 mV either side | delay_ns, hysteresis_mv, swing_margin_mv |
| stability | op-amp in its filter-divider network, comparator on Y, Middlebrook injection at Y | pm_deg, gbw_mhz |
| headroom | integrator and comparator at the operating point, transient, device listing | sat_margin_mv |
| opamp | op-amp closed as a follower by RST, INP at XREF, DC, one mismatch sample, offset read at INM | offset_mv |
| divider | filter-divider alone, DC, one mismatch sample | ratio_err_pct |
| model | command bench (tools/model_bench.py): op-amp gain and GBW in its network, filter-divider resistances and capacitors, bridge on-resistance, the keeper's two legs, soft and hard loop delay from the driver path, SW-to-Y lag of the real network, then two Verilog-A halves with the bench filter and an 8 us transistor idle run | freq_mhz, freq_error_pct, each block's parameter, df_freq_mhz, df_hd3_dbc |
| logic | command bench (tools/logic_bench.py): gisod_seq in Icarus through ngspice's d_cosim around two Verilog-A halves with the bench filter and line, BIAS_EN switching their bench currents, at 50 and 10 MHz, with power-on, precharge, holdoff, sleep and wake cases, and the Icarus reset test | failures, reset_unknowns |
| flow | command bench: reads the reports of the stock OpenROAD flow that `make flow` runs on gisod_seq | setup_slack_ns, hold_slack_ns, violations |

The stability and headroom benches test the integrator without the switching path, so a bench servo
(a controlled source) holds SW at its DC level there. The other benches have no controlled source. The
post scripts in gisod_measure read the raw files and logs that the decks write and print the figures.
The headroom bench picks its devices by their nets from ngspice's device listing, because the
extracted comparator does not carry the schematic's device names.

## Layout

The core of each half, the comparator (gisod_comp) and the gate driver (gisod_drv), is drawn in
Magic, and so is the bias (gisod_bias), which the core's own benches need. Each cell is a Tcl script
in layout/ that places the PDK's own device generators and wires them by hand, with the placement
procedures shared in layout/devices.tcl. The comparator's pair is common-centroid (ABBA) with
dummies, its cross-coupled loads are interdigitated, and its two branches mirror each other. The
driver's two level-shifter branches and its two dead-time ramps mirror each other about the VDDH
rail. The other half uses the same cells. The bridge, op-amp, XREF divider, filter-divider and keeper stay
schematic.

| cell | area (um2) | wiring (fF) | plot |
|---|---|---|---|
| gisod_comp | 1797 | 211 | doc/gisod_comp_layout.png |
| gisod_drv | 5107 | 562 | doc/gisod_drv_layout.png |
| gisod_bias | 373 | 46 | doc/gisod_bias_layout.png |

signoff/core.toml (kind analog) checks DRC with the PDK's KLayout deck and Magic's full rules, LVS
with netgen, and a capacitance-only extraction, and holds two rows on the drawn cells alone. In
signoff/gisod.toml the same three cells carry their layout key, so every whole-driver bench
simulates their extracted netlists. There each cell's `extracted` key names the netlist that
`make extract` writes into build/extracted_merged: Magic's flat capacitance-only extraction with the
parallel fingers of each device merged into one instance (tools/merge_fingers.py). m and mult carry
the finger count, so the kit's mismatch, which scales with 1/sqrt(l w mult), is that of the whole
device, and only dummies with all four terminals on one net are dropped. The merged netlists hold the
same capacitance as signoff's own extraction, and signoff checks that they match the schematic. At a
0.25 ns step both read 2.2150 MHz on the tt offset deck without mismatch (runs by hand, recorded in the design notes under "CI over its run-time budget").
The comparator's inner nets that benches probe (PA, PB, LA, LB, TAIL, DA, DB) are labelled in
its layout, and so are the driver's level-shifter latch nodes (LA, LB), which the sleep bench sets,
so the extraction keeps their names. The comparator's tail is a single sink without a cascode, which
kept too little margin as XREF fell with VDDH (design notes, "Comparator tail cascode at VDDH
4.5 V").

## Set-up

On a fresh clone, these two commands build what they need and run:

```
make run            # the tone bench at the typical corner, with the netlists and extractions it needs
make test           # installs the Python packages and runs the measurement tests
```

The project needs ngspice, xschem, Magic, netgen, KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD
with OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, Python 3 with numpy
and scipy (matplotlib for the plots, Xvfb for the schematic images), and `signoff`, the project's
sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF
OPEN has every failure on the list of open items in signoff/pending.

```
make                # netlists every xschem leaf cell into build/xschem
make layout         # builds the drawn cells into build/layout with Magic
make extract        # extracts them with their fingers merged, into build/extracted_merged
make layout-png     # redraws the layout plots in doc/
make offset-record  # 200 mismatch samples of the op-amp and divider benches, into doc/offset_record.md (REPORT=a run's report.json)
make model          # compiles the Verilog-A model of one half with OpenVAF into build/model
make flow           # runs the stock OpenROAD flow on gisod_seq (sky130hd, 50 MHz) into build/flow
make hd3-sweep      # the model's HD3 from 35 to 150 kHz at three corners, into doc/hd3_sweep.md and .png
make logic-settling # the model's start-up from the first enable, which the READY count covers
make plots          # datasheet plots of the idle, tone, burst and offset benches (OFFSET_RUN=run folder)
make schematic-png  # images of the eight schematics into doc/schematics (xschem under Xvfb)
make netlist-compare # each schematic's netlist against the branch point's, device by device
```

`signoff run signoff/core.toml` signs off the drawn core, `signoff run signoff/gisod.toml` every
row of the specification at every corner, and `signoff run signoff/crossed.toml` the blocks at the
crossings of the ranges (`make signoff` builds what they need first). CI (.ci/run) runs all three.

## Ports

| cell | ports, in order |
|---|---|
| gisod_top | VDD VDDH VSS INP INN VCM IREFA IREFB EN RST OUTP OUTN |
| gisod_half | VDD VDDH VSS IN XREF IREF EN RST SW |
| gisod_xref | VDDH VCM XREF VSS VDD IREF |
| gisod_bias | IREF NB NC VDD VSS |
| gisod_opamp | INP INM OUT RST NB NC VDD VSS |
| gisod_comp | INP INM OUT OUTB NB NC VDD VSS |
| gisod_drv | IN INB EN GP GN VDD VDDH VSS NB |
| gisod_bridge | GP GN SW VDDH VSS |
| gisod_fbdiv | SW IN X Y VSS |
| gisod_keep | EN NB SW VDDC VDD VDDH VSS |
| gisod_seq (SystemVerilog) | CLK RST_N TX_EN SLEEP EN RST READY BIAS_EN |

The driver takes NB from the bias of its half, because its dead time is a mirror of the bench current
charging a MIM capacitor in the VDDH domain. The keeper cell takes NB too, and runs only while a
bench current flows. VDDC is the comparator's supply, which the keeper cell switches off without one. The XREF
divider's IREF is half A's bench-current input, so the divider is off in sleep. BIAS_EN switches the
microcontroller's bench currents.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf cells: gisod_xref, gisod_bias, gisod_opamp, gisod_comp, gisod_drv, gisod_bridge, gisod_fbdiv, gisod_keep |
| model/ | the Verilog-A model of one half |
| rtl/ | the sequencer gisod_seq |
| flow/ | the OpenROAD flow's configuration, constraints and script |
| spice/ | the levels above, gisod_half and gisod_top, and the half's estimated wire loads |
| layout/ | Magic scripts of the drawn cells and the layout plot command |
| benches/ | ngspice testbenches, the board models (DAC, output filter), the whole-driver fixture and its standard harness |
| gisod_measure/ | raw-file and device-listing readers and the measurements that the benches' post scripts run |
| tools/ | the model and logic command benches, generators of the offset record, HD3 sweep and plots, the finger merge, the netlist comparison and the run-time table |
| tests/ | tests of the measurements, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| doc/ | datasheet, design review, design notes, sequencer note, offset record, HD3 sweep, plots and schematic images |
