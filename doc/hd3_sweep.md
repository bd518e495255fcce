# HD3 sweep on the model

Made by `make hd3-sweep` (tools/hd3_sweep.py), which characterises the blocks at each corner with `signoff sim signoff/gisod.toml model --out build/signoff/hd3_sweep` and then runs two Verilog-A halves (model/gisod_half.va) with the bench LC filter and the 100 ohm line. The DAC drives 0.6 V peak differential at every tone, and HD3 is read at the load over five tone periods after 10 us of settling (the tone bench on the transistors settles for 5 us). Every figure here comes from the model or from the describing function, except the transistor idle frequency, which is the model bench's short idle run on the schematic with the extracted core.

A point above the specification's limit (-45 dBc at tt, -40 dBc at the other corners) is marked **over**.

The describing-function (DF) figures use the same parameters. The idle frequency is where the integrator, the op-amp's pole, the filter-divider's pole and the loop delay reach -180 degrees (Design of a Switching xDSL Line Driver in a Submicron High Voltage Technology, section 3.2.5). HD3 follows the first-order loop of section 3.3.1 (equation 3.46), with the series summed numerically because G(s) here holds a delay, and with the carrier held at the DF idle frequency. The LC filter's loss at the third harmonic is added, so both columns are at the load. Summing the series also corrects the sign of the x term of B5 in the thesis, so the 184 of its equation 3.58 reads 56.

## Model against the describing function

| corner | model idle (MHz) | transistor idle (MHz) | error (%) | DF idle (MHz) | model HD3 at 100 kHz (dBc) | DF HD3 at 100 kHz (dBc) |
|---|---|---|---|---|---|---|
| tt | 2.231 | 2.240 | 0.45 | 2.319 | -58.5 | -62.8 |
| ss_cold | 1.811 | 1.778 | 1.85 | 1.870 | -52.2 | -58.8 |
| ff_hot | 2.795 | 2.794 | 0.02 | 2.918 | -65.6 | -66.5 |

## Sweep

| tone (kHz) | tt model (dBc) | tt DF (dBc) | ss_cold model (dBc) | ss_cold DF (dBc) | ff_hot model (dBc) | ff_hot DF (dBc) |
|---|---|---|---|---|---|---|
| 35 | -73.9 | -69.0 | -67.0 | -65.1 | -78.7 | -72.8 |
| 50 | -68.0 | -66.1 | -62.0 | -62.1 | -74.0 | -69.9 |
| 70 | -63.2 | -63.9 | -56.8 | -59.9 | -69.0 | -67.6 |
| 100 | -58.5 | -62.8 | -52.2 | -58.8 | -65.6 | -66.5 |
| 125 | -56.2 | -63.1 | -48.8 | -59.1 | -63.6 | -66.8 |
| 150 | -54.1 | -63.8 | -47.1 | -59.8 | -60.8 | -67.5 |

## Parameters

| corner | tau_g (ns) | loop delay (ns) | op-amp GBW (MHz) | load at 100 kHz (V peak differential) | gain at 100 kHz |
|---|---|---|---|---|---|
| tt | 411.1 | 10.14 | 131.0 | 2.988 | 4.980 |
| ss_cold | 492.6 | 13.26 | 123.4 | 3.033 | 5.055 |
| ff_hot | 329.5 | 7.80 | 138.3 | 2.949 | 4.914 |

Points over the limit: none.
