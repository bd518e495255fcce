# GISOD class-D line driver

GISOD is a self-oscillating class-D line driver for the power-line transmitter of a SKY130 smart-meter
microcontroller. It takes the on-chip DAC's 0.6 V peak differential signal at a 0.9 V common mode and
drives 3 V peak differential (45 mW) into a 100 ohm bridge-tied line through an LC filter on the board,
with a closed-loop gain of 5. Each side of the bridge is a first-order self-oscillating loop: an
inverting integrator, a comparator, a level shifter with a non-overlap gate driver, a 5 V half-bridge
and a passive filter-divider that returns the switched node. The loop idles near 2.2 MHz, and the
input moves its duty cycle. The sequencer gisod_seq orders the enable and the integrator reset from a
transmit request.

Every figure below comes from the clean-clone CI run of commit 7baa1fd (`.ci/run`, `signoff run` on
signoff/gisod.toml and signoff/core.toml), unless it names another run. Each is marked by its source:

- **extracted**: the comparator, driver and bias from their drawn layouts (capacitance only), the
  op-amp, bridge, XREF divider and filter-divider from their schematics;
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

 CLK, RST_N, TX_EN --> gisod_seq --> EN, RST (both halves), READY (firmware)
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
| IREFA, IREFB | in | VDD | 10 uA bench current into each half's bias |
| EN | in | VDD | high to switch; low holds both switches of each side off (outputs high impedance) |
| RST | in | VDD | high discharges each integrating capacitor |
| OUTP, OUTN | out | VDDH | switched nodes, to the board's LC filter |

| sequencer pin | direction | function |
|---|---|---|
| CLK | in | microcontroller clock, up to 50 MHz |
| RST_N | in | reset, active low, asserted asynchronously and released on a clock edge |
| TX_EN | in | transmit request, asynchronous to CLK |
| EN, RST | out | to the driver |
| READY | out | high once the loop has settled after EN; the DAC may start |

## Operating conditions

| item | value |
|---|---|
| VDDH | 4.5 to 5.5 V |
| VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| input | 0.6 V peak differential, 0.9 V common mode, 1 kohm source per side |
| load | 100 ohm between LOADP and LOADN behind 37.5 uH (0.79 ohm) and 7.5 nF to ground per side |
| bias | 10 uA into each IREF |

The corners are tt (1.8 V, VDDH 5.0 V, 27 C), ss_cold (1.62 V, 4.5 V, -40 C, resistors and
capacitors high) and ff_hot (1.98 V, 5.5 V, 85 C, resistors and capacitors low).

## Electrical characteristics

| parameter | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| load amplitude, 100 kHz tone (V peak differential) | 2.91 to 3.09 | 2.984 | 3.034 | 2.944 | extracted |
| closed-loop gain (V/V) | 4.85 to 5.15 | 4.974 | 5.058 | 4.907 | extracted |
| HD3 at the load, 100 kHz, five tone periods (dBc) | -45 at tt, -40 | -56.1 | -49.7 | -59.8 | extracted |
| idle limit-cycle frequency (MHz) | 1.5 to 3.0 | 2.164 to 2.167 | 1.734 | 2.672 to 2.676 | extracted |
| differential offset, mean and 3 sigma of 20 samples (mV) | within 50 | -22.5 | -23.0 | -24.5 | extracted |
| offset sigma, 20 samples (mV) | | 7.0 | 7.1 | 7.5 | extracted |
| efficiency at 45 mW (%) | at least 70 at tt | 85.7 | 88.0 | 83.3 | extracted |
| idle power, both halves (mW) | at most 15 at tt | 3.40 | 2.57 | 4.48 | extracted |
| non-overlap, each edge (ns) | 2 to 6 | 3.78 to 3.97 | 4.03 to 4.29 | 3.57 to 3.68 | extracted |
| driver skew (ns) | under 0.5 (stretch) | 0.105 | 0.109 | 0.121 | extracted |
| integrator phase margin (deg) | at least 45 | 61.6 | 60.3 | 54.6 | schematic |
| integrator unity loop-gain frequency (MHz) | at least 60 | 86.1 | 94.7 | 86.5 | schematic |
| op-amp offset, mean and 3 sigma of 20 samples (mV) | within 4.5 | 2.99 | 2.85 | 3.08 | schematic |
| filter-divider ratio, sigma of 20 samples (%) | at most 0.2 | 0.116 | 0.116 | 0.116 | schematic |
| comparator delay on its own bench, each edge (ns) | 2.5 to 13.3 | 5.57 to 6.19 | 6.94 to 8.33 | 4.58 to 4.71 | layout |
| driver non-overlap into the bridge gates alone (ns) | 2 to 6 | 3.71 to 3.93 | 4.03 to 4.16 | 3.43 to 3.75 | layout |
| start-up, VDDH first and VDD first (flag) | 1 | 1 | 1 | 1 | extracted |
| peak inductor current at start-up (mA) | | 63.0 | 59.6 | 63.0 | extracted |
| model against transistors, idle frequency (%) | at most 10 | 0.91 | 1.07 | 0.39 | model |

