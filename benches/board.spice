* Bench models of the board around GISOD, outside the IP

* OUTPUT FILTER, ONE SIDE
* 37.5 uH with 0.79 ohm (Q = 30 at 100 kHz), 7.5 nF to ground
.subckt gisod_lc SW LOAD VSS
l1 SW mid 37.5u
rl mid sense 0.79
vsense sense LOAD 0
c1 LOAD VSS 7.5n
.ends gisod_lc

* DAC, ONE SIDE
* An EMF behind 1 kohm
.subckt gisod_dac EMF OUT
rdac EMF OUT 1k
.ends gisod_dac
