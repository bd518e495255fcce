# GISOD class-D line driver

GISOD is a self-oscillating class-D line driver for the power-line transmitter of a SKY130 smart-meter
microcontroller. It takes the on-chip DAC's 0.6 V peak differential signal at a 0.9 V common mode and
drives 3 V peak differential (45 mW) into a 100 ohm bridge-tied line through an LC filter on the board,
with a closed-loop gain of 5. Each side of the bridge is a first-order self-oscillating loop: an
inverting integrator, a comparator, a level shifter with a non-overlap gate driver, a 5 V half-bridge
and a passive filter-divider that returns the switched node. The loop idles near 2.1 MHz, and the
input moves its duty cycle. Between bursts a keeper in each half holds its switched node at VDDH/2,
so every burst starts from a centred filter. The sequencer gisod_seq orders the bench currents, the
integrator reset, the enable and READY from a transmit request and a sleep request.

Every figure below comes from the clean-clone CI run of commit 636ab59 (`.ci/run`, `signoff run` on
signoff/gisod.toml, signoff/core.toml and signoff/crossed.toml), unless it names another run. Each
is marked by its source:

- **extracted**: the comparator, driver and bias from their drawn layouts (capacitance only), the
  op-amp, bridge, XREF divider, filter-divider and keeper from their schematics, with the estimated
  wiring of the nets between the blocks;
- **layout**: a drawn cell alone, from its extraction;
- **schematic**: schematics only;
- **model**: the Verilog-A model of one half, with parameters from that corner's block benches;
- **DF**: the describing-function analysis with the same parameters.

## Block diagram

```
 INN --[DAC 1k]--+                                          VDDH
                 | half A                                    |
 XREF -----------+- integrator - comparator - shifter/driver - bridge -- OUTP - L -+- LOADP
 (gisod_xref)    |   ^   (gisod_opamp,  (gisod_comp)  (gisod_drv)  (gisod_bridge)   C   100 ohm
                 |   |    gisod_fbdiv)                              |               |
                 |   +---------- filter-divider (gisod_fbdiv) <----+                LOADN
 INP --[DAC 1k]--+ half B, the same, drives OUTN - L -+- LOADN

 keeper (gisod_keep) on each switched node, on while EN is low and the bench current flows

 CLK, RST_N, TX_EN, SLEEP --> gisod_seq --> EN, RST (both halves), READY (firmware),
                                            BIAS_EN (the microcontroller's bench currents)
```

Half A inverts INN onto OUTP and half B inverts INP onto OUTN, so V(LOADP) - V(LOADN) = 5 (INP - INN).
XREF = VDDH/12 + 5 VCM/6 centres both switched nodes at VDDH/2. The schematics and the drawn core
follow the plots below.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog and logic supply |
| VDDH | supply | 4.5 to 5.5 V | bridge supply, independent of VDD |
| VSS | supply | 0 V | ground |
| INP, INN | in | VDD | DAC outputs, 0.6 V peak differential at 0.9 V, each behind the DAC's 1 kohm |
| VCM | in | VDD | the DAC's 0.9 V common-mode reference |
| IREFA, IREFB | in | VDD | 10 uA bench current into each half's bias (without it the half sleeps), IREFA also runs the XREF divider |
| EN | in | VDD | high to switch; low holds both switches of each side off (outputs high impedance) |
| RST | in | VDD | high discharges each integrating capacitor |
| OUTP, OUTN | out | VDDH | switched nodes, to the board's LC filter |

| sequencer pin | direction | function |
|---|---|---|
| CLK | in | microcontroller clock, up to 50 MHz |
| RST_N | in | reset, active low, asserted asynchronously and released on a clock edge |
| TX_EN | in | transmit request, asynchronous to CLK |
| SLEEP | in | sleep request, asynchronous to CLK, obeyed while TX_EN is low |
| EN, RST | out | to the driver |
| READY | out | high once the loop has settled after EN; the DAC may start |
| BIAS_EN | out | switches the microcontroller's bench currents into IREFA and IREFB |

