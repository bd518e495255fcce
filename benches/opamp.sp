GISOD op-amp input offset: the op-amp closed as a follower by its own RST switches, one mismatch sample

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vcm vcm 0 0.9
iref vdd iref 10u
xbias iref nb nc vdd 0 gisod_bias
xxref vddh vcm xref 0 vdd iref gisod_xref

* DEVICE UNDER TEST
* RST high closes the transmission gate from OUT to INM, so INM follows INP at XREF and INM - INP
* is the offset referred to the input (the loop gain is over 60 dB). OUT sits about 25 mV above INM,
* set by the reset path's own current through its resistor.
xop xref inm out rst nb nc vdda 0 gisod_opamp
vrst rst 0 {vdd}

.control
set num_threads=1
op
let offset_mv = 1000*(v(inm) - v(xref))
let xref_v = v(xref)
print offset_mv xref_v
.endc
.end
