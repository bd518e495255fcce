# Design failures

Each entry is a failure met while the first cut was brought up at the typical corner, with its cause
and the fix that is now in the design. The figures come from schematic runs at tt.

## Op-amp phase margin of 36 degrees
The first Miller op-amp had a 1.7 kohm nulling resistor, below 1/gm of the second stage (2.9 kohm), so
the compensation zero stayed in the right half-plane. The resistor was raised to 5.8 kohm, and the
stability bench now reads 83 degrees at 80 MHz.

## Bias with a zero-current state
The first bias draft put the NC cascode inside a feedback branch, which can rest with NC at 0 V. The
cell now builds NC in a feed-forward branch from a copy of the bench current, so every branch is driven
from IREF and no loop can hold it off.

## Cascoded sinks with 60 mV of margin
The NC self-cascode sat low enough that the consumer sinks kept only 60 mV of saturation margin. Its
top device was narrowed from 1.3 um to 1.0 um, which raised NC by about 30 mV and the margin to about
90 mV.

## Comparator trip away from the preamp common mode
Plain inverters after the preamp tripped about 100 mV from its output common mode, and the preamp gain
is only 6 to 12, so the comparator took 13 ns. Replica inverters, each a copy of the preamp load with
its own share of the tail current, now put the trip on the common mode.

## Latch fighting the replica inverters
A latch across the replica inverter outputs fought them and added load, which pushed the delay to 10 to
15 ns. It was moved to OUT and OUTB as a keeper.

## Comparator delay that followed the process
With the preamp gain-limited on a 1.4 mV/ns ramp, its delay moved with the process instead of the bench
current. A current-starved delay stage, charged from mirrors of the bench current into a MIM capacitor,
now carries the part of the loop delay that must hold over the corners.

## Unequal delay-stage edges
With equal charge and discharge currents the two edges of the delay stage differed by about 2 ns,
because the replica inverter rises more slowly than it falls. The stage now discharges at 20 uA and
charges at 7.5 uA, and the driver bench reads a skew of 0.02 ns.

## Thick-oxide device with no model bin
An nfet_g5v0d10v5 of 0.42 um by 24 um stopped ngspice with "could not find a valid modelname", because
the kit has no bin for it. The dead-time devices keep L at 20 um or less, and a small MIM capacitor on
the GP sense node supplies the rest of the delay.

## Whole-driver runs that stalled on their time step
With gear integration and reltol = 1e-4 the tone bench stopped at 2.4 us with "Timestep too small" on
the VDDH source's branch. With gear at the default tolerance the same deck crawled to a halt at
37.7 us, near a negative peak of the tone, and the start-up bench halted 2.25 us after enable. Gear
with gmin = 1e-10, with rshunt = 1e9 or with looser abstol and vntol moved the halt to 57.6 us but did
not remove it. A supply with 50 mohm and 1 uF of decoupling in place of the ideal source stalled too.

Each halt came while one half's level shifter and gate-sense inverters were switching. At that moment
the GP sense node is kicked about 0.7 V below ground through the gate capacitance of the stage that it
drives, so a junction diode conducts on a node that only a long-channel device holds. We have not
proved that this is the cause. Trapezoidal integration runs the 60 us tone and both start-up orders
at tt without a halt, so the configuration now uses method = trap.


## Dead time that followed temperature and process
The first cut took its dead time from weak long-channel sense inverters (M15 at 0.42 by 16 um, M18 at
0.42 by 20 um with a small MIM capacitor on SGP). Their current follows mobility and threshold, so the
driver bench read 2.44 ns at ff, VDDH 5.5 V, -40 C and 6.72 ns on the falling edge at ss, VDDH 4.5 V,
85 C, a spread wider than the 2 to 6 ns window. With plain sense inverters in their place the driver
bench still read 0.45 to 1.44 ns over the five driver points, which is the part that the gate buffers
and the sense thresholds contribute.

The delay is now a ramp on a MIM capacitor. Each off-going gate holds its own ramp node at rest
through a switch of its own device type, so the ramp starts only once that gate is below the
bridge switch's threshold. A 20 uA mirror of the bench current then charges DN (3 by 3 um) up or
discharges DP (2.8 by 2.8 um) down until an inverter trips near VDDH/2. The driver bench now reads
2.84 to 4.32 ns at the five points. The top of that range is ss_cold at VDDH 5.5 V, because the trip
level follows VDDH.

## Unequal dead time on the two edges
With both ramp capacitors at 3 by 3 um the falling edge ran 0.23 ns longer than the rising one at tt
and 0.31 ns longer at ss_cold (driver bench, 3.73 and 4.04 ns). DP carries more wiring and the
pfet_g5v0d10v5 switch's drain, so C2 was cut to 2.8 by 2.8 um. The two edges now lie within 0.18 ns
of each other at every driver point.

## Idle frequency too low for start-up at ss_cold
The first cut idled at 2.08 MHz at tt and 1.65 MHz at ss_cold, and start-up at ss_cold fell to
1.49 MHz while the common-mode ring made one switch edge hard. The comparator bench split its delay at
tt into 1.7 ns to the preamp crossing, 2.4 ns in the replica inverter, 3.1 ns in the delay stage and
0.9 ns in the output inverter (4.2 ns and 2.2 ns for the last two at ss_cold). The delay-stage
capacitors were cut from 6.3 to 4 um square, which shortens the two slowest parts most at ss_cold.
The idle bench now reads 2.30 MHz at tt, 1.83 MHz at ss_cold and 2.80 MHz at ff_hot, and single
start-up periods at ss_cold stay at 1.66 MHz or more.

Widening the delay stage's discharge devices (M22 and M26 from 0.5 to 2 um) to cut the ss_cold part
further was tried on the comparator bench and dropped. It loaded LA and LB, and the falling delay at
ff_hot grew from 5.2 to 6.2 ns.
