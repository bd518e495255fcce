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

## Results

Every figure below comes from the schematic (the xschem netlists with junction areas and estimated
wire loads, no layout yet) in one whole `signoff run signoff/gisod.toml`. The corners are tt (1.8 V,
VDDH 5.0 V, 27 C), ss_cold (1.62 V, 4.5 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V,
5.5 V, 85 C, low). Where a figure is printed for each half or each edge, the worst is shown.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| load amplitude, 100 kHz tone (V peak differential) | 2.91 to 3.09 | 3.003 | 3.066 | 2.952 | met |
| closed-loop gain (V/V) | 4.85 to 5.15 | 5.005 | 5.110 | 4.920 | met |
| HD3 over five tone periods (dBc) | -45 at tt, -40 | -55.9 | -48.5 | -59.2 | met |
| idle limit-cycle frequency (MHz) | 1.5 to 3.0 | 2.08 | 1.65 | 2.55 | met |
| efficiency at full power (%) | at least 70 at tt | 87.8 | | | met |
| idle power (mW) | at most 15 at tt | 2.22 | | | met |
| non-overlap time, both edges (ns) | 2 to 6 | 3.75 to 4.10 | 3.99 to 4.43 | 3.22 to 3.78 | met |
| driver skew (ns, stretch) | under 0.5 | 0.017 | 0.009 | 0.018 | met |
| integrator phase margin (deg) | at least 45 | 82.9 | 78.9 | 75.9 | met |
| differential offset, mean and 3 sigma of 20 samples (mV) | within 50 | 45.6 | -50.3 | 44.8 | missed at ss_cold |
| start-up in both orders (flag) | 1 | 1 | 0 | 1 | missed at ss_cold |

At ss_cold the common-mode ring of the output filter after enable pulls single carrier periods of the
start-up run down to 1.49 MHz. The offset's sigma is 15 to 17 mV against a budget of 11.7 mV. Both
misses stand in signoff/pending.

The project's own rows, from the same run:

| row | limit | worst | where |
|---|---|---|---|
| op-amp unity loop-gain frequency (MHz) | at least 60 | 66.3 | ff_hot |
| comparator hysteresis (mV) | at most 1 | 0.002 | ss_cold |
| comparator swing margin at the replica inverters (mV) | at least 100 | 235 | ss_cold |
| input-stage saturation margin (mV) | at least 50 | 87.9 | ss, -40 C, 1.62 V, VDDH 5.5 V |
| GP below VDDH with VDD absent (V) | at most 0.3 | 6e-5 | ff_hot |
| GN with VDD absent (V) | at most 0.3 | 2e-5 | ff_hot |
| inductor current with VDD absent (mA) | at most 1 | 0.0016 | ff_hot |
| non-overlap at VDD 1.62 V, VDDH 5.5 V, ss, -40 C (ns) | 2 to 6 | 3.06 | |
| idle frequency at that supply pair (MHz) | 1.5 to 3.0 | 1.64 | |
| start-up at that supply pair (flag) | 1 | 1 | |
| non-overlap at ff, 5.5 V, -40 C (ns) | 2 to 6 | 2.44 | |
| non-overlap at ss, 4.5 V, 85 C (ns) | 2 to 6 | 6.72 | missed, falling edge |

The Verilog-A model, the sequencer with its flow, the core layout and the planted faults are not built
yet, so their rows are open in signoff/pending.

## Run time

The typical idle run (20 us of the whole driver) took 175 s of one core in the sign-off run, with eight
runs sharing the machine, which is about 8.3 CPU seconds per simulated microsecond after the 10 s of
model loading. Alone on the machine the same deck runs at about 4.5 s per microsecond. Each bench
was sized from that figure: idle 20 us, offset 12 us, tone 60 us (10 us of settling and five tone
periods) and start-up twice 20 us. Wall times per run in that sign-off run on 8 cores:

| bench | runs | least (s) | most (s) |
|---|---|---|---|
| tone | 3 | 508 | 660 |
| offset | 60 | 43 | 163 |
| idle | 4 | 77 | 198 |
| start-up | 4 | 90 | 111 |
| comparator | 3 | 17 | 86 |
| driver | 6 | 12 | 18 |
| stability | 3 | 1 | 1 |
| headroom | 1 | 2 | 2 |

The whole sign-off run took 18.4 minutes of wall time and 86 minutes of CPU time.

## Testbenches

The whole-driver benches include benches/harness.spice, which holds the supplies, the DAC (an EMF
behind 1 kohm per side), 10 uA into each IREF, RST and EN with 1 ns edges behind 1 kohm, gisod_top,
and the board's output filter (37.5 uH with 0.79 ohm, 7.5 nF to ground, per side) into 100 ohm.

| bench | circuit and stimulus | figures |
|---|---|---|
| idle | whole driver, inputs at the common mode, filter preset with .ic, 20 us | freq_mhz (each half), power_mw |
| tone | whole driver, 100 kHz at 0.6 V peak differential, 10 us settling and five periods | vload_pk_v, gain, hd3_dbc, efficiency_pct |
| offset | whole driver, inputs at the common mode, one mismatch sample, 12 us | vout_mv |
| startup | whole driver from 0 V, VDDH first and then VDD first, no .ic | running (each order), il_peak_ma, and with VDD absent gp_below_vddh_v, gn_high_v, il_off_peak_ma |
| driver | bias, comparator, driver and bridge, ramp through XREF, filter and 50 ohm | nonoverlap_ns (each edge), delay_ns, skew_ns |
| comparator | bias and comparator loaded by the driver, slow ramp both ways, DC sweeps | delay_ns, hysteresis_mv, swing_margin_mv |
| stability | op-amp in its filter-divider network, comparator on Y, Middlebrook injection at Y | pm_deg, gbw_mhz |
| headroom | integrator and comparator at the operating point, transient | sat_margin_mv |

The stability and headroom benches test the integrator without the switching path, so a bench servo
(a controlled source) holds SW at its DC level there. The other benches have no controlled source. The
post scripts in gisod_measure read the raw files that the decks write and print the figures.

## Set-up

The project needs ngspice, xschem, the sky130A PDK under `PDK_ROOT`, Python 3 with numpy and scipy,
and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has every failure on the list of open items in signoff/pending.

```
make            # netlists every xschem leaf cell into build/xschem
make test       # installs the Python packages and runs the measurement tests
```

`make run` simulates the tone bench at the typical corner and prints its figures, and
`signoff run signoff/gisod.toml` signs off every row at every corner (it takes minutes).

## Files

| folder | contents |
|---|---|
| xschem/ | leaf cells: gisod_xref, gisod_bias, gisod_opamp, gisod_comp, gisod_drv, gisod_bridge, gisod_fbdiv |
| spice/ | the levels above, gisod_half and gisod_top |
| benches/ | ngspice testbenches, the board models (DAC, output filter) and the whole-driver fixture |
| gisod_measure/ | raw-file reader and measurements that the benches' post scripts run |
| tests/ | tests of the measurements, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design review and design notes |