The driver loads its reference and signal pins with DC currents (receive bench operating points,
extracted):

| corner | VCM sinks from the XREF divider (uA) | each DAC output sinks (uA) | VCM sinks in all (uA) |
|---|---|---|---|
| tt | 13.7 | 8.78 | 31.3 |
| ss_cold | 10.7 | 6.73 | 24.1 |
| ff_hot | 17.8 | 11.43 | 40.6 |

Both currents follow XREF - VCM, which is VDDH/12 - VCM/6 and so grows with VDDH. In sleep VCM
sources about 4 uA into the divider's lower leg instead.

## Operating conditions

| item | value |
|---|---|
| VDDH | 4.5 to 5.5 V |
| VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| input | 0.6 V peak differential, 0.9 V common mode, 1 kohm source per side |
| load | 100 ohm between LOADP and LOADN behind 37.5 uH (0.79 ohm) and 7.5 nF to ground per side |
| bias | 10 uA ± 20% (8 to 12 uA) into each IREF while transmitting or receiving, off in sleep |

The corners are tt (1.8 V, VDDH 5.0 V, 27 C), ss_cold (1.62 V, 4.5 V, -40 C, resistors and
capacitors high) and ff_hot (1.98 V, 5.5 V, 85 C, resistors and capacitors low).

## Electrical characteristics

| parameter | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| load amplitude, 100 kHz tone (V peak differential) | 2.91 to 3.09 | 2.992 | 3.060 | 2.939 | extracted |
| closed-loop gain (V/V) | 4.85 to 5.15 | 4.987 | 5.100 | 4.898 | extracted |
| HD3 at the load, 100 kHz, five tone periods (dBc) | -45 at tt, -40 | -56.0 | -49.1 | -60.5 | extracted |
| idle limit-cycle frequency (MHz) | 1.5 to 3.0 | 2.115 | 1.677 | 2.640 to 2.642 | extracted |
| differential offset, mean and 3 sigma of 20 samples (mV) | within 50 | -21.3 | -20.2 | -22.5 | extracted |
| offset sigma, 20 samples (mV) | | 6.6 | 6.3 | 7.0 | extracted |
| efficiency at 45 mW (%) | at least 70 at tt | 85.8 | 88.0 | 83.0 | extracted |
| idle power, both halves (mW) | at most 15 at tt | 3.24 | 2.48 | 4.35 | extracted |
| non-overlap, each edge (ns) | 2 to 6 | 3.78 to 3.85 | 4.04 to 4.16 | 3.57 to 3.58 | extracted |
| driver skew (ns) | under 0.5 (stretch) | 0.118 | 0.116 | 0.133 | extracted |
| integrator phase margin (deg) | at least 45 | 79.9 | 88.9 | 72.5 | schematic |
| integrator unity loop-gain frequency (MHz) | at least 60 | 99.6 | 105.2 | 97.2 | schematic |
| op-amp offset, mean and 3 sigma of 20 samples (mV) | within 4.5 | 2.75 | 2.52 | 3.02 | schematic |
| filter-divider ratio, sigma of 20 samples (%) | at most 0.2 | 0.115 | 0.116 | 0.115 | schematic |
| comparator delay on its own bench, each edge (ns) | 2.5 to 13.3 | 5.75 to 6.02 | 7.17 to 8.05 | 4.36 to 4.90 | layout |
| driver non-overlap into the bridge gates alone (ns) | 2 to 6 | 3.58 to 3.92 | 3.89 to 4.15 | 3.32 to 3.74 | layout |
| start-up, VDDH first and VDD first (flag) | 1 | 1 | 1 | 1 | extracted |
| model against transistors, idle frequency (%) | at most 10 | 0.30 | 2.17 | 0.08 | model |

