# HD3 sweep on the model

Made by `make hd3-sweep` (tools/hd3_sweep.py), which characterises the blocks at each corner with `signoff sim signoff/gisod.toml model --out build/signoff/hd3_sweep` and then runs two Verilog-A halves (model/gisod_half.va) with the bench LC filter and the 100 ohm line. The DAC drives 0.6 V peak differential at every tone, and HD3 is read at the load over five tone periods after 10 us, as on the tone bench. Every figure here comes from the model or from the describing function, except the transistor idle frequency, which is the model bench's short idle run on the schematic with the extracted core.

A point above the specification's limit (-45 dBc at tt, -40 dBc at the other corners) is marked **over**.

The describing-function (DF) figures use the same parameters. The idle frequency is where the integrator, the op-amp's pole, the filter-divider's pole and the loop delay reach -180 degrees (Design of a Switching xDSL Line Driver in a Submicron High Voltage Technology, section 3.2.5). HD3 follows the first-order loop of section 3.3.1 (equation 3.46), with the series summed numerically because G(s) here holds a delay, and with the carrier held at the DF idle frequency. The LC filter's loss at the third harmonic is added, so both columns are at the load. Summing the series also corrects the sign of the x term of B5 in the thesis, so the 184 of its equation 3.58 reads 56.

## Model against the describing function

| corner | model idle (MHz) | transistor idle (MHz) | error (%) | DF idle (MHz) | model HD3 at 100 kHz (dBc) | DF HD3 at 100 kHz (dBc) |
|---|---|---|---|---|---|---|
| tt | 2.141 | 2.161 | 0.94 | 2.227 | -57.3 | -61.6 |
| ss_cold | 1.750 | 1.733 | 1.00 | 1.812 | -51.2 | -57.7 |
| ff_hot | 2.660 | 2.667 | 0.59 | 2.774 | -64.0 | -65.1 |

## Sweep

| tone (kHz) | tt model (dBc) | tt DF (dBc) | ss_cold model (dBc) | ss_cold DF (dBc) | ff_hot model (dBc) | ff_hot DF (dBc) |
|---|---|---|---|---|---|---|
| 35 | -72.1 | -67.9 | -66.9 | -64.0 | -77.9 | -71.4 |
| 50 | -67.2 | -64.9 | -61.2 | -61.1 | -72.8 | -68.5 |
| 70 | -62.2 | -62.7 | -56.1 | -58.8 | -67.7 | -66.2 |
| 100 | -57.3 | -61.6 | -51.2 | -57.7 | -64.0 | -65.1 |
| 125 | -55.3 | -61.9 | -49.2 | -58.0 | -62.9 | -65.4 |
| 150 | -54.6 | -62.6 | -46.6 | -58.8 | -60.4 | -66.2 |

## Parameters

| corner | tau_g (ns) | loop delay (ns) | op-amp GBW (MHz) | load at 100 kHz (V peak differential) | gain at 100 kHz |
|---|---|---|---|---|---|
| tt | 387.4 | 10.65 | 66.9 | 2.978 | 4.964 |
| ss_cold | 465.1 | 13.92 | 64.1 | 3.020 | 5.033 |
| ff_hot | 310.1 | 8.20 | 69.3 | 2.943 | 4.904 |

Points over the limit: none.
