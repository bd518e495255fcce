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

RESULTS_TABLE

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