The offset's mean is -1.5, -1.4 and -1.6 mV, and its sigma 6.3 to 7.0 mV against 8.0 to 9.7 mV in
the CI run of 17d2c73. Devices were added to and taken from the netlists since (the op-amp's
compensation, the comparator's tail), so every sample takes different mismatch draws, and the same
seeds make the three corners share their draws. The offset record (`make offset-record`, 200 samples
of the op-amp and the divider at each corner on the circuit of commit 636ab59) predicts a
differential sigma of 7.2 to 7.8 mV, and the sigma of 20 samples scatters by about 16% about the
true one. The idle power at ss_cold and ff_hot and the efficiency there are printed by the benches
and hold no row of their own.

Away from the three corners the dead time and the idle frequency read:

| condition | non-overlap (ns) | idle frequency (MHz) | source |
|---|---|---|---|
| ss, -40 C, VDD 1.62 V, VDDH 5.5 V (the level shifter's worst pair) | 4.54 to 4.56 | 1.714 to 1.715 | extracted |
| ff, 5.5 V, -40 C | 3.41 to 3.44 | 2.871 to 2.883 | extracted |
| ss, 4.5 V, 85 C | 4.21 to 4.26 | 1.590 | extracted |
| IREF 8 and 12 uA at ss_cold and ff_hot | 3.17 to 4.90 | 1.651 to 2.686 | extracted |
| IREF 12 uA at ff, 5.5 V, -40 C (the fastest loop) | | 2.910 to 2.939 | extracted |
| IREF 8 uA at ss, 4.5 V, 85 C (the slowest loop) | | 1.569 | extracted |
| IREF 8 and 12 uA at the level shifter's worst pair | 3.97 to 5.39 | | extracted |
| seven crossings of process, supplies, temperature and passives (signoff/crossed.toml) | 3.49 to 4.20 | 1.897 to 2.390 | extracted |

At the seven crossings the integrator's phase margin reads 73.6 to 82.5 degrees and its unity
loop-gain frequency 78.7 to 123.4 MHz (schematic), and the README has the table. The op-amp's
nulling resistor is a triode pfet whose gate a replica holds one source-gate voltage below the
second stage's output, so the zero follows the second stage's transconductance over process, supply
and temperature, and no poly resistor sets it (design notes, "Compensation that tracks the second
stage"). Start-up runs in both orders at the level shifter's worst pair. The input stages keep at
least 91.7 mV of saturation margin at every corner with VDDH at 4.5 and 5.5 V, and 65.8 mV at the
crossings. With VDDH up and VDD absent, the high-side gate stays within 0.1 mV of VDDH, the low-side
gate under 0.1 mV, and the inductor current under 2 uA.

## Modes

| mode | EN | RST | bench currents | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| transmit, idle power, both halves (mW) | high | low | on | 3.24 | 2.48 | 4.35 | extracted |
| receive, power with a remote 3 V peak on the line (mW) | low | high | on | 2.56 | 1.94 | 3.39 | extracted |
| receive, peak current into a switched node (uA, limit 150) | low | high | on | 79.0 | 72.5 | 88.4 | extracted |
| receive, each load's distance from VDDH/2 at rest (mV, limit 50) | low | high | on | 3.8 | 6.9 | 14.9 | extracted |
| receive, largest load excursion beyond a rail (V, limit 0.3) | low | high | on | -1.04 | -0.79 | -1.28 | extracted |
| sleep after receive, power from all supplies (mW, limit 0.1) | low | high | off | 0.0038 | 0.0035 | 0.0068 | extracted |
| sleep after receive, VDDH - GP and GN, worst half (V, limit 0.3) | low | high | off | under 1e-8 | under 1e-8 | 3.3e-7 | extracted |
| burst start, load common-mode ring after READY, worst case (V, limit 0.25) | rising | falling | on | 0.146 | 0.182 | 0.121 | extracted |
| burst start, peak inductor current from EN, worst case (mA, limit 45) | rising | falling | on | 8.68 | 10.06 | 7.53 | extracted |

A negative excursion means the loads stay inside the rails by that much. In receive the keeper holds
each switched node at VDDH/2 through about 21 kohm, so a remote transmitter of 3 V peak drives under
90 uA into each pin and the loads stay 0.79 V or more inside the rails. The comparator then toggles
twice in each period of the remote signal, because the signal reaches Y through the reset path, and
that costs about 0.09 mW at tt: the receive deck of the CI run of 17d2c73, rerun by hand with the
remote EMF at zero, read 2.454 mW against 2.54 mW. The keepers' legs (39.7 and 46.2 kohm at tt, model
bench) carry about 0.6 mW of the receive power. In sleep the keepers, the
comparators (their supply switched off and held at VSS) and the XREF divider are off, and what is
left is leakage and the 4 uA that VCM sources.

## Burst start

A burst may start from power-up, from the receive state, from sleep, or after a gap. The keeper
holds each switched node at VDDH/2 while EN is low and the bench current flows, through a source of
about 21 kohm whose two legs are set against Rf's pull towards XREF. With the 7.5 nF of the filter
this is a time constant near 150 us. The sequencer waits 50000 cycles (1.0 ms at 50 MHz) after
BIAS_EN rises, so the keeper can charge the filter from 0 V after power-up or from the DAC's level
after sleep, and 16384 cycles (328 us) after EN falls, so it can take back the 0.1 V or so that the
inductor's ripple current leaves on the loads when the bridge stops. The loop then starts within a
few millivolts of the level it holds.

| start | tt | ss_cold | ff_hot |
|---|---|---|---|
| power-up, VDDH first and VDD first: load level at the end of the precharge, from VDDH/2 (mV) | 5.7 | 3.6 | 15.7 |
| power-up: load common-mode ring after READY (V) | 0.144 | 0.178 | 0.120 |
| receive state: load common mode at EN, from VDDH/2 (mV) | 3.8 | 6.9 | 14.9 |
| receive state: ring after READY (V) | 0.146 | 0.182 | 0.121 |
| sleep, through the precharge: ring after READY (V) | 0.143 | 0.179 | 0.120 |
| 10 us TX_EN gap, through the holdoff: ring after READY (V) | 0.141 | 0.178 | 0.120 |
| 1 ms gap: ring after READY (V) | 0.146 | 0.182 | 0.121 |

These come from the startup and burst benches (extracted). Both benches run each phase with EN low
as its own transient and hand its end state to the next. One continuous run of the 10 us gap case at
tt with a 1 ns step throughout (by hand on the circuit of commit 17d2c73, outside CI) read the same
ring within 1 mV. At the level shifter's worst pair (ss, -40 C, 1.62 V, VDDH 5.5 V) the ring after
power-up reads 0.199 V and the inductor current 11.7 mA. In every case the loads stay more than 2 V
inside the rails and the inductors carry under 12 mA. What remains of the ring is mostly the carrier
itself: without mismatch both halves switch in step, so their ripple on the loads is common mode, -0.15 to +0.08 V about
VDDH/2 at tt from 2 us on in the settled idle run made for the plots below (extracted).

![Burst from the receive state at tt](burst_start.png)

The plot shows a burst from the receive state at tt (burst bench, burst_case 0, extracted, a run made
for the plots by `make plots`), from EN to READY plus 5 us: the switched node of half A, and the load
common mode against the row's limit.

## Idle frequency and HD3: analysis, model and transistors

The limit cycle sits where the integrator, the op-amp's pole, the filter-divider's pole and the loop
delay reach -180 degrees. The describing function of the comparator turns that condition into the
idle frequency and, with the input tone, into the third harmonic (Design of a Switching xDSL Line
Driver in a Submicron High Voltage Technology, sections 3.2.5 and 3.3.1). The model bench measures
each block at the corner and feeds the same parameters to the analysis and to the Verilog-A model.

| corner | tau_g (ns) | loop delay (ns) | op-amp GBW in the model (MHz) | on-resistance, high / low (ohm) |
|---|---|---|---|---|
| tt | 457.3 | 10.22 | 131.0 | 3.06 / 3.21 |
| ss_cold | 546.4 | 13.42 | 123.4 | 2.80 / 2.81 |
| ff_hot | 367.5 | 7.84 | 138.3 | 3.20 / 3.54 |

The loop delay is the soft-edge delay of the driver path in idle (7.9, 10.1 and 6.2 ns) plus the lag
of the filter-divider and op-amp from SW to Y near the carrier (2.3, 3.3 and 1.6 ns). The hard-edge
delay, with current pushed against each edge as after a start, reads 11.4, 13.9 and 9.5 ns.

| corner | idle, DF (MHz) | idle, model (MHz) | idle, transistors (MHz) | HD3 at 100 kHz, DF (dBc) | HD3, model (dBc) | HD3, transistors (dBc) |
|---|---|---|---|---|---|---|
| tt | 2.192 | 2.111 | 2.115 | -62.9 | -57.2 | -56.0 |
| ss_cold | 1.767 | 1.714 | 1.677 | -58.8 | -51.0 | -49.1 |
| ff_hot | 2.758 | 2.642 | 2.640 to 2.642 | -66.6 | -65.3 | -60.5 |

The transistor idle frequency is the idle bench's (extracted). The model's HD3 comes from the HD3
sweep record (`make hd3-sweep`, rerun on the model of commit 636ab59), and the transistors' from the
tone bench. The analysis reads 3.6 to 5.4% above the transistors in frequency. It holds the carrier
at its idle value over the tone, and its HD3 reads 6.1 to 9.7 dB below the transistors'. The
model's HD3 lies between the two at every corner.

![HD3 against tone frequency, model](hd3_sweep.png)

Across 35 to 150 kHz the model stays under the limits at every corner. The worst points are -54.2 dBc
at tt and -45.5 dBc at ss_cold, both at 150 kHz (the HD3 sweep record has the table).

## Waveforms and spectrum

![Idle waveforms at tt](idle_waveforms.png)

The idle plot shows a few carrier periods of both switched nodes and of the load at tt (idle bench,
extracted, a run made for the plots by `make plots` on the circuit of commit 636ab59). Without
mismatch the two halves switch in step, so the differential ripple at the load stays under 7 mV peak
to peak (see
Differential carrier under mismatch for the samples with mismatch).

![Load spectrum, 100 kHz tone at tt](tone_spectrum.png)

The spectrum of the differential load voltage for the 100 kHz tone at tt (tone bench, extracted, the
same plot run) shows the fundamental at 2.992 V peak and HD3 at -56.0 dBc.

![Offset samples at each corner](offset_samples.png)

The offset plot shows the 20 samples of each corner of the CI run of 636ab59 (extracted).

## Schematics and drawn core

Each leaf cell is an xschem schematic with the reason for each size beside its device (images by
`make schematic-png`).

![gisod_opamp](schematics/gisod_opamp.png)
![gisod_comp](schematics/gisod_comp.png)
![gisod_drv](schematics/gisod_drv.png)
![gisod_bridge](schematics/gisod_bridge.png)
![gisod_fbdiv](schematics/gisod_fbdiv.png)
![gisod_bias](schematics/gisod_bias.png)
![gisod_xref](schematics/gisod_xref.png)
![gisod_keep](schematics/gisod_keep.png)

The comparator, driver and bias are drawn in Magic (images by `make layout-png`). Their areas are
1797, 5107 and 373 um2, with 211, 562 and 46 fF of extracted wiring capacitance.

![gisod_comp layout](gisod_comp_layout.png)
![gisod_drv layout](gisod_drv_layout.png)
![gisod_bias layout](gisod_bias_layout.png)

## Application notes

### Power-up and enable

The supplies may rise in either order. While VDD is absent the driver holds both switches off from
VDDH alone. Hold RST_N low until CLK runs. In reset gisod_seq keeps BIAS_EN and EN low, RST high and
READY low. After reset it raises BIAS_EN, and the microcontroller's reference then drives 10 uA into
each IREF. The keepers start to charge the filter, and the sequencer lets no burst start for 50000
cycles (1.0 ms at 50 MHz, 5.0 ms at 10 MHz).

A transmission starts when TX_EN rises. After two synchroniser cycles, RST falls, EN rises 4 cycles
later, and READY rises 512 cycles after EN (10.24 us at 50 MHz, 51.2 us at 10 MHz). When TX_EN falls,
EN and READY fall together and RST rises 4 cycles later. TX_EN never waits on READY, so a request
dropped during the count stops the driver at once. After EN falls the sequencer holds it low for
16384 cycles (328 us at 50 MHz), so a TX_EN gap shorter than that delays the next burst to the end
of the holdoff. A TX_EN that rises during the precharge or the holdoff waits for its end.

### READY

Firmware starts the DAC on READY. The count covers the loop's own start-up, which the model puts at
2.2 us at typical and 2.5 us with the slow corner's spreads (Sequencer note, Counts). In every burst
case on the transistors the loop runs in the last 5 us after READY, and the load common mode lies
within 0.20 V of VDDH/2 after READY (Burst start).

### Common-mode ring

The output filter's common mode has no load resistor, and the loop holds the switched nodes as a
stiff source, so any step of the switched nodes' average at EN rings at about 300 kHz for hundreds
of microseconds. Without the keeper the first enable after power-up stepped the common mode from
0 V to VDDH/2, and the loads swung 3.3 V at tt (start-up bench of the CI run of 7baa1fd). The keeper
and the sequencer's counts now start every burst within 17 mV of VDDH/2, and the
ring after READY is what the carrier itself leaves on the loads (Burst start). Do not drive EN
directly without the counts: a burst that starts from a discharged filter rings as before.

### Receive slot and sleep

The driver is only a transmitter, so the modem's receive slot is either mode with EN low. In receive
(bench currents on) the next burst can start at once, with READY 10.24 us after EN, and the driver
draws 2.6 mW at tt. In sleep (SLEEP high, BIAS_EN low) entered from receive or after a burst it
draws under 7 uW at every corner, and the next burst waits for the 1.0 ms precharge. Sleep entered
straight from power-up, with a reset released while SLEEP is high, fails the 0.1 mW sleep row,
because each level shifter's latch and the dead-time ramp nodes float until the bench currents first
flow. The keeper loads the line with about 21 kohm a side in receive, and not at all in sleep, where
each switched node sees only the filter-divider's 148 kohm towards the DAC through the input
resistor.

### Differential carrier under mismatch

The two halves run free. Without mismatch they switch in step, so the carrier cancels across the line
(idle plot above). With mismatch their frequencies differ by a few percent and the carriers beat at
the load. The offset bench prints the differential carrier (peak to peak across the line over its
2 us window) for each of its 20 samples at each corner:

| corner | least (mV) | mean (mV) | most (mV) |
|---|---|---|---|
| tt | 23 | 113 | 220 |
| ss_cold | 31 | 151 | 306 |
| ff_hot | 19 | 89 | 156 |

This is the ripple across the line itself, after the 300 kHz filter, near the carrier frequency.
Locking the halves in phase would leave the carrier as common mode, and is not built.

## Not met and not built

- Only the comparator, driver and bias are drawn. The op-amp, bridge, XREF divider, filter-divider
  and keeper are simulated from their schematics with estimated wire loads on the nets between the
  blocks.
- The crossings of the ranges (signoff/crossed.toml) run the stability, driver, comparator, op-amp,
  headroom and idle benches. The tone, offset, start-up, burst, receive and sleep benches run at the
  three locked corners and the rows' own points only.
- The bench current's tolerance (8 and 12 uA) is run on the driver and idle benches at ss_cold and
  ff_hot, and not on the comparator, stability, tone or offset benches.
- The halves are not locked in phase (Differential carrier under mismatch).
- Sleep entered straight from power-up (a reset released with SLEEP high) fails the 0.1 mW sleep
  row, and no bench runs that case.
