# GISOD class-D line driver

GISOD is a self-oscillating class-D line driver for the power-line transmitter of a SKY130 smart-meter
microcontroller. It takes the on-chip DAC's 0.6 V peak differential signal at a 0.9 V common mode and
drives 3 V peak differential (45 mW) into a 100 ohm bridge-tied line through an LC filter on the board,
with a closed-loop gain of 5. Each side of the bridge is a first-order self-oscillating loop: an
inverting integrator, a comparator, a level shifter with a non-overlap gate driver, a 5 V half-bridge
and a passive filter-divider that returns the switched node. The loop idles near 2.2 MHz, and the
input moves its duty cycle. Between bursts a keeper in each half holds its switched node at VDDH/2,
so every burst starts from a centred filter. The sequencer gisod_seq orders the bench currents, the
integrator reset, the enable and READY from a transmit request and a sleep request.

Every figure below comes from the clean-clone CI run of commit 17d2c73 (`.ci/run`, `signoff run` on
signoff/gisod.toml and signoff/core.toml), unless it names another run. Each is marked by its source:

- **extracted**: the comparator, driver and bias from their drawn layouts (capacitance only), the
  op-amp, bridge, XREF divider, filter-divider and keeper from their schematics;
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
| tt | 13.7 | 8.86 | 31.5 |
| ss_cold | 10.7 | 6.79 | 24.2 |
| ff_hot | 17.8 | 11.53 | 40.8 |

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
| bias | 10 uA into each IREF while transmitting or receiving, off in sleep |

The corners are tt (1.8 V, VDDH 5.0 V, 27 C), ss_cold (1.62 V, 4.5 V, -40 C, resistors and
capacitors high) and ff_hot (1.98 V, 5.5 V, 85 C, resistors and capacitors low).

## Electrical characteristics

| parameter | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| load amplitude, 100 kHz tone (V peak differential) | 2.91 to 3.09 | 2.984 | 3.035 | 2.944 | extracted |
| closed-loop gain (V/V) | 4.85 to 5.15 | 4.974 | 5.058 | 4.907 | extracted |
| HD3 at the load, 100 kHz, five tone periods (dBc) | -45 at tt, -40 | -56.1 | -49.9 | -59.9 | extracted |
| idle limit-cycle frequency (MHz) | 1.5 to 3.0 | 2.160 | 1.730 | 2.666 to 2.669 | extracted |
| differential offset, mean and 3 sigma of 20 samples (mV) | within 50 | 26.8 | 24.1 | -29.4 | extracted |
| offset sigma, 20 samples (mV) | | 8.9 | 8.0 | 9.7 | extracted |
| efficiency at 45 mW (%) | at least 70 at tt | 85.8 | 87.9 | 83.1 | extracted |
| idle power, both halves (mW) | at most 15 at tt | 3.36 | 2.57 | 4.48 | extracted |
| non-overlap, each edge (ns) | 2 to 6 | 3.78 to 3.97 | 4.03 to 4.29 | 3.57 to 3.68 | extracted |
| driver skew (ns) | under 0.5 (stretch) | 0.105 | 0.109 | 0.121 | extracted |
| integrator phase margin (deg) | at least 45 | 61.3 | 60.0 | 54.3 | schematic |
| integrator unity loop-gain frequency (MHz) | at least 60 | 85.7 | 94.1 | 86.1 | schematic |
| op-amp offset, mean and 3 sigma of 20 samples (mV) | within 4.5 | 2.51 | -2.44 | 2.63 | schematic |
| filter-divider ratio, sigma of 20 samples (%) | at most 0.2 | 0.116 | 0.116 | 0.116 | schematic |
| comparator delay on its own bench, each edge (ns) | 2.5 to 13.3 | 5.57 to 6.19 | 6.94 to 8.33 | 4.58 to 4.71 | layout |
| driver non-overlap into the bridge gates alone (ns) | 2 to 6 | 3.71 to 3.93 | 4.03 to 4.16 | 3.43 to 3.75 | layout |
| start-up, VDDH first and VDD first (flag) | 1 | 1 | 1 | 1 | extracted |
| model against transistors, idle frequency (%) | at most 10 | 0.94 | 1.00 | 0.59 | model |

