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


## Op-amp offset of 1.7 mV sigma
The first cut's op-amp, closed as a follower by its RST switches (opamp bench, tt, schematic, 20
samples), read a mean and 3 sigma of 5.49 mV against the 4.5 mV of the opamp_offset row, with sigma
1.71 mV. Runs with one side made very large showed the pair (16 um2) giving 1.30 mV and its lvt loads
(9 um2 at 0.31 of the pair's gm) 1.10 mV. The pair is now 48 um2 and the loads are 24 um2, degenerated
by 8.1 kohm so their effective gm is 0.18 of the pair's. The row reads 2.9 to 3.1 mV at the three
corners, with sigma 0.91 to 0.94 mV (0.80 to 0.84 mV over 100 samples).

## Plain long loads had no headroom
A gm ratio under a fifth from plain loads needs about 0.5 V of overdrive, which takes the pair's drain
margin at ss_cold (VDD 1.62 V, XREF raised by VDDH 5.5 V) from 134 mV to near zero. Wide loads near
weak inversion with source resistors reach the same ratio for less drop, because the resistor carries
the effective overdrive and the device keeps only its own small Vsg above threshold.

## Systematic offset that moved with the corner
With degenerated loads and the second stage left plain, the follower read -0.35, +0.27 and -0.89 mV at
tt, ss_cold and ff_hot before any mismatch, because the resistor drop and the second stage's Vsg do not
follow each other over the resistor corner and temperature. The second stage is now six copies of a load
(W 144, L 1) over six of the same resistors in parallel, and the systematic part stays within 0.16 mV.

## Larger pair and loads took the phase margin
The 48 um2 pair alone took the stability bench's phase margin from 83 to 64 degrees at tt. Its gate
capacitance at X reaches the op-amp's output through Cint, which lowers the output pole, and the
degenerated mirror's pole fell from about 100 MHz to about 50 MHz. The tail now carries 40 uA, the
second stage 120 uA, Cc is 0.98 pF (22 by 22 um) and the nulling resistor 6.7 kohm (28 um). With the
final divider the bench reads 64, 61 and 70 degrees and 84, 95 and 68 MHz at tt, ss_cold and ff_hot.

## Subcircuit copies made with m
Four degeneration resistors written as one instance with m = 4 kept the value of one resistor in
ngspice, so the second stage drew its current through four times the intended resistance and the
follower sat 320 mV off. Parallel and series units are separate instances.

## Bench servo that left Y off XREF
The stability and headroom benches hold SW with a proportional servo of gain 2, which leaves Y
(SW - VDDH/2) / 2 off XREF, 5 to 13 mV depending on the divider's ratio and XREF. The comparator's
pair is steered by that much, so after the divider change the headroom bench read 41 mV of margin on
the comparator's M2 at ss_cold (a sweep of Y showed that margin going below zero 20 mV from balance),
and the stability bench's unity-gain frequency moved from 84 to 72 MHz. Both benches now take the
servo's error out with a source set from a first operating point, so Y rests on XREF, where the
comparator trips in the running loop, to within microvolts. With the comparator balanced its input
loads Y more, and the first cut's op-amp reads 67, 90 and 61 MHz with 74, 82 and 63 degrees there.

An integrating servo with a DC gain of 1e6 was tried first. Its operating point at ff_hot settled
with SW at -1564 V, so it was replaced by the two-step correction.

## Divider ratio at 0.21 percent
The divider bench (DC, 200 samples) read a sigma of 0.208% for Rf/Rin with 46 and 9 units of
res_high_po_1p41 (1.41 by 12.72 um), against the 0.2% budget. Rin, with a fifth of the squares, carries
most of it. Rin is now 13 units of res_high_po_2p85 (2.85 by 18.36 um, 2.24 kohm), Rf keeps its 46 narrow
units, and the ratio reads 0.126% at every corner. Rf, the 400 ns pole and Cint keep their values.

Because the two legs are units of different widths, the typical ratio moves with the resistor corner,
0.35% down at ss_cold and 0.40% up at ff_hot. That shift is common to both halves, and it pulls the
gain at both extremes towards the middle.

## Wide feedback units slowed the limit cycle
With Rf built from 66 units of res_high_po_2p85 as well, the idle bench read 1.80, 1.43 and 2.24 MHz at
tt, ss_cold and ff_hot, against 2.08, 1.65 and 2.55 MHz for the first cut, so ss_cold fell below the
1.5 MHz limit. Runs at tt with one cell swapped back showed the divider taking the frequency to
1.83 MHz and the new op-amp to 2.03 MHz. The wide units carry about four times the capacitance to the
substrate for the same resistance, and in the string from P to X that adds several nanoseconds to the
loop delay at the carrier. Rf went back to the narrow units.
