# HD3 sweep on the model

Made by `make hd3-sweep` (tools/hd3_sweep.py), which characterises the blocks at each corner with `signoff sim signoff/gisod.toml model --out build/signoff/hd3_sweep` and then runs two Verilog-A halves (model/gisod_half.va) with the bench LC filter and the 100 ohm line. The DAC drives 0.6 V peak differential at every tone, and HD3 is read at the load over five tone periods after 10 us of settling (the tone bench on the transistors settles for 5 us). Every figure here comes from the model or from the describing function, except the transistor idle frequency, which is the model bench's short idle run on the schematic with the extracted core.

A point above the specification's limit (-45 dBc at tt, -40 dBc at the other corners) is marked **over**.

The describing-function (DF) figures use the same parameters. The idle frequency is where the integrator, the op-amp's pole, the filter-divider's pole and the loop delay reach -180 degrees (Design of a Switching xDSL Line Driver in a Submicron High Voltage Technology, section 3.2.5). HD3 follows the first-order loop of section 3.3.1 (equation 3.46), with the series summed numerically because G(s) here holds a delay, and with the carrier held at the DF idle frequency. The LC filter's loss at the third harmonic is added, so both columns are at the load. Summing the series also corrects the sign of the x term of B5 in the thesis, so the 184 of its equation 3.58 reads 56.

## Model against the describing function

| corner | model idle (MHz) | transistor idle (MHz) | error (%) | DF idle (MHz) | model HD3 at 100 kHz (dBc) | DF HD3 at 100 kHz (dBc) |
|---|---|---|---|---|---|---|
| tt | 2.111 | 2.115 | 0.30 | 2.192 | -57.2 | -62.9 |
| ss_cold | 1.714 | 1.678 | 2.17 | 1.767 | -51.0 | -58.8 |
| ff_hot | 2.642 | 2.640 | 0.08 | 2.758 | -65.3 | -66.6 |

## Sweep

| tone (kHz) | tt model (dBc) | tt DF (dBc) | ss_cold model (dBc) | ss_cold DF (dBc) | ff_hot model (dBc) | ff_hot DF (dBc) |
|---|---|---|---|---|---|---|
| 35 | -74.1 | -69.2 | -67.4 | -65.1 | -77.8 | -72.9 |
| 50 | -67.5 | -66.2 | -61.3 | -62.2 | -73.4 | -70.0 |
| 70 | -62.4 | -64.0 | -56.0 | -59.9 | -67.9 | -67.7 |
| 100 | -57.2 | -62.9 | -51.0 | -58.8 | -65.3 | -66.6 |
| 125 | -55.8 | -63.2 | -48.1 | -59.2 | -61.8 | -66.9 |
| 150 | -54.2 | -63.9 | -45.5 | -59.9 | -59.9 | -67.7 |

## Parameters

| corner | tau_g (ns) | loop delay (ns) | op-amp GBW (MHz) | load at 100 kHz (V peak differential) | gain at 100 kHz |
|---|---|---|---|---|---|
| tt | 457.3 | 10.22 | 131.0 | 2.982 | 4.970 |
| ss_cold | 546.4 | 13.42 | 123.4 | 3.035 | 5.059 |
| ff_hot | 367.5 | 7.84 | 138.3 | 2.935 | 4.892 |

Points over the limit: none.