The offset's mean is 0.2, 0.2 and -0.2 mV. Its sigma reads 8.0 to 9.7 mV, against 7.0 to 7.5 mV in
the CI run of 7baa1fd. The keeper, the op-amp's reset path and the XREF divider's switch added devices
to the netlists, so every sample takes different mismatch draws from the run before, and the same
seeds make the three corners share their draws. The idle power at ss_cold and ff_hot and the
efficiency there are printed by the benches and hold no row of their own. At ss, -40 C, VDD 1.62 V
and VDDH 5.5 V (the level shifter's worst pair) the non-overlap reads 4.55 to 4.70 ns, the idle
frequency 1.740 MHz, and start-up runs in both orders. The non-overlap reads 3.44 to 3.51 ns at ff,
5.5 V, -40 C and 4.21 to 4.39 ns at ss, 4.5 V, 85 C. The input stages keep at least 77.8 mV of
saturation margin at ss, -40 C, 1.62 V, VDDH 5.5 V. With VDDH up and VDD absent, the high-side gate
stays within 0.1 mV of VDDH, the low-side gate under 0.1 mV, and the inductor current under 2 uA.

## Modes

| mode | EN | RST | bench currents | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| transmit, idle power, both halves (mW) | high | low | on | 3.36 | 2.57 | 4.48 | extracted |
| receive, power with a remote 3 V peak on the line (mW) | low | high | on | 2.54 | 1.94 | 3.37 | extracted |
| receive, peak current into a switched node (uA, limit 150) | low | high | on | 78.8 | 72.2 | 88.2 | extracted |
| receive, largest load excursion beyond a rail (V, limit 0.3) | low | high | on | -1.04 | -0.79 | -1.28 | extracted |
| sleep, power from all supplies (mW, limit 0.1) | low | high | off | 0.0038 | 0.0035 | 0.0055 | extracted |
| sleep, VDDH - GP and GN, worst half (V, limit 0.3) | low | high | off | under 1e-8 | under 1e-8 | 3.3e-7 | extracted |
| burst start, load common-mode ring after READY, worst case (V, limit 0.25) | rising | falling | on | 0.118 | 0.148 | 0.099 | extracted |
| burst start, peak inductor current from EN, worst case (mA, limit 45) | rising | falling | on | 8.34 | 9.53 | 7.33 | extracted |

A negative excursion means the loads stay inside the rails by that much. In receive the keeper holds
each switched node at VDDH/2 through about 21 kohm, so a remote transmitter of 3 V peak drives under
90 uA into each pin and the loads stay 0.79 V or more inside the rails. The comparator then toggles
twice in each period of the remote signal, because the signal reaches Y through the reset path, and
that costs about 0.09 mW at tt: the receive deck of this run, rerun by hand with the remote EMF at
zero, reads 2.454 mW. The keepers' legs (39.7 and 46.2 kohm at tt, model bench) carry about 0.6 mW of it. In sleep the keepers, the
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
| power-up, VDDH first and VDD first: load level at the end of the precharge, from VDDH/2 (mV) | 5.8 | 3.6 | 15.8 |
| power-up: load common-mode ring after READY (V) | 0.116 to 0.117 | 0.145 | 0.096 |
| receive state: load common mode at EN, from VDDH/2 (mV) | 3.8 | 6.9 | 14.9 |
| receive state: ring after READY (V) | 0.117 | 0.148 | 0.096 |
| sleep, through the precharge: ring after READY (V) | 0.116 | 0.146 | 0.096 |
| 10 us TX_EN gap, through the holdoff: ring after READY (V) | 0.116 | 0.143 | 0.099 |
| 1 ms gap: ring after READY (V) | 0.118 | 0.148 | 0.096 |

These come from the startup and burst benches (extracted). Both benches run each phase with EN low
as its own transient and hand its end state to the next. One continuous run of the 10 us gap case at
tt with a 1 ns step throughout (by hand, outside CI) read the same ring within 1 mV. At the level
shifter's worst pair (ss, -40 C, 1.62 V, VDDH 5.5 V) the ring after power-up reads 0.167 V and the
inductor current 11.3 mA. In every case the loads stay more than 2 V inside the rails and the
inductors carry under 12 mA. What remains of the ring is mostly the carrier itself: without mismatch
both halves switch in step, so their ripple on the loads is common mode, -0.12 to +0.07 V about
VDDH/2 at tt in the settled idle run made for the plots below (extracted).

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
| tt | 387.4 | 10.65 | 66.9 | 3.06 / 3.21 |
| ss_cold | 465.1 | 13.92 | 64.1 | 2.80 / 2.81 |
| ff_hot | 310.1 | 8.20 | 69.3 | 3.20 / 3.54 |

The loop delay is the soft-edge delay of the driver path in idle (8.0, 10.3 and 6.3 ns) plus the lag
of the filter-divider and op-amp from SW to Y near the carrier (2.7, 3.6 and 1.9 ns). The hard-edge
delay, with current pushed against each edge as after a start, reads 11.6, 14.2 and 9.7 ns.

| corner | idle, DF (MHz) | idle, model (MHz) | idle, transistors (MHz) | HD3 at 100 kHz, DF (dBc) | HD3, model (dBc) | HD3, transistors (dBc) |
|---|---|---|---|---|---|---|
| tt | 2.227 | 2.141 | 2.160 | -61.6 | -57.3 | -56.1 |
| ss_cold | 1.812 | 1.750 | 1.730 | -57.7 | -51.2 | -49.9 |
| ff_hot | 2.774 | 2.660 | 2.666 to 2.669 | -65.1 | -64.0 | -59.9 |

The transistor idle frequency is the idle bench's (extracted). The model's HD3 comes from the HD3
sweep record (`make hd3-sweep`, rerun on the model of commit 17d2c73), and the transistors' from the
tone bench. The analysis reads 3 to 5% above the transistors in frequency. It holds the carrier at
its idle value over the tone, and its HD3 reads 5 to 8 dB below the transistors', with the model
between the two at every corner.

![HD3 against tone frequency, model](hd3_sweep.png)

Across 35 to 150 kHz the model stays under the limits at every corner. The worst points are -54.6 dBc
at tt and -46.6 dBc at ss_cold, both at 150 kHz (the HD3 sweep record has the table).

## Waveforms and spectrum

![Idle waveforms at tt](idle_waveforms.png)

The idle plot shows a few carrier periods of both switched nodes and of the load at tt (idle bench,
extracted, a run made for the plots by `make plots` on the circuit of commit 17d2c73). Without
mismatch the two halves switch in step, so the differential ripple at the load is zero (see
Differential carrier under mismatch for the samples with mismatch).

![Load spectrum, 100 kHz tone at tt](tone_spectrum.png)

The spectrum of the differential load voltage for the 100 kHz tone at tt (tone bench, extracted, the
same plot run) shows the fundamental at 2.984 V peak and HD3 at -56.1 dBc.

![Offset samples at each corner](offset_samples.png)

The offset plot shows the 20 samples of each corner of the CI run of 17d2c73 (extracted).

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
1818, 5107 and 373 um2, with 235, 562 and 46 fF of extracted wiring capacitance.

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
1.8 us at typical and 2.2 us with the slow corner's spreads (Sequencer note, Counts). In every burst
case on the transistors the loop runs in the last 5 us after READY, and the load common mode lies
within 0.17 V of VDDH/2 after READY (Burst start).

### Common-mode ring

The output filter's common mode has no load resistor, and the loop holds the switched nodes as a
stiff source, so any step of the switched nodes' average at EN rings at about 300 kHz for hundreds
of microseconds. Without the keeper the first enable after power-up stepped the common mode from
0 V to VDDH/2, and the loads swung 3.3 V at tt (start-up bench of the CI run of 7baa1fd). The keeper
and the sequencer's counts now start every burst within 16 mV of VDDH/2, and the
ring after READY is what the carrier itself leaves on the loads (Burst start). Do not drive EN
directly without the counts: a burst that starts from a discharged filter rings as before.

### Receive slot and sleep

The driver is only a transmitter, so the modem's receive slot is either mode with EN low. In receive
(bench currents on) the next burst can start at once, with READY 10.24 us after EN, and the driver
draws 2.5 mW at tt. In sleep (SLEEP high, BIAS_EN low) it draws under 6 uW at every corner, and the
next burst waits for the 1.0 ms precharge. The keeper loads the line with about 21 kohm a side in
receive, and not at all in sleep, where each switched node sees only the filter-divider's 148 kohm
towards the DAC through the input resistor.

### Differential carrier under mismatch

The two halves run free. Without mismatch they switch in step, so the carrier cancels across the line
(idle plot above). With mismatch their frequencies differ by a few percent and the carriers beat at
the load. The offset bench prints the differential carrier (peak to peak across the line over its
6 us window) for each of its 20 samples at each corner:

| corner | least (mV) | mean (mV) | most (mV) |
|---|---|---|---|
| tt | 44 | 157 | 238 |
| ss_cold | 25 | 225 | 336 |
| ff_hot | 47 | 124 | 172 |

This is the ripple across the line itself, after the 300 kHz filter, near the carrier frequency.
Locking the halves in phase would leave the carrier as common mode, and is not built.

## Not met and not built

- The integrator's phase margin reads 43.1 degrees at ff, 85 C, 1.98 V, VDDH 5.5 V with resistors and
  capacitors high, and 39.0 degrees with resistors high and capacitors low, against 45. This corner
  crossing lies inside the specification's ranges but outside the three signed-off corners. Three
  attempts at the op-amp's compensation left it open (design notes, "Phase margin at fast transistors
  with high-sheet resistors"). It is listed in signoff/pending.
- The crossed corners were run once by hand (Crossed corners note), not in CI, and not on the keeper,
  the receive or the sleep benches.
- The bench current's tolerance (8 to 12 uA) is not run.
- Only the comparator, driver and bias are drawn. The op-amp, bridge, XREF divider, filter-divider
  and keeper are simulated from their schematics.
- The tone, offset and start-up benches did not run at the crossed corners.
- The halves are not locked in phase (Differential carrier under mismatch).
