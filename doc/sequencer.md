# Sequencer

gisod_seq (rtl/gisod_seq.sv) turns the transmit request of the microcontroller into the driver's EN and RST, and tells the firmware when the loop has settled. It runs from the microcontroller clock of up to 50 MHz. RST_N passes through a two-flop reset synchroniser, so it is asserted asynchronously and released on a clock edge. TX_EN passes through a two-flop synchroniser of its own.

| port | direction | function |
|---|---|---|
| CLK | in | microcontroller clock, up to 50 MHz |
| RST_N | in | reset, active low, asynchronous assertion |
| TX_EN | in | transmit request, asynchronous to CLK |
| EN | out | driver enable, both switches off while low |
| RST | out | integrator reset, the integrating capacitor shunted while high |
| READY | out | the loop has settled and the DAC may start |

## Operation

In reset and in idle, EN is low, RST is high and READY is low. When the synchronised TX_EN rises, RST falls, EN rises 4 cycles later, and READY rises 512 cycles after EN. When TX_EN falls, READY and EN fall on the same edge and RST rises 4 cycles later. TX_EN never waits on READY, so a request dropped during the settling count stops the driver at once and READY stays low. A stop always runs on to idle, so RST is asserted before any new start.

| step | cycles | at 50 MHz | at 10 MHz |
|---|---|---|---|
| TX_EN edge to the outputs | 2 to 3 | 40 to 60 ns | 0.2 to 0.3 us |
| RST low to EN high | 4 | 80 ns | 0.4 us |
| EN high to READY high | 512 | 10.24 us | 51.2 us |
| EN low to RST high | 4 | 80 ns | 0.4 us |

Every output is a register. EN and READY are cleared asynchronously by the reset. RST is set on the first clock edge after the reset is asserted, so that on a reset in the middle of a burst it rises after EN has fallen and never while EN is high. Every output is therefore known one clock cycle after the reset is asserted, provided the clock runs.

## Settling count

The count covers the loop's own start-up, from EN to a steady carrier. We do not cover the common-mode ring of the output filter after the first enable, for three reasons. The ring is common mode and does not reach the bridge-tied line. It follows only the first enable after power-up, because the filter capacitors hold their charge while the outputs are high impedance. Its decay is also long in the model, so covering it would delay every burst by hundreds of microseconds. The soft start that GISOD architecture (Bench model of the output filter) proposes is the fix for the ring.

`make logic-settling` runs the model of both halves with the bench line from an uncharged filter (benches/logic/settling.sp, in build/logic/settling), once with the model's typical parameters and once with a slow card scaled by the ss_cold spreads of GISOD architecture (Loop). That card has 1.35 times the loop delay, resistors 1.14 times and capacitors 1.11 times their typical values (τg 1.26 times), and a GBW of 60 MHz. The periods are compared within 2%, which is four times what the 2 ns output grid resolves.

| model card | first SW edge after EN | periods within 2% after EN | idle period |
|---|---|---|---|
| typical | 0.46 us | 3.42 us | 416 ns |
| slow | 0.58 us | 3.85 us | 545 ns |

512 cycles at 50 MHz give 10.24 us, which is 2.7 times the slow card's start-up and also spans the differential settling of the 300 kHz output filter. A slower clock only lengthens the count. These figures come from the model, not from transistors.

The same run shows the common-mode ring of the typical pair decaying with a time constant of 109 us, against the 21 us that 2L/R gives with the switch resistance. The loop regulates the average of SW, including the drop across the switch, so the tank sees little more than the inductor's 0.79 ohm.

## Bench

The self-checking bench (tools/logic_bench.py) runs gisod_seq in Icarus through ngspice's d_cosim, packed into one input and one output vector (benches/logic/seq_cosim.sv), around both halves of the Verilog-A model with the bench DAC, line filter and line (benches/logic/driver.spice). EN and RST reach the model through 1 ns edges behind 1 kohm. The inputs change at seeded random phases of the clock. The bench compiles the RTL and the model afresh in its run folder, so nothing is reused between runs.

| clock | cases |
|---|---|
| 50 MHz | power-on reset with TX_EN high inside it, a transmit burst, TX_EN dropped during the settling count, TX_EN toggling faster than the count (4 us pulses, then 30 ns and 100 ns pulses), RST_N asserted mid-burst |
| 10 MHz | power-on reset, a transmit burst, TX_EN dropped during the settling count, RST_N asserted mid-burst |

The checker (gisod_measure/sequence.py) reads the run and counts failed checks:

- every output sits at a rail from one clock period after the first clock edge;
- in reset, EN and READY are low, and RST is high from one cycle in;
- RST and EN are never high together, and RST never rises while EN is high;
- neither half switches while EN is low, once 100 ns of turn-off have passed;
- READY is high only while each half has switched in the last microsecond, and only while EN is high;
- EN rises 2 to 8 cycles after RST falls, READY rises exactly 512 cycles after EN, and RST rises 2 to 8 cycles after EN falls;
- EN and READY fall together, within 1 to 4 cycles of TX_EN falling or at a reset;
- each case shows its expected number of READY pulses (one per completed burst, none otherwise).

The reset test (benches/logic/seq_reset.sv) runs gisod_seq alone in Icarus at 50 MHz. RST_N falls from unknown before the first clock edge, then is released and asserted again 40 times at seeded random cycles and phases, while TX_EN toggles at random. From the first clock edge on, every unknown or floating output bit is counted at each falling clock edge.

## Flow

flow/run.sh runs the stock OpenROAD flow ($FLOW_HOME, platform sky130hd) through its finish and drc targets into build/flow. The flow's own lvs target fails as installed and is not made. The clock is 50 MHz with 20% of the period as input and output delay, and every path is derated by 5% (early 0.95, late 1.05). CORNERS is slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V), with a hold margin of 0.2 ns. The die is 80 by 80 um so that the stock power grid lands on it. The flow bench reads the slack and violation counts from the flow's metrics and KLayout report, and fails if a report is missing or unreadable, or if the final constraints lack either corner or the derate.

## Results

Each figure below was made on this machine by the command named beside it.

| figure | value | source | run |
|---|---|---|---|
| logic.failures | 0 | model | `signoff sim signoff/gisod.toml logic --corner tt --out build/signoff/logic_tt` |
| logic.reset_unknowns | 0 (243884 cycles checked) | RTL | same run |
| flow.setup_slack_ns | 11.62 (slow corner) | routed layout | `make flow`, then `signoff sim signoff/gisod.toml flow --corner tt --out build/signoff/logic_flow` |
| flow.hold_slack_ns | 0.206 (fast corner) | routed layout | same run |
| flow.violations | 0 (router DRC, antenna, slew, capacitance, fanout, KLayout DRC) | routed layout | same run |
| cells | 159 standard cells, 21 flip-flops, 1292 um² | routed layout | `make flow` |

With the planted fault tests/faults/seq_ready_with_en.patch (READY raised with EN) applied to a copy, the logic bench reads 27 failed checks, so logic_bench fails.

![Transmit burst at 50 MHz](sequencer_burst.png)

The plot is the transmit burst of the 50 MHz bench run on the model (`make logic-png`). The SW trace is clipped, because the model has no body diodes and its SW node spikes when EN falls.

## Run time

| run | CPU seconds |
|---|---|
| logic bench, both clocks and the reset test | 13 |
| make flow (synthesis to KLayout DRC, one thread) | 136 |
| flow bench | 1.7 |
| make logic-settling | 2 |
