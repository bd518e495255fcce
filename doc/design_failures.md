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

## Comparator layout

The following entries were met while the comparator was drawn and extracted. DRC and LVS come from
`signoff extract signoff/core.toml gisod_comp` and `signoff run signoff/core.toml --only drc,lvs,pex`,
and the delays from `signoff sim signoff/core.toml comparator` on the extracted cell.

### Gate contacts off their stubs
The kit's MOS generator centres the outline of a device, not its diffusion. With the gate contacted on
one side only, every device sat 0.14 to 0.18 um off the place we had computed, and 628 metal1 spacing
and minimum-area errors appeared where the gate stubs stopped short of their pads. The script now finds
the diffusion and poly contacts in each generated cell and places the cell by them.

### Generated cells drawn twice
A rerun loaded the device cells left by the previous run and drew into them again, which stacked two
copies of some devices and gave poly and contact spacing errors. The script now deletes its old cells
before it draws.

### Top-cell paint over subcell metal
Straps of metal3 and metal4 that partly overlapped the MIM cell were refused by Magic ("this layer can't
abut or partially overlap between subcells"). Each generated cell is now flattened into the top cell
as it is placed.

### MIM spacing, track notches and latch-up
The via3 that takes the top plate up sat 0.65 um above the capacitor, against 1.34 um for unrelated
metal3 (capm.11), so the capacitors moved down. Metal2 tracks 0.2 um wide left notches under the
0.28 um via2 pads (met2.2), so the tracks are now 0.28 um wide. The second NMOS row was more than 15 um
from the substrate tap at the VSS rail (LU.2), so a second tap runs between the two lower channels and
takes VSS from that row's own stubs.

### Pair dummies counted as devices
Dummies that shared a PA end of the input pair had their drain and source both on PA and their gate on
VSS. LVS counted them as an extra nfet on PA (22 in the layout against 21), because only a device with
every terminal on one net is dropped. The pair's dummies now stand on their own diffusion at 0.3 um,
with every terminal on VSS.

### Extracted delay far above the schematic
The first extraction read 12.3 and 15.3 ns at tt (rising and falling), against 8.05 and 9.43 ns on
the schematic, with 236 fF of wiring in all and 18 fF on PA, 15 fF on DA and 10 fF on LA. Shared
tracks for each branch-A net and its branch-B mirror and the sensitive tracks moved next to their rows
cut the cell height by 5 um and PA to 12 fF, which gave 11.6 and 14.6 ns. That still breaks the
comparator's window of 6.4 to 12.7 ns, so the row stands open. The delay stage charges DA at 7.5 uA,
so its 17 fF of wiring adds about 2 ns to the falling edge alone.

## Bias layout and comparator wiring

The bias cell and the second comparator floorplan share their placement and wiring procedures. The
figures below are per-net wiring from `signoff extract signoff/core.toml gisod_comp` and delays from
`signoff sim signoff/core.toml comparator --corner tt,ss_cold,ff_hot -j 2` on the extracted comparator
and bias, with the driver on its schematic. The final delays are those of `signoff run
signoff/core.toml -j 2`.

### Port labels moved onto vias
The first bias cell put its IREF, NB and NC labels on the metal2 track where a metal3 column lands.
Magic moved them to via2 ("Moving label from metal2 to via2"). The labels now sit on the bare track
between a column and the nearest stub.

### OUT and OUTB coupled along four channels
Each output ran a track in all four channels of the upper rows, and in each channel the OUT and OUTB
tracks were neighbours across the whole cell, because branch B's keeper takes its gate from OUT and
branch A's from OUTB. They coupled by 8.8 fF, which counts twice because the two switch in opposite
directions. OUT now crosses only in C2l and OUTB only in C2u, three tracks apart, with a short jumper
column at each far end. OUT fell from 22.6 fF to 13.1 fF and the coupling to 1.6 fF.
Tracks whose spans do not meet now share a slot, which took 8 um off the cell height. OUT ends at
11.9 fF and the coupling at 0.5 fF.

### Delay-stage capacitors far from their columns
C1 and C2 sat under the VSS rail, so the DA and DB columns ran down the whole cell to them. The
capacitors now sit over the outer ends of the first NMOS row, below the delay stage. Metal4 takes the
top plate to the foot of the column at the lower tap, and the bottom plate merges with the VSS column
at the cell edge (capm.11 allows no unrelated metal3 within 1.34 um). The delay-stage devices, the
output inverter and the keeper of each branch now stand side by side with their columns between them.
DA fell from 16.6 fF to 13.1 fF, and to 11.6 fF once the channels were packed. The area fell from
2036 um^2 to 1319 um^2.

### Bias column beside the preamp
In the first pass of the new floorplan the PBIAS column stood 1.2 um from the PA column, and the
PA to PBIAS coupling rose from 0.3 fF to 2.6 fF. PBIAS now has one column on each side, mirrored,
3.6 um from PA and PB, and wherever the PA and PB tracks overlap they are parted by TAIL or NB.
PA and PB still read 12.2 and 12.0 fF, because the PA column joined the NMOS loads in the bottom
row, the pair in the middle row and the PMOS loads in the top row. The pair now sits in the bottom
row beside its tail devices, with its gates contacted south, and the NMOS loads sit in the middle row.
The pair drains face the loads across the tap, PA and PB need no track below the bottom row, and TAIL
needs no column. PA and PB end at 11.8 and 11.3 fF, against 12.1 fF in the old floorplan.

### MIM top plate counted as wiring
Of the 11.6 fF on DA, 4.6 fF belongs to the kit's MIM cell itself: extracted alone, the generated
6.3 um by 6.3 um capacitor carries 4.0 fF from its top-plate metal4 to the bottom plate and 0.6 fF to
the substrate, beside the device. No routing change removes it, so the delay stage must be sized for it.

### Planted layout fault off its context
The reordered PMOS row moved the lines that the planted fault patches, and `patch --dry-run` refused
its hunk. The patch was made again against the new script, and the faults check catches it by LVS.

### Comparator delay still outside its window
With the new wiring the extracted comparator reads 10.91 and 13.97 ns at tt, 15.73 and 16.55 ns at
ss_cold and 8.69 and 13.05 ns at ff_hot (rising and falling), against 11.55 and 14.57 ns, 16.55 and
17.79 ns, and 9.19 and 13.58 ns before. The window is 6.4 to 12.7 ns, and the schematic already
reads 12.07 ns at ss_cold, so the wiring that is left (DA 11.6 fF, PA 11.8 fF, LA 6.5 fF) cannot fit
inside it. The falling edge gained 0.6 ns for 5 fF less on DA, as the 7.5 uA charge predicts.
About 3 ns of the gap to the schematic is common to both edges, which points at the preamp node PA
and at LA rather than at the delay stage. The delay stage must be recentred on the extracted cell.
The row also stays open because signoff refuses it while gisod_drv has no layout, even with
gisod_bias drawn.

## Driver layout

The driver is drawn as two strips mirrored about the VDDH rail: the low-side path in the lower strip
and the high-side path in the upper one, with branch A of the level shifter under branch B. The
dead-time devices sit against the gate channel between their rows, on short local channels with their
own taps, and C1 and C2 lie under them. DRC and LVS come from `signoff run signoff/core.toml --only
drc,lvs,pex`, wiring from its extracted netlist, and the non-overlap from `signoff sim
signoff/core.toml driver_core --corner tt -j 2` (extracted unless marked schematic).

### MIM plates swapped
The kit's MIM cell has its top plate on the left and, on the right, a via strip that takes the bottom
plate up to metal4. The first cut dropped the DN and DP straps onto that strip, so LVS found DN and DP
on the bottom plates and both top plates floating. The script now finds the top plate by the
capacitor layer of the generated cell and drops the strap onto it.

### Local tap short of a stub
The local n-tap of the DP ramp ended 0.1 um short of the VDDH stub of M17, which gave one metal1
spacing error (met1.2 at 40.45, 47.6 um). Each local tap now spans the dead-time devices of its own
row and stays clear of M49 and M50.

### Ramp wiring and unequal edges
The first cut carried 7.6 fF on DN and 7.0 fF on DP, and read a non-overlap of 4.92 ns on the rising
SW edge and 4.17 ns on the falling one at tt, against 3.31 and 3.20 ns on the schematic. Each gate
channel held one track for every net with stubs from both rows, so the DN and DP columns crossed
six tracks more than they needed to. Those nets now share tracks wherever their spans allow, which
took the cell from 5637 to 5107 um^2, DN to 6.98 fF and DP to 6.40 fF, and the edges to 4.81 and
4.12 ns.

Folding M52 and M15 into one interdigitated strip shortened the DN column by 2 um, but it put the PD
mirror gate beside DN (1.6 fF against 0.8 fF) and the rising edge grew to 5.26 ns, so it was dropped.
The ramp current follows PD, so DN must keep clear of it.

The two edges still differ by 0.69 ns at tt, against 0.3 ns. The ramps themselves are alike (DN and
DP differ by 0.6 fF), and we have not yet found which part of the rising path adds the rest. The
high-side buffer carries more wiring than the low-side one (HT3 40 fF against 24 fF on LT3, with
9.5 fF from HT3 to GP), and SGN and SGP run side by side between the strips (3.1 fF). The match is
left open.

### Comparator delay on the drawn driver
With the driver drawn, signoff runs the comparator row on the extracted comparator, bias and driver.
`signoff run signoff/core.toml -j 2` reads 8.54 and 9.36 ns at tt, 12.04 and 12.47 ns at ss_cold
and 6.65 and 8.59 ns at ff_hot (rising and falling), inside 6.4 to 12.7 ns, so the row is no longer
pending. The margin at ss_cold is 0.23 ns.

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

## Dead-time ramps sized on the schematic
The driver's ramp capacitors were sized on the schematic (18 and 16 fF of MIM). The drawn DN and DP
carry 7.0 and 6.4 fF of wiring, so the driver bench on the extracted driver read 3.89 to 5.99 ns, with
the rising edge 0.42 to 0.72 ns longer than the falling one and 5.99 ns at ss_cold with VDDH 5.5 V
(`signoff sim signoff/gisod.toml driver --corner tt,ss_cold,ff_hot`, build/signoff/drv0). C1 is now
2.3 by 2.3 um and C2 2.5 by 2.5 um, and the same run reads 3.51 to 4.75 ns at all twelve points with
the edges within 0.13 ns (build/signoff/drv1).

## Idle frequency lost to the drawn comparator
With the comparator, driver and bias extracted, the idle bench read 1.77, 1.40 and 2.22 MHz at tt,
ss_cold and ff_hot (build/signoff/idle0, on the intermediate divider with wide Rf units, which alone
cost about 10%). The comparator bench read 8.5 to 9.4 ns at tt, 12.0 to 12.5 ns at ss_cold and 6.7 to
8.6 ns at ff_hot on the extracted cell, against about 6 ns at tt on the schematic. Its preamp nodes
carry 11.5 fF of wiring each, and the delay-stage nodes 11.6 fF charged at 7.5 uA.

The delay-stage capacitors are now at the kit's 2 um minimum, the preamp runs at twice its width and
current (80 uA tail, loads and replicas scaled with it, so its levels stay where they were), and the
delay stage charges at 20 uA and discharges at 60 uA. The comparator bench reads 5.6 to 6.2 ns at tt,
6.9 to 8.3 ns at ss_cold and 4.6 to 4.7 ns at ff_hot (build/signoff/compC), with the hysteresis at
0.004 mV or less and at least 249 mV of swing margin. On the final divider the idle bench reads 1.73 MHz
at ss_cold and 1.74 MHz there at VDDH 5.5 V (build/signoff/idleD1).

Note that with the delay stage at its minimum the comparator's delay is almost all transistor delay,
so it spreads more over the corners than the loop-delay band of 0.80x to 1.35x allows. The rising edge
reads 8.33 ns at ss_cold, above 1.35 times the typical falling edge (7.52 ns), and 4.58 ns at ff_hot,
below 0.80 times the typical rising edge (4.95 ns), so comp_delay fails on both sides.

The larger pair loads Y more. The stability bench now reads 61.6, 60.3 and 54.6 degrees at tt,
ss_cold and ff_hot (86, 95 and 86 MHz), against 64, 61 and 70 degrees with the first drawn comparator,
so ff_hot keeps 9.6 degrees over the 45 degree row (build/signoff/hsD).

## Headroom bench on the extracted comparator
Once the comparator has its layout key, the headroom bench stops with "RHS ... invalid" at every
comparator device, because it reads operating points by schematic instance names (xcomp.xm1) that
the extracted netlist does not carry (build/signoff/hsD). On the schematic the resized comparator
reads 77 mV of margin at ss, -40 C, 1.62 V and VDDH 5.5 V (`--schematic`, build/signoff/hsS). The
bench needs a probe that survives extraction, such as device names kept through LVS or node voltages
read against a Vdsat from the schematic at the same point.

## Headroom bench blind to the drawn comparator
The headroom bench read each input-stage device's Vds and Vdsat through its schematic name
(xcomp.xm1 and so on). Once the comparator was drawn, every bench simulated its extracted netlist,
whose devices are numbered by the extraction and split into fingers, so the probes failed with
"RHS invalid" at ss_cold with VDDH 5.5 V. The deck now prints ngspice's device listing (`show m : vds
vdsat`) at the end of its transient, and the post script picks the devices of the op-amp and the
comparator whose drain or source lies on the first stage's nets (pair, loads and tail), leaving out
shorted dummies. The comparator's 28 extracted input-stage devices read 91.1 mV at least, and the
op-amp's M1 is the worst device at 77.5 mV (headroom bench, ss_cold with VDDH 5.5 V, extracted
comparator).

## Extracted runs twice as slow
With the comparator, driver and bias extracted, one offset run at ss_cold took 260 s of CPU for
12 us against about 100 to 160 s for the first cut. The extraction writes every finger and dummy as
its own device (the driver's 62 schematic devices become 101), and the op-amp and divider grew too,
so each 1 ns step costs about twice as much. The time step stays at 1 ns. The offset run was cut to
9 us instead: its post script still averages 6 us, after 3 us of settling from the preset filter.
On the two ss_cold samples of that run, the 3 to 9 us window read -7.93 and 3.49 mV against -7.88
and 2.83 mV from the 6 to 12 us window, within the 1.4 mV by which two windows of the same run
already differ.

## CI over its run-time budget
The clean-clone CI run of commit b4f7226 took 386 CPU-minutes against 240, and the offset row alone
took 240 of them. Two causes sat in every whole-driver run. The extraction wrote each finger and
dummy as its own instance, and ngspice used its default sparse solver. On one tt offset sample over
3 us, the per-finger netlist took 62 s of CPU, the same layout with its fingers merged took 37 s,
and the merged netlist with KLU took 29 s.

`make extract` now runs Magic's flat capacitance extraction on each drawn cell and merges parallel
fingers into one instance with m and mult set to their count (tools/merge_fingers.py). The kit scales
mismatch with 1/sqrt(l w mult), so a merged pair keeps the scatter of its fingers. Junction areas are
averaged after drain and source are lined up, and only dummies with all four terminals on one net
are dropped. The merged netlists hold the same capacitance as signoff's own extraction (562, 235 and
46 fF for the driver, comparator and bias). gisod.toml points each drawn cell's `extracted` key at
them and sets `klu`. signoff/core.toml still simulates signoff's own per-finger extraction.

The two netlists agree once the time step is small. Without mismatch, the tt offset deck read
2.2137 MHz per-finger and 2.2010 MHz merged at a 1 ns step, and 2.2150 MHz for both at 0.25 ns
(limit-cycle crossings of OUTP between 1 and 3 us, runs by hand outside CI). The 0.6% at 1 ns is the
step's own error, which the issue's step sweep already showed. An extracted ss_cold offset run with 4
samples then took 72 s of CPU a sample, against 214 to 300 s in the run that missed the budget.

The comparator and headroom benches probe the comparator's inner nets (PA, PB, LA, LB, TAIL, CASC),
which Magic names by position unless they carry a label. The comparator's script now labels those
nets, and DA and DB, on one of their metal 2 tracks, with no port.

## Phase margin at fast transistors with high-sheet resistors
At the crossings run by hand before signoff/crossed.toml existed, the stability bench read 43.1
degrees at ff, 85 C, 1.98 V with res and cap high, and 39.0 degrees with res high and cap low, against the 45 degree row.
At ff_hot (res and cap low) it reads 54.6. The resistor corner moves it. Scaling only the nulling
resistor Rz by 1.25 at ff_hot gives 39.9 degrees and 105 MHz, while the same scaling of the load and
second-stage degeneration raises the margin to 56 to 58 degrees. Rz sets a zero below the crossover,
and above it the gain rises with Rz while the two poles beyond it stay put, so the crossover moves
out onto them. Three attempts, each on the stability decks of the six corners (runs by hand):

1. Rz from 6 to 28 um and Cc from 10 to 26 um square. Nothing holds both 45 degrees at ff with res
   high and cap low and 60 MHz at ff, 85 C, 1.62 V with res and cap low (ff_hot_low). The nearest are
   Rz 20 um with Cc 19 um (45 degrees, 57 MHz) and Rz 24 um with Cc 19 um (40 degrees, 61 MHz).
2. First-stage tail 1.5 and 2 times wider with Rz 22 and 20 um: ff_hot_low reaches 70 to 76 MHz, but
   the worst case stays at 38 to 39 degrees.
3. Second stage 1.5 times wider with three more degeneration units: the crossover rises with it, and
   the worst case falls to 32 to 40 degrees for Rz of 20 to 24 um.

We then replaced the compensation itself with a nulling resistor that tracks the second stage (next
note). With the estimated wire loads in place, the stability bench reads 70.8 to 89.2 degrees and
77.7 to 122.7 MHz at the three locked corners and the five crossings of signoff/crossed.toml. The
case above, ff with high resistors and low capacitors, reads 70.8 degrees at 97.0 MHz (signoff sim on
the schematic of commit a8eda25).

## Compensation that tracks the second stage
A Bode plot of the old loop at tt and at ff with high resistors and low capacitors showed why the
resistor corner reached the margin. Above the Rz zero (24 MHz) the loop gain fell by only 10 dB a
decade, and between 50 and 100 MHz its phase at the fast point went from -97 to -152 degrees. Above
the zero the op-amp's gain is set by gm2 Rz - 1 over the capacitance of A and OUT, with a pole pair
near the crossover at the root of gm2 / (C_A C_L Rz). Rz is poly, and gm2 was M7's 1.28 mS
degenerated to about 0.4 mS by six poly units (tt). The second stage was too weak to split the poles
as a Miller stage should, and the poly Rz set both the crossover and the poles.

The op-amp now has these changes:
- Rz is M16, a pfet_01v8_lvt of W 14 L 0.5 in triode with no DC current. M17 (W 2 L 1 at 2.5 uA from
  NB through M18) holds its gate one Vsg below OUT at about M7's current density, so its overdrive
  follows M7's. Rz reads 3.0 to 4.1 kohm and Rz gm7 3.5 to 4.3 at the eight points, and no poly sheet
  sets the zero or the crossover.
- M16 sits on the OUT side of Cc, at 1.1 to 1.2 V. On the A side a pfet would need its gate below 0 V
  (A is 0.6 V at -40 C and 1.62 V), and an nfet its gate above VDD at ff and 85 C, where A is 1.39 V.
- M7 is W 54 L 0.5 instead of six copies of a load (W 144 L 1), which puts a fifth of the gate
  capacitance on A. Its width centres the systematic offset within 0.35 mV at the eight points.
- C2 (MIM 40 by 40 um, 3.2 pF) bypasses R4 to R9 above about 37 MHz, so M7 gives about twice its
  degenerated gm at the crossover while its DC current still follows the loads.
- Cc is a MIM of 15 by 15 um (0.46 pF).
- M3, M4 and M7 sit on their own n-wells, tied to their sources. This lifts D by 34 to 39 mV at
  -40 C and 1.62 V. With the whole change M1 at sf_cold keeps 66 mV of saturation margin, against
  22 mV before.

The op-amp draws 169.0 uA at tt against 166.6 uA before (the stability bench's operating point), the
2.4 uA of M17.

Figures from signoff sim on the schematic of commit a8eda25, with the wire loads:

| point | pm_deg | gbw_mhz | idle_freq (MHz) |
|---|---|---|---|
| tt | 80.2 | 99.1 | 2.288 |
| ss_cold | 89.2 | 104.6 | 1.816 |
| ff_hot | 71.6 | 97.5 | 2.866 |
| ff_hot_highrc | 79.9 | 85.7 | 2.037 to 2.040 |
| ff_hot_hl | 70.8 | 97.0 | 2.413 to 2.415 |
| ss_cold_lowrc | 81.2 | 122.7 | 2.595 to 2.597 |
| sf_cold | 81.6 | 77.7 | 2.234 to 2.235 |
| fs_hot | 78.6 | 93.4 | 2.276 |

- opamp_offset (20 samples): 2.75, 2.52 and 3.02 mV at tt, ss_cold and ff_hot, sigma 0.81 to
  0.85 mV. Without mismatch at the crossings it reads -0.29 to 0.28 mV (sf_cold -1.56 mV before).
- input_headroom: 91.1 mV at ss_cold with VDDH 5.5 V. At the crossings the op-amp's devices keep
  65.8 mV or more (M1 at sf_cold), but the row reads 28.2 mV at ss_cold_lowrc and -31.1 mV at
  fs_hot, both on the comparator's M14, with the same figures as before this change.
- idle_freq: the op-amp lags less near the carrier, so the loop idles faster. The same runs before
  this change read 1.722 MHz at ss_cold and 2.031 MHz at sf_cold, 5.5% and 10% lower. ff_hot reads
  2.866 MHz, 0.13 MHz inside the limit, and 2.905 MHz with IREF at 12 uA (one run with --at).
- startup at ss_cold and ff_hot, both VDDH points: every row met, with a ring of 0.086 to 0.152 V.
- model_freq at tt: 0.65% (2.276 MHz against 2.290 MHz), with an op-amp GBW in the model of 131 MHz.

Runs by hand on the stability decks of those runs, with the op-amp netlist swapped in:
- With RST high (the reset follower) the loop keeps 73.9 degrees and 76.9 MHz or more at the eight
  points, and with IREF at 8 or 12 uA 71.3 degrees and 63.2 MHz or more (sf_cold at 12 uA).
- Rz rises as OUT falls, by up to 30% at 0.9 V and -40 C. With VCM at 0.6 V, which puts XREF 0.25 V
  lower, the loop keeps 75 degrees at tt, ss_cold, sf_cold and ff_hot. In an 8 us idle run at ss_cold,
  Y stays between 1.03 and 1.22 V. Further down M16 turns off (8 kohm at 0.8 V at sf_cold) and Cc
  no longer reaches OUT. Y's lowest level in the startup and burst benches has not been read.
- A second stage of six loads (W 144 L 1) with the same Rz needs C2 of 50 um and Cc of 18 um for
  61.4 degrees and 68.3 MHz. The short M7 gives more margin in less area.

## Compensation into the loads' degeneration node
The first stage has no cascode, and at sf_cold the pair's drain sits only 80 mV above its source, so
there is no room to add one. The nearest low-impedance node is SA, the source of M3. With Cc (22 um)
from OUT into SA and no Rz, the stability bench read 22.2 to 60.5 degrees at 121 to 172 MHz over the
eight points (stability decks by hand). SA's conductance, gm of M3 plus 1/R2, is about 0.37 mS,
close to the pair's gm, so the zero it makes sits at the crossover and the gain flattens past it.
The fix is the tracking Rz above.

## Degeneration bypass behind a poly Rz
A MIM of 70 by 70 um across R4 to R9 with the poly Rz kept took the margin to 21.0 degrees at
ff_hot_highrc and the crossover to 136 to 203 MHz (stability decks by hand). Above the zero the gain
follows gm2 Rz, so a stronger second stage moves the crossover out as a higher Rz did. Rz must fall
with gm2, which the triode M16 does.

## Rz replica at a low current density
With M17 at W 3 L 0.5, about half of M7's current density, M16 sat at 12 to 13 kohm and the loop read
-9.4 to 23.3 degrees at 236 to 345 MHz (the final circuit with only M17 changed, stability decks by
hand). M17 at W 2 L 1 puts it near M7's density, and Rz near 3.5 kohm.

## Pair drain at the edge of saturation at sf_cold
With the new compensation but the loads' and M7's n-wells on VDD, sf_cold read 56.6 MHz against the
60 MHz row (stability deck by hand). At sf, -40 C and 1.62 V the pair's drain sits 83 mV above its
source with a Vdsat of 61 mV, so the first stage loses gain at the crossover. The n-wells on their own
sources lift D by about 35 mV, and sf_cold reads 77.7 MHz.

## Model read 10.8% high at tt
The first model idled at 2.40 MHz against 2.16 MHz on the transistors at tt. In idle the transistor
loop's delay from Y to SW is 8.1 and 7.6 ns, the same as on the driver bench, so the comparator path
was not the cause. The lumped divider and the one-pole op-amp leave out about 2.7 ns of lag from SW
to Y near the carrier, about 1.3 ns of it from the resistor strings' capacitance and the rest from
the op-amp's input capacitance and second pole. The model bench now measures Y over SW of the real
network from 1 to 4.5 MHz, compares it with the model's own path, and adds the lag at the predicted
carrier to the delay pole. The error fell to 0.99, 0.94 and 0.51% at tt, ss_cold and ff_hot (model
bench runs on the merged branch).

## The stability bench's crossover is not the op-amp's GBW
The stability bench reads 86 MHz at tt, but the integrator network's feedback factor is about 0.54
at 57 degrees near 2 MHz, because X has a corner near 3 MHz. A one-pole model with 86 MHz lags less
than the real op-amp in its network. The model uses the one-pole GBW that lags like the real op-amp in
the same network at 2 MHz, 66.9 MHz at tt.

## Soft and hard loop delay
Finding R16 assumed that the driver bench has hard edges. It already has soft ones: SW moves 0.3 ns
after GN turns off and 3.5 ns before GP turns on, because the bench's inductor carries the idle
ripple. The soft delay is therefore read from the driver bench (8.0 ns at tt), and the hard-edge
figure comes from a second path with 8 mA pushed against each edge (11.6 ns at tt), which is printed
only.

## Planted pole-capacitor fault outside the model bench's path sweep
With the filter-divider's pole capacitor halved, the predicted carrier moved to 3.12 MHz, above the
1.5 to 3 MHz over which the bench first read the SW-to-Y lag, so the bench failed instead of
reporting a frequency. The sweep now runs from 1 to 4.5 MHz. With the fault, idle_freq reads 3.074 MHz
at tt and the model moves from 2.142 to 3.026 MHz against 3.072 MHz on the transistors.

## Bridge on-resistance of 72.8 ohm
The first high-side on-resistance test held GN at VDDH, so both switches conducted. GN is now at 0 V
for that test, which reads 3.06 ohm at tt.

## ngspice traps in the model bench
`tran` inside `.control` does not expand `{t_stop}`, so the stop time is passed with `.csparam` and
`$&stop_time`. A `let` vector is lost at the next analysis, so each value is printed in its own
analysis and combined in Python.

## Describing-function HD3 with a moving carrier
Letting the carrier follow the describing-function frequency over the tone cycle gives about -76 dBc
at tt, far below the model's -58.4 dBc. Holding the carrier at its idle value gives -61.6 dBc, which
matches the ideal-loop figure of the architecture, so the table uses the fixed carrier. The thesis
(Design of a Switching xDSL Line Driver in a Submicron High Voltage Technology, section 3.3) has a
sign slip in the x term of its B5 polynomial, so the coefficient 184 of its equation 3.58 reads 56
when corrected. The numerical sum is checked against the corrected closed form.

## Reset could raise RST as EN fell
With RST set and EN cleared asynchronously by the same reset, the two could tie in the middle of a
burst, so RST could rise while the bridge was still on. RST is now set on the first clock edge after
the reset, while EN and READY still clear at once.

## Reset test blind to a missing reset value
RST_N set to 0 at its declaration gave Icarus no falling edge, so the first clock edge took the
normal branch and a missing reset value went unseen. RST_N now starts unknown and falls at 1 ns, and
a planted missing reset reads 4 unknowns.

## Model SW at 77 V when EN falls
The first model had no body diodes, so the inductor current had no path when EN took both switches
off, and SW jumped to 77 V. The model now clamps SW a diode (0.7 V, 1 ohm) above VDDH and below VSS,
as the bridge's body diodes do. The logic bench at tt then reads SW between -0.70 and 5.69 V.

## Common-mode ring in the model
The model's common-mode ring after the first enable decays with about 109 us, against 21 us from 2L/R
with the switch resistance. The loop regulates the average of SW, including the drop across the
switch, so the tank sees little more than the inductor's 0.79 ohm. READY does not wait for the ring,
which is common mode and does not reach the line; a soft start is its fix.

## d_cosim port order
The first node listed on the d_cosim instance maps to the most significant bit of its vector. The
wrapper packs CLK, RST_N and TX_EN, and EN, RST and READY, in that order.

## xschem wiring traps
A wire end or a device pin that lies on the middle of another wire joins it, which in a scratch test
shorted a gate to a supply. A `lab` written on a wire is dropped, so every named inner net carries a
lab_wire. Each redrawn cell's netlist was compared with the one before the redraw (make
netlist-compare) and is equal in devices, nets and parameters. The earlier images lost their wires in
an SVG conversion, so the images are now xschem's own PNG export under a virtual display.

## Builds that differed in element order
Two clean builds of the same commit gave merged netlists with the same devices and capacitances in a
different order, because Magic writes elements in no fixed order. The order sets the matrix, so at a
1 ns step the runs differed slightly (tt idle 2.1636 against 2.1726 MHz on the model bench's short
transistor run, tt HD3 -56.8 against -56.2 dBc), and it sets which device takes which mismatch draw,
so the offset samples differed too. tools/merge_fingers.py now sorts devices and capacitors, two
builds give identical files, and a test holds the output independent of the input order.

## Planted-fault patches stale after the schematic redraw
Redrawing the op-amp and the filter-divider moved every line that the planted faults patch, so in the
CI run of commit 64b2416 both patches failed to apply and the faults check stopped with an error,
although every row passed. The patches were remade against the redrawn sheets, with the comment next
to the pole capacitor changed with its value so the patched copy claims nothing false.

## Comparator chatter in the receive state
With EN low and RST high the op-amp follows XREF and the keeper holds SW where the loop would put
its average, so the net current into X is near zero and the reset switch (about 100 ohm) leaves Y
within a millivolt of XREF. In a 20 us receive-state run at tt the comparator held its state for 4.3
us and then chattered at about 100 MHz for the rest of the run, kicking Y and X by up to 4 mV. A
transient of the EN-low circuit then needs nanosecond steps, and a 1.4 ms precharge run at tt had
not finished after 15 minutes. The op-amp's reset path now has a 10 kohm resistor and a 2.5 uA sink
from NB, gated by RST, so Y rests 18 to 23 mV above X over the corners and the comparator keeps one
state. The op-amp bench reads its offset at INM, which the reset loop holds, instead of at OUT.

## Reset offset that rang the first cycle
The first reset offset was 48 mV (5 uA). On the receive-state burst it raised the load common-mode
ring after READY from 0.110 to 0.129 V at tt and from 0.144 to 0.165 V at ss_cold, and 100, 150 and
200 mV raised it further (0.220, 0.280 and 0.347 V at ss_cold), because the integrator must first
wind the offset off its capacitor through the switched node. The offset is now about 25 mV, which
reads 0.118 and 0.148 V and still holds the comparator steady.

## Sleep at 4.3 mW
With the bench current off, the first sleep operating point at tt drew 0.56 mA from VDD and 0.66 mA
from VDDH. The comparator's second load (diode-connected pfet and nfet pairs across VDD) conducts
without any tail current and leaves both outputs near 1.7 V, which turns on both inputs of the
driver's level shifter against its cross-coupled pull-ups. The keeper cell now switches the
comparator's supply with a header that opens when the bench current stops, and the sleep operating
point drew 4 uW at tt.

## Sleep crowbar at ff_hot
The receive and sleep benches then read 0.20 mW in sleep at ff_hot against the 0.1 mW row. The
open header leaked enough to hold VDDC at 0.71 V, one comparator output sat at that level, and the
shifter's thick-oxide input device half opened, about 17 uA from VDDH in each half. The header is now
a high-threshold device and a small nfet holds VDDC at VSS while the header is off, so the
comparator's outputs rest low. Sleep then read 5.5 uW at ff_hot.

## Burst after a short TX_EN gap
When EN falls, the inductor's ripple current runs on through a body diode and dumps its energy into
the load capacitor, which moves the load common mode by up to 0.1 V. The keeper (time constant near
150 us) takes that back only slowly, so a burst 10 us later starts from the dumped level. At ss_cold
that case read 0.245 V of ring after READY against the 0.25 V row, with the load 0.08 V above the
kept level at EN. The sequencer now holds EN low for 16384 cycles (328 us at 50 MHz) after it falls,
and the same case reads 0.143 V.

## Time reversal in the cosimulation
With the millisecond counts the sequencer bench ran long idle phases, and d_cosim reported time
reversals: ngspice cut a step back to an output edge that Icarus had produced inside it, and when it
then rejected the shorter step, Icarus was already ahead. Each output is now handed on 60 ns after
its clock edge, longer than the longest step of 50 ns, the checker reads the inputs 60 ns earlier, and
any reversal or other warning in the log fails the bench.

## Analog clock too slow for millisecond counts
A clock source in ngspice cost about 20 time steps a cycle, 68 s for one millisecond of idle at
50 MHz. The clock now runs inside the Icarus wrapper, and the idle phases take 50 ns steps.

## Settling deck with garbage values
With `.options interp` and a late start of the saved window after 50 ns steps, the settling deck wrote
values of hundreds of volts. It now keeps ngspice's own time points.

## A first SW edge ahead of EN
The checker flagged "switched while EN low" on good bursts, because the first SW edge can lead EN's
mid-point crossing by a few nanoseconds through the 1 kohm and the gate capacitance. Each EN-low
stretch now ends 5 ns early for that check.

## Keeper readings lost in the model bench
Each `op` in ngspice opens a new plot, so values kept with `let` after one operating point were gone
after the next, and the model bench stopped on "no such vector". Each value is now printed in the plot
that holds it.

## Common-mode beat in the settling figure
A 1 us average of the load common mode is not a whole number of carrier periods, so the settling
figure beat with the carrier. It is now averaged over four measured periods.

## Non-overlap at the low end of the bench current
With IREF at 8 uA the falling SW edge at ss, -40 C, VDD 1.62 V and VDDH 5.5 V reads 5.58 ns, so it
keeps 0.42 ns to the 6 ns limit against the 0.5 ns that the dead time is centred for. The rising edge
there reads 5.38 ns. These come from the driver bench on the extracted core, `signoff sim
signoff/gisod.toml driver --corner ss_cold,ff_hot --at iref=8e-6,12e-6 -j 2`, which also covers the
rows' own points:

| point | 8 uA, rising, falling (ns) | 12 uA, rising, falling (ns) |
|---|---|---|
| ss_cold | 4.72, 5.06 | 3.55, 3.77 |
| ss_cold, VDDH 5.5 V | 5.38, **5.58** | 3.98, 4.11 |
| ss, 85 C, VDDH 4.5 V | 4.89, 5.13 | 3.74, 3.89 |
| ff_hot | 4.15, 4.28 | 3.18, 3.26 |
| ff, -40 C, VDDH 5.5 V | 4.01, 4.11 | 3.04, 3.11 |

The idle bench (each point run once, `--at vddh` set to the corner's own supply so that the shifter
row adds no points) reads 1.680 and 1.742 MHz at ss_cold and 2.560 and 2.703 MHz at ff_hot, at 8 and
12 uA.

Fitted to the 8 and 12 uA runs, the falling edge at the worst point is 1.16 ns of gates and 3.53 ns
of ramp at 10 uA, so the ramp on DP is 79% of the dead time at 8 uA and scales with 1/IREF. The
shortest point, the rising edge at ff, -40 C and 12 uA, is 1.11 ns of gates and 1.93 ns of ramp.
Each 1% of ramp capacitance on DP (C2 with 6.4 fF of wiring) moves the worst point by 0.044 ns, so a
2% cut would bring it to 5.49 ns, leave every rising edge as it is, and move the falling edge at
the shortest point from 3.11 to 3.07 ns. A 10% cut on both ramps would centre the window, at about
5.14 and 2.85 ns. A ramp current that does not follow IREF would trade this spread for the process
and temperature spread of the first cut (Dead time that followed temperature and process).

C2 is now 2.4 by 2.4 um in the schematic and the layout, against 2.5 by 2.5 um. At the high
capacitor corner that is 16.2 fF of MIM against 17.4 fF, about 5% of the ramp capacitance on DP with
its wiring, and C1 and the rising edges are left as they were. The driver bench on the extracted
core, at the rows' own points (`signoff sim signoff/gisod.toml comparator headroom driver --corner
tt,ss_cold,ff_hot -j 2`, with the comparator's new tail, see the next note), now reads:

| point | 8 uA, rising, falling (ns) | 12 uA, rising, falling (ns) |
|---|---|---|
| tt | 4.40, 4.50 | 3.35, 3.40 |
| tt, VDDH 5.5 V | 4.66, 4.71 | 3.52, 3.54 |
| ss_cold | 4.73, 4.90 | 3.56, 3.65 |
| ss_cold, VDDH 5.5 V | **5.39**, 5.38 | 3.99, 3.97 |
| ff_hot | 4.15, 4.14 | 3.18, **3.17** |

The falling edge at the worst point moved from 5.59 ns (the same run before the cut) to 5.38 ns, so
the worst point is now the rising edge there at 5.39 ns, and the shortest edge is 3.17 ns. At
10 uA the driver points read 3.41 to 4.56 ns, with the edges within 0.12 ns of each other. The
driver alone reads 3.32 to 4.15 ns (`signoff run signoff/core.toml -j 2`), and the idle bench 1.694
to 2.718 MHz at the rows' own points. The ff, -40 C, 12 uA point and the ss, 85 C, VDDH 4.5 V point
at 8 and 12 uA were not rerun.

## Comparator tail cascode at VDDH 4.5 V
signoff/crossed.toml's headroom bench reads 28.2 mV at ss_cold_lowrc and -31.1 mV at fs_hot against
the 50 mV row, both at the comparator's tail cascode (M3, XM14 in the extraction). The same device
reads 24.8, 28.3 and 24.6 mV at tt, ss_cold and ff_hot with VDDH 4.5 V and 58.6 to 62.0 mV at 5.0 V
(`signoff sim signoff/gisod.toml headroom --corner tt,ss_cold,ff_hot --at vddh=4.5,5.0,5.5`, run by
hand), and 33.4 mV at sf with VDD 1.98 V, VDDH 4.5 V and 85 C (crossed.toml, by hand). gisod.toml's
row holds VDDH 5.5 V alone, where the op-amp's pair is tightest, so it never saw this. The headroom
bench keeps IREF at 10 uA. At 12 uA the tail runs at 96 uA and the pair's Vgs rises, which takes
more from this margin. That case was not run.

The pair's common source follows XREF, which is 83 mV lower at VDDH 4.5 V than at 5.5 V, while NC
holds the cascode's source, so the cascode's Vds falls with VDDH. fs_hot adds the kit's slowest
nfet at 85 C. A lower NC cannot fix it, because the cascode and the sink below it share only 62 mV of
margin at fs_hot. Nor can a lower pair Vgs, because the pair keeps only 110 mV at sf_cold with XREF
high.

With the cascode removed and M4 alone as the tail (schematic, `--schematic` runs by hand at fs_hot,
ss_cold_lowrc and sf_cold), the tail sink kept at least 171 mV, the pair kept 95 mV at sf_cold
(103 mV with the cascode), and the swing margin moved by less than 2 mV. On the schematic each edge
of the comparator bench moved by at most 0.52 ns, the two edges closer together, and every edge
lay inside 3.1 to 5.9 ns.

The cascode is now gone from the schematic and the layout. M4 drains straight onto TAIL, with its
eight fingers split either side of the pair as before, and the pair keeps its ABBA strip and its
dummies. NC stays a port of the cell with no device on it, so the half and the bias are unchanged.
The drawn comparator falls from 1818 to 1797 um2 and from 235 to 211 fF of wiring, and
`signoff run signoff/core.toml -j 2` passes DRC, LVS, both rows and the layout fault. The headroom
bench counts the pair, its loads and the tail sink. On the extracted comparator
(`signoff sim signoff/gisod.toml comparator headroom driver --corner tt,ss_cold,ff_hot -j 2` and
`signoff sim signoff/crossed.toml comparator headroom driver -j 2`) the least margins are:

| point | pair (mV) | loads (mV) | tail sink (mV) | op-amp (mV) |
|---|---|---|---|---|
| tt, VDDH 4.5 V | 410 | 434 | 197 | 94.5 |
| ss_cold, VDDH 4.5 V | 259 | 593 | 180 | 91.7 |
| ss_cold, VDDH 5.5 V | 187 | 591 | 248 | 77.8 |
| ff_hot, VDDH 4.5 V | 491 | 251 | 211 | 92.9 |
| ss_cold_lowrc | 259 | 593 | 180 | 91.7 |
| fs_hot | 582 | 182 | 168 | 97.7 |
| sf_cold | 103 | 546 | 289 | **22.1** |
| sf_hot | 375 | 498 | 222 | 95.9 |

The other points (tt and ff_hot at 5.5 V, ff_hot_highrc, ff_hot_hl, fs_cold) keep at least 237 mV on
the comparator and 89.8 mV on the op-amp. The comparator's delay reads 6.02 and 5.75 ns at tt, 8.05
and 7.17 ns at ss_cold and 4.36 and 4.90 ns at ff_hot (rising and falling OUT, core.toml), against
5.57 to 6.19, 6.94 to 8.33 and 4.58 to 4.71 ns before. Across the seven crossings the largest move
is 0.50 ns, on the rising edge at sf_cold (7.55 to 7.05 ns). The swing margin reads 251 mV or more
at the locked corners and 174 mV at sf_cold, the hysteresis 0.005 mV or less. The idle bench at the
rows' own points reads 1.697 to 2.721 MHz, before the cut of C2 in the note above (`signoff sim signoff/gisod.toml idle --corner
tt,ss_cold,ff_hot -j 2`). The stability bench was not rerun. The op-amp's pair at sf_cold stays
below the row (Op-amp input pair at sf_cold).

## Op-amp input pair at sf_cold
At sf_cold (VDD 1.62 V, VDDH 5.5 V, -40 C) the headroom bench reads 22.1 mV at the op-amp's M1
(33.4 mV at M2) against 50 mV, where ss_cold at the same supplies reads 77.8 mV. In the kit's sf
models the pfet_01v8_lvt loads are slower and the nfet_01v8 pair faster than at ss. The loads' |Vgs|
rises by 46 mV and the tail node by 35 mV, and both come out of M1's Vds (0.083 V against 0.138 V).
The degeneration drops about 150 mV in R2 and R3 there, so a smaller R2 and R3, or wider loads,
would give the headroom back at some cost in offset, to be weighed against opamp_offset. The op-amp
is being reworked for its phase margin and was left alone.

## Offset read through the other half's carrier
The offset bench averaged each load over whole carrier cycles of its own half. Each load also carries
the other half's carrier through the line, at a frequency up to 3% away under mismatch, and a mean
over one half's cycles does not cancel it. On the 60 offset runs of the CI run of 01a6012 (9 us each,
extracted core), that figure moved by up to 4.7 mV between its 3 to 9 us reading and the reading of
the same runs with both carriers taken out, which is why a shorter window never agreed with the long
one.

The post script now takes the differential load through a moving average over one mean period of
half A, then over one mean period of half B, and averages what is left of the window. Each boxcar
nulls its carrier with all of its harmonics. Read this way, the same 60 runs agree with themselves
within 0.27 mV between the 2 to 4.5 us window and the 3 to 9 us window (0.11 mV between 3 to 9 and 6
to 9 us), and |mean| + 3 sigma moves by less than 0.3 mV at each corner (26.3, 25.1 and 27.7 mV at
tt, ss_cold and ff_hot over 3 to 9 us). The offset run is now 4.5 us, half its former length.

## Idle power over short windows
Cutting the idle run for the frequency rows at the crossings and bench-current points, the idle
runs of the CI run of 01a6012 read the frequency within 0.5% of the 10 to 20 us figure from 2 us on,
but the supply power over 3 to 5 us windows scattered by about 15%, and over 10 us windows at
different places by 2 to 4%. The idle bench now takes its length as the parameter t_idle. The
default of 12 us gives the power its 10 us window after 2 us of settling, and the frequency rows away
from the locked corners run 7 us and print the frequency alone.

## Keeper fault caught by twelve burst runs
The planted fault with the keeper's legs swapped was caught by the burst bench's ring row, so the
faults check reran all twelve burst runs, about 40 CPU-minutes on a 2.0 GHz machine. The fault's
direct effect is the keepers' rest level, about 0.33 V from VDDH/2. The receive bench now prints
that level at its operating point (rx_rest_error_v, 0.0038, 0.0069 and 0.0149 V at tt, ss_cold and
ff_hot, and 0.338 V at tt with the fault, `signoff sim` runs by hand), with a row of 0.05 V, and the
fault is aimed at that row.

## Wire loads on the half's nets
The hand-written half now carries estimated wiring on X, Y, the pole node P, GP, GN, SW, NB and NC
(spice/gisod_wires.spice, and a 40 fF capacitor inside the filter-divider for P), and every bench
that builds part of the half loads its nets the same way. At tt the integrator's phase margin fell
from 61.3 to 58.4 degrees and at ff_hot from 54.3 to 51.6 degrees, below the 55 degrees that the
locked corners are to keep, and the idle frequency at tt from 2.160 to 2.143 MHz (7 us run).

## Faster loop with the tracking compensation
The op-amp with its tracking compensation lags less at the carrier than the one it replaced, and the
idle loop ran 5 to 10% faster: 2.866 MHz at ff_hot and 2.920 MHz there with IREF at 12 uA (7 us
runs), against the 2.8 MHz that finding R15 set for ff_hot. A Miller capacitor of 17 by 17 um in
place of 15 by 15 um took the 12 uA point only to 2.864 MHz and the op-amp's GBW at sf_cold to
63.5 MHz, too close to its 60 MHz row. The filter-divider's pole capacitor C1 is now 75.5 by 75.5 um
(11.4 pF, tau_g 424 ns against 400 ns). At ff_hot the loop then idles at 2.80 MHz (2.84 MHz at
12 uA) and at ss_cold at 1.778 MHz (1.747 MHz at 8 uA). The longer pole tilts the gain by about
0.3%, which centres it: 4.918 at ff_hot and 5.084 at ss_cold against 4.906 and 5.055 (tone bench,
`signoff sim` by hand). The pole-capacitor fault was redrawn at half the new area and reads
3.16 MHz at tt.

## Sleep power of 0.6 mW at ss_cold
The CI run of a3b7485 read 0.605 mW in sleep at ss_cold against the 0.1 mW row, 134 uA from VDDH.
In sleep both comparator outputs rest low, so both inputs of each level shifter are off and its
latch holds whatever state it had. The sleep bench starts from a free operating point, and at ss_cold
(after the driver's layout changed) the solver settled on the latch's balanced point, with LA and LB
both near the middle of VDDH and the thick-oxide inverter on LA conducting. The shifter's latch nodes
are now labelled in the driver's layout, and the sleep bench sets them by .nodeset to the state that
receive leaves (LA low, LB at VDDH, read from the receive bench's operating point at ss_cold). Sleep
then reads 3.5, 3.8 and 6.8 uW at ss_cold, tt and ff_hot. At ff_hot the operating point settles with
the latch the other way round, which draws no current either.

## Two threads in every ngspice run
The ngspice on this machine is built with OpenMP, and without `set num_threads` it runs two threads
in every analysis, whatever OMP_NUM_THREADS says. On the tt offset deck of sample 1 from the CI run
of 7ca7c35, cut to 2 us and run alone by hand, two threads took 32.1 s of CPU and 17.0 s of wall
time, and one thread 23.0 s of CPU and 23.5 s of wall time, with the same 12297 iterations. CI ran
four simulations at once, so it kept all 8 cores busy and paid about 40% more CPU time for the
second threads. Only the receive, sleep and sequencer decks set one thread. Every deck now sets
`num_threads=1` at the top of its control block. With one thread a run, four copies of a 0.5 us cut
of that deck side by side took 4% more CPU time each than one alone, and eight took 17% more, so CI
keeps at most four at once.

In CI the change saved less than on the lone run. The clean-clone CI run of 0eeb78a took 224
CPU-minutes against 238 for 7ca7c35, with the offset and tone cuts of 00c173d in between, and its
runs took about the same wall time each as those of 7ca7c35. With four runs on 8 cores, the second
threads had found few idle cores to spin on.

## CI over 200 CPU-minutes on a 2.0 GHz machine
The budget is 200 CPU-minutes for the whole of .ci/run. On the 8-core machine used here (Intel Xeon
Processor at 2.00 GHz, KVM), a clean clone's CI of 01a6012 took 316 CPU-minutes run alone. Three
attempts, each measured by /usr/bin/time on a clean clone:

1. a3b7485: the offset read with both carriers taken out, which let its run fall from 9 to 4.5 us
   (Offset read through the other half's carrier), the idle run at 12 us for the power and 7 us for
   the frequency rows away from the locked corners (Idle power over short windows), and the keeper
   fault aimed at the receive bench (Keeper fault caught by twelve burst runs). 266 CPU-minutes with
   eight simulations at once.
2. 7ca7c35: at most four simulations at once, and the comparator bench's trip read on its fine
   sweep. 238 CPU-minutes, 71 minutes of wall time.
3. 0eeb78a: the offset run at 4 us, the tone read after 5 us of settling instead of 10, the planted
   faults in schematic cells rebuilding only the netlists, and one thread in every ngspice run (Two
   threads in every ngspice run). 224 CPU-minutes, 65 minutes of wall time.

What is left is mostly the whole driver switching at its 1 ns step, about 10 CPU-seconds per
simulated microsecond: the 60 offset runs (56 CPU-minutes), the twelve burst runs (41), the three
tone runs (32), the four start-up runs (27), the idle runs (20 over gisod.toml and crossed.toml) and
the model bench's transistor run (9). Their lengths are set by the specification's five tone
periods, the sequencer's READY count and the 5 us after it, and the offset's agreement with its long
reading. Two smaller terms can still go: the comparator bench's DC sweeps (Comparator DC sweeps on
gmin stepping), about 9 CPU-minutes over its 13 runs, and the phases with EN low, about 10
CPU-minutes. The row stays open in signoff/pending as ci_time.

## Comparator DC sweeps on gmin stepping
The comparator bench takes about 50 s at tt, and 40 s of it go to its two DC sweeps of 200 points
each. On the bench of the CI run of 0eeb78a at tt (runs by hand), every point of the sweep started
ngspice's dynamic gmin stepping, at about 300 iterations a point. With the bias's NB and NC held by
voltage sources at their operating point the same 41 points took 1015 iterations, and with the
bias's schematic in place of its extraction 451, with no gmin stepping. Raising itl2 to 1000 did not
help, so Newton's method does not converge from the last point with the extracted bias in the
circuit. The cause inside the extracted bias is not found yet, and the bench is unchanged.

## Idle frequency above 3 MHz with fast devices at -40 C
The locked corners pair fast devices with 85 C and slow ones with -40 C, and no row ran the idle
bench with fast devices cold. There (ff, 1.98 V, VDDH 5.5 V, -40 C, resistors and capacitors low)
the idle bench read 3.047 to 3.054 MHz at 10 uA and 3.079 to 3.095 MHz at 12 uA against the 3.0 MHz
limit (7 us runs, `signoff sim signoff/gisod.toml idle --corner ff_hot --at temp=-40 --at
iref=10e-6,12e-6 --at t_idle=7e-6`, build/signoff/i24_fc0). From 85 C to -40 C the fast corner's
comparator and driver get faster and each res_high_po unit of the filter-divider loses about 6% of
its body resistance (the kit's tc1 of 0.514e-3 per degree), so the loop delay and tau_g shrink
together. The slow end, ss at 85 C with VDDH 4.5 V and high passives, read 1.677 MHz at 10 uA and
1.656 MHz at 8 uA (build/signoff/i24_sh0). The rows idle_freq_fast_cold and idle_freq_slow_hot now
hold both ends.

The two ends lie 1.87 times apart against the window's 2.0, so the window can hold them with about
3% to spare at each end once it is centred. Runs by hand on copies of those run folders, with one
capacitor of the filter-divider changed in the netlist, gave the slopes:

| change | ff, -40 C, 12 uA (MHz) | ss, 85 C, 8 uA (MHz) |
|---|---|---|
| none | 3.079 to 3.095 | 1.656 |
| C1 15% larger | 2.872 to 2.879 | 1.551 |
| Cint 40% larger | 3.054 to 3.058 | 1.621 |

The frequency follows about tau_g to the power -0.5. A larger Cint slows the ramp at Y and so the
comparator, but it costs the slow end more than the fast one and was dropped.

A longer tau_g also raises the closed-loop gain, which the pole lifts by |1 + j w tau_g| at
100 kHz (4.7% at ss_cold with 493 ns), so the gain at ss_cold, 5.085 before, moves towards its
5.15 limit. With C1 12% larger and the Rin units 18.52 um long (Rf / (Rin + 1 kohm) 4.87) the tone
bench read a gain of 4.997, 5.110 and 4.907 at tt, ss_cold and ff_hot. The Rin units are now
18.56 um long (4.86), which puts ss_cold and ff_hot the same distance inside the gain window.

C1 is now 79.9 by 79.9 um (12.8 pF, tau_g 457 ns at tt from the model bench against 411 ns), and
the Rin units are 18.56 um long. The clean-clone CI run of 636ab59 reads (schematic with the
extracted core):

| point | idle (MHz) | gain | HD3 (dBc) |
|---|---|---|---|
| ff, -40 C, 10 and 12 uA | 2.871 to 2.883, 2.910 to 2.939 | | |
| ss, 85 C, 10 and 8 uA | 1.590, 1.569 | | |
| tt | 2.115 | 4.987 | -56.0 |
| ss_cold | 1.677 | 5.100 | -49.1 |
| ff_hot | 2.640 to 2.642 | 4.898 | -60.5 |

The two halves of the 12 uA point at -40 C read 2.910 and 2.939 MHz in 7 us, and 2.916 and
2.934 MHz over 12 us. The same 12 us run reads 2.870 MHz in both halves with a 0.5 ns step and
2.878 MHz with a 0.25 ns step, and the 10 uA point 2.832 MHz at 0.5 ns against 2.871 MHz at 1 ns,
so at this point the CI's 1 ns step reads about 2% high (copies of the CI run folders, run by
hand).

ss_cold now idles below the 1.72 MHz that the design review set against a hard-edged start. The
start-up bench at ss_cold reads no carrier period under 1.670 MHz from EN on, in either supply
order, and the burst bench there 1.673 to 1.679 MHz over the last 5 us of each case (runs by hand
before the CI run, with the Rin units already at 18.56 um). The burst ring after READY at ss_cold
reads 0.178 to 0.182 V against 0.136 to 0.145 V in the CI run of 0eeb78a, and 0.199 V at the level
shifter's worst supply pair against 0.158 V. The lower carrier leaves more ripple on the loads, and
the loop's own level sits about 11 mV further below VDDH/2 (Rf, Rin and XREF by hand); the two
were not separated by a run. The half-area pole-capacitor fault reads 2.99 MHz at tt, now inside
the window, and 3.71 MHz at ff_hot, where idle_freq catches it.

The model's typical defaults are now the model bench's card at tt on this circuit, and the settling
deck's slow card scales them by the architecture's ss_cold spreads. The model's start-up after EN
grew from 1.82 to 2.23 us (typical) and from 2.15 to 2.46 us (slow) (`make logic-settling`), so the
512-cycle settling count is 4.2 times the slow card's start-up at 50 MHz.

The two new rows add four 7 us idle runs. The clean-clone CI run of 636ab59 took 226 CPU-minutes
against 224 for 0eeb78a (ci_time stays open).

## Sleep drawing current straight after power-up
The sleep bench starts with each level shifter's latch set by .nodeset to the state that receive
leaves. Sleep entered straight from power-up (a reset released with SLEEP high, so the sequencer
stays in OFF) never has a bench current flow, so neither pull-down of a shifter conducts, its latch
node and the dead-time ramp nodes float where power-up left them, and the inverters they drive
conduct from VDDH. That case fails the 0.1 mW sleep row. No requirement of the specification sets
sleep power, so the circuit is unchanged: the documents state the sleep figures for sleep entered
from receive or after a burst, and signoff/pending lists the case. No bench runs it.
