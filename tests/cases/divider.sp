raw reader case: sine source into a resistor divider, RC low-pass for the AC plot
vsrc a 0 sin(0 1 1meg)
r1 a b 1k
r2 b 0 1k
vbias c 0 1.5
vac e 0 dc 0 ac 1
rlp e d 1k
clp d 0 159.154943p

.control
set appendwrite
tran 10n 2u
let isrc = i(vsrc)
write divider.raw v(a) b isrc c
tran 20n 1u
write divider.raw a b
unset appendwrite
set filetype=ascii
write divider_ascii.raw a b
set filetype=binary
ac lin 5 0.5meg 2.5meg
write divider_ac.raw d
.endc
.end