The idle power at ss_cold and ff_hot and the efficiency there are printed by the benches and hold no
row of their own. At ss, -40 C, VDD 1.62 V and VDDH 5.5 V (the level shifter's worst pair) the
non-overlap reads 4.55 to 4.70 ns, the idle frequency 1.743 MHz, and start-up runs in both orders.
The non-overlap reads 3.44 to 3.51 ns at ff, 5.5 V, -40 C and 4.21 to 4.39 ns at ss, 4.5 V, 85 C. The
input stages keep at least 77.5 mV of saturation margin at ss, -40 C, 1.62 V, VDDH 5.5 V. With VDDH up
and VDD absent, the high-side gate stays within 0.1 mV of VDDH, the low-side gate under 0.1 mV, and
the inductor current under 2 uA.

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
| ff_hot | 310.1 | 8.20 | 69.4 | 3.20 / 3.54 |

The loop delay is the soft-edge delay of the driver path in idle (8.0, 10.3 and 6.3 ns) plus the lag
of the filter-divider and op-amp from SW to Y near the carrier (2.7, 3.6 and 1.9 ns). The hard-edge
delay, with current pushed against each edge as after a start, reads 11.6, 14.2 and 9.7 ns.

| corner | idle, DF (MHz) | idle, model (MHz) | idle, transistors (MHz) | HD3 at 100 kHz, DF (dBc) | HD3, model (dBc) | HD3, transistors (dBc) |
|---|---|---|---|---|---|---|
| tt | 2.228 | 2.142 | 2.164 | -61.6 | -58.4 | -56.1 |
| ss_cold | 1.812 | 1.752 | 1.734 | -57.7 | -51.4 | -49.7 |
| ff_hot | 2.774 | 2.660 | 2.672 | -65.1 | -64.3 | -59.8 |

The transistor idle frequency is the idle bench's (extracted). The model's HD3 comes from the HD3
sweep record (`make hd3-sweep`, run on the model of commit 64b2416, which 7baa1fd leaves unchanged),
and the transistors' from the tone bench. The analysis reads 3 to 5% above the transistors in
frequency. It holds the carrier at its idle value over the tone, and its HD3 reads 5 to 8 dB below
the transistors', with the model between the two at every corner.

![HD3 against tone frequency, model](hd3_sweep.png)

Across 35 to 150 kHz the model stays under the limits at every corner. The worst points are -53.8 dBc
at tt and -46.5 dBc at ss_cold, both at 150 kHz (the HD3 sweep record has the table).

## Waveforms and spectrum

![Idle waveforms at tt](idle_waveforms.png)

The idle plot shows a few carrier periods of both switched nodes and of the load at tt (idle bench,
extracted, a run made for the plots on the schematic redraw's branch, commit a4bab62). Without mismatch the two halves switch in step, so the
differential ripple at the load is zero.

![Load spectrum, 100 kHz tone at tt](tone_spectrum.png)

The spectrum of the differential load voltage for the 100 kHz tone at tt (tone bench, extracted) shows
the fundamental at 2.984 V peak and HD3 at -56.3 dBc in that run.

![Offset samples at each corner](offset_samples.png)

The offset plot shows the 20 samples of each corner of the same CI run (extracted).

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

The comparator, driver and bias are drawn in Magic (images by `make layout-png`). Their areas are
1818, 5107 and 373 um2, with 235, 562 and 46 fF of extracted wiring capacitance.

![gisod_comp layout](gisod_comp_layout.png)
![gisod_drv layout](gisod_drv_layout.png)
![gisod_bias layout](gisod_bias_layout.png)

## Application notes

### Power-up and enable

The supplies may rise in either order. While VDD is absent the driver holds both switches off from
VDDH alone, and the start-up bench shows the limit cycle running at every corner after either order.
Hold RST_N low until CLK runs. gisod_seq keeps EN low, RST high and READY low in reset and in idle.

A transmission starts when TX_EN rises. After two synchroniser cycles, RST falls, EN rises 4 cycles
later, and READY rises 512 cycles after EN (10.24 us at 50 MHz, 51.2 us at 10 MHz). When TX_EN falls,
EN and READY fall together and RST rises 4 cycles later. TX_EN never waits on READY, so a request
dropped during the count stops the driver at once.

### READY

Firmware starts the DAC on READY. The count covers the loop's own start-up, which the model puts at
3.4 us at typical and 3.9 us with the slow corner's spreads (Sequencer note, Settling count), with
a margin of 2.7 times. READY does not wait for the common-mode ring below.

### Common-mode ring after the first enable

The output filter's common mode has no load resistor. The first enable after power-up steps the
common mode of both switched nodes from 0 V to VDDH/2, and the filter rings at about 300 kHz. In the
start-up bench (extracted, 20 us) the load common mode still swings by 3.3 V from VDDH/2 at tt, and
by 3.9 V at ss, -40 C, VDD 1.62 V, VDDH 5.5 V, in the last 5 us, with up to 70 mA in each inductor.
The limit cycle runs through it at every corner. The ring is common mode, so the bridge-tied line and
the differential output do not see it, but the load nodes swing beyond the rails and the switches
carry its current. The filter capacitors keep their charge while EN is low, so later bursts start
without the ring. Enabling once after power-up, before the first transmission, avoids it in service.
A soft start that ramps the common mode after EN would remove it and is not built.

## Not met and not built

- The integrator's phase margin reads 43.1 degrees at ff, 85 C, 1.98 V, VDDH 5.5 V with resistors and
  capacitors high, and 39.0 degrees with resistors high and capacitors low, against 45. This corner
  crossing lies inside the specification's ranges but outside the three signed-off corners. Three
  attempts at the op-amp's compensation left it open (design notes, "Phase margin at fast transistors
  with high-sheet resistors"). It is listed in signoff/pending.
- The crossed corners were run once by hand (Crossed corners note), not in CI.
- The soft start for the common-mode ring is not built.
- Only the comparator, driver and bias are drawn. The op-amp, bridge, XREF divider and filter-divider
  are simulated from their schematics.
- The tone, offset and start-up benches did not run at the crossed corners.
