# Sequencer

gisod_seq (rtl/gisod_seq.sv) turns the transmit request and the sleep request of the microcontroller into the driver's EN and RST and into BIAS_EN, which switches the microcontroller's bench currents into both halves. It also tells the firmware when the loop has settled. It runs from the microcontroller clock of up to 50 MHz. RST_N passes through a two-flop reset synchroniser, so it is asserted asynchronously and released on a clock edge. TX_EN and SLEEP pass through two-flop synchronisers of their own.

| port | direction | function |
|---|---|---|
| CLK | in | microcontroller clock, up to 50 MHz |
| RST_N | in | reset, active low, asynchronous assertion |
| TX_EN | in | transmit request, asynchronous to CLK |
| SLEEP | in | sleep request, asynchronous to CLK, obeyed only while TX_EN is low |
| EN | out | driver enable, both switches off while low |
| RST | out | integrator reset, the integrating capacitor shunted while high |
| READY | out | the loop has settled and the DAC may start |
| BIAS_EN | out | the microcontroller's bench currents on, which bias both halves, their keepers and the XREF divider |

## Operation

Each half holds its switched node at VDDH/2 through its keeper while EN is low and its bench current flows, so every burst starts from a centred filter. The sequencer gives the keeper the time it needs. After a reset BIAS_EN rises, and EN cannot rise until the precharge count has run from that edge, because the filter may start from 0 V. After each burst EN cannot rise again until the holdoff count has run from its fall, because the inductor's ripple current leaves the load common mode up to about 0.1 V off when EN falls.

When the synchronised TX_EN rises and neither count is running, RST falls, EN rises 4 cycles later, and READY rises 512 cycles after EN. A TX_EN that rises during either count waits for it, and the start follows its end. When TX_EN falls, READY and EN fall on the same edge and RST rises 4 cycles later. TX_EN never waits on READY, so a request dropped during the settling count stops the driver at once and READY stays low. A stop always runs on to IDLE, so RST is asserted and the holdoff counted before any new start.

SLEEP with TX_EN low takes the sequencer from IDLE to OFF, where BIAS_EN is low, and the half draws microwatts, because its level shifters' latches keep the state that IDLE left. The reset state with SLEEP high, straight from power-up, fails the driver's 0.1 mW sleep row, because no bench current has yet set those latches and the dead-time ramp nodes. EN is always low in IDLE, so BIAS_EN never falls while EN is high. TX_EN rising or SLEEP falling leaves OFF, raises BIAS_EN and runs the precharge count again before any burst. The reset state is OFF. The SLEEP synchroniser resets to asserted, so that BIAS_EN does not pulse when a reset is released in sleep. Otherwise BIAS_EN rises on the fifth clock edge after RST_N is released.

| state | BIAS_EN | RST | EN | READY | leaves for |
|---|---|---|---|---|---|
| OFF (reset and sleep) | low | high | low | low | IDLE on TX_EN high or SLEEP low, loading the precharge count |
| IDLE | high | high | low | low | OFF on SLEEP high with TX_EN low, START on TX_EN high once the count is out |
| START | high | low | low | low | SETTLE after the start count, STOP on TX_EN low |
| SETTLE | high | low | high | low | ON after the settling count, STOP on TX_EN low |
| ON | high | low | high | high | STOP on TX_EN low |
| STOP | high | low | low | low | IDLE after the stop count, loading the holdoff count |

| count | cycles | at 50 MHz | at 10 MHz |
|---|---|---|---|
| precharge, BIAS_EN high to the start | 50000 | 1.0 ms | 5.0 ms |
| holdoff, EN low to the start | 16384 | 328 us | 1.64 ms |
| start, RST low to EN high | 4 | 80 ns | 0.4 us |
| settling, EN high to READY high | 512 | 10.24 us | 51.2 us |
| stop, EN low to RST high | 4 | 80 ns | 0.4 us |

Both waits end at the start, so EN rises at the earliest 50004 cycles after BIAS_EN and 16388 cycles after its own fall. A TX_EN edge reaches the outputs 2 to 3 cycles later through its synchroniser. The counts share one counter of $clog2 of the longest count, 16 bits.

Every output is a register. EN and READY are cleared asynchronously by the reset. RST is set and BIAS_EN cleared on the first clock edge after the reset is asserted, so on a reset in the middle of a burst both move after EN has fallen. Every output is therefore known one clock cycle after the reset is asserted, provided the clock runs.

## Counts

The keeper's transistor runs at tt, ss_cold and ff_hot (the keeper cell's own runs, not repeated here) bring the load from 0 V within 25 mV of its final level after 650 to 700 us, and take the 0.1 V left by a burst under 25 mV in about 330 us. The precharge count of 1.0 ms covers the first with margin. The holdoff of 16384 cycles, 328 us, ends close to the second, which leaves the load within 50 mV, the limit that the bench holds at every EN rise. With the keeper's tt legs the model gets within 25 mV of VDDH/2 from 0 V after 666 us, and takes a 116 mV excursion after a burst under 25 mV in 216 us (the 50 MHz bench run below). A slower clock only lengthens the counts.

The settling count covers the loop's own start-up, from EN to a steady carrier. `make logic-settling` runs the model of both halves with the bench line (benches/logic/settling.sp, in build/logic/settling). Every filter starts at 0 V, the keepers hold it for 1 ms, and EN rises. It runs once with the model's typical parameters and once with a slow card scaled by the ss_cold spreads of GISOD architecture (Loop). That card has 1.35 times the loop delay, resistors 1.14 times (the keeper's legs too) and capacitors 1.11 times their typical values (τg 1.26 times), and a GBW of 60 MHz. SW edges fall on time steps of at most 2 ns, so the periods are compared within 2%, five times that share of a period.

| model card | first SW edge after EN | periods within 2% after EN | idle period | load common mode at EN | at the end | largest ring about the end level |
|---|---|---|---|---|---|---|
| typical | 0.00 us | 2.23 us | 475.0 ns | −5.6 mV | −36.6 mV | −26.5 mV |
| slow | 0.00 us | 2.46 us | 636.6 ns | −7.8 mV | −30.0 mV | −16.6 mV |

The common mode is averaged over four carrier periods, which takes out the ripple that both halves put on the loads in phase. The first edge comes at once, because the op-amp leaves RST 25 mV above X and so above XREF. The loop itself sets the load common mode a little below VDDH/2, because the model's Rf over Rin plus the DAC's 1 kohm is 4.86 rather than 5 (the typical card), so the step at EN is the difference between the keeper's level and the loop's. 512 cycles at 50 MHz give 10.24 us, 4.2 times the slow card's start-up, and also span the differential settling of the 300 kHz output filter. These figures come from the model, not from transistors.

## Bench

The self-checking bench (tools/logic_bench.py) runs gisod_seq in Icarus through ngspice's d_cosim, packed into one input and one output vector (benches/logic/seq_cosim.sv), around both halves of the Verilog-A model with the bench DAC, line filter and line (benches/logic/driver.spice). The bench compiles the RTL and the model afresh in its run folder, so nothing is reused between runs.

- The clock runs inside the wrapper, compiled once for each clock, and first rises half a period after time zero. An analog clock made ngspice take about 20 time steps a cycle (68 s and 1.09 million points for 1 ms of idle at 50 MHz). With the clock in Icarus the idle phases take 50 ns steps.
- The inputs change at seeded random phases of the clock. EN, RST and BIAS_EN reach the model through 1 ns edges behind 1 kohm.
- BIAS_EN switches a 10 uA source into each IREF of the model, with 5 Mohm and 2 pF on the pin. The model's IREF loads it as a diode (0.67 V at 10 uA with the tt card), and without it neither the loop nor the keeper runs and the op-amp lets go of Y. XREF is the gisod_xref equation behind its 16.2 kohm and MIM while half A's current flows, and 10/11 of VCM without it.
- Every filter starts at 0 V, as at power-up.
- The model bounds its own time step to 2 ns only while its bridge is enabled, so the bursts keep the switching benches' resolution and the precharge and sleep phases run with long steps.
- d_cosim cannot take back a time step once Icarus has run through it. It hands each output on 60 ns after the clock edge, longer than the longest step of 50 ns, and the checker reads the inputs 60 ns earlier than the outputs. Any time reversal or other warning in the log fails the bench.

| clock | cases, in order, each from where the last one left the sequencer |
|---|---|
| 50 MHz | power-on reset with TX_EN high inside it, then the precharge; a transmit burst; TX_EN dropped during the settling count; TX_EN toggling with a 10 us gap, then pulses of 4 us, 30 ns and 100 ns inside the holdoff; 1 ms of sleep, woken by SLEEP, then a burst; a sleep, then TX_EN rising 400 us into the precharge; a sleep woken by TX_EN, a burst, and back to sleep; RST_N asserted mid-burst with TX_EN held, so a precharge runs before the next burst |
| 10 MHz | power-on reset, then the precharge; a transmit burst; TX_EN dropped during the settling count; RST_N asserted mid-burst with TX_EN held |

The checker (gisod_measure/sequence.py) reads the run and counts failed checks:

- every output sits at a rail from one clock period after the first clock edge;
- in reset, EN and READY are low, and RST is high and BIAS_EN low from one cycle in;
- RST and EN are never high together, and RST never rises while EN is high;
- EN is never high while BIAS_EN is low, and BIAS_EN never falls while EN is high;
- EN rises no sooner than 50000 cycles after BIAS_EN last rose, and no sooner than 16384 cycles after EN last fell;
- each load node sits within 50 mV of VDDH/2 whenever EN rises;
- neither half switches while EN is low, once 100 ns of turn-off have passed;
- READY is high only while each half has switched in the last microsecond, and only while EN is high;
- EN rises 2 to 8 cycles after RST falls, READY rises exactly 512 cycles after EN, and RST rises 2 to 8 cycles after EN falls;
- EN and READY fall together, within 1 to 4 cycles of TX_EN falling or at a reset;
- EN rises within 14 cycles of the moment that TX_EN, the precharge and the holdoff all allow it;
- BIAS_EN falls only in a reset or with SLEEP high and TX_EN low, rises only with RST_N high and SLEEP low or TX_EN high, and follows each within 14 cycles;
- each case shows its expected numbers of READY and EN pulses.

The reset test (benches/logic/seq_reset.sv) runs gisod_seq alone in Icarus at 50 MHz with the real counts. RST_N falls from unknown before the first clock edge, then is released and asserted again 30 times at seeded random cycles and phases, each release up to 80000 cycles long, while TX_EN and SLEEP change at random. From the first clock edge on, every unknown or floating bit of EN, RST, READY and BIAS_EN is counted at each falling clock edge. The log states how many resets fell in a burst and in sleep.

## Flow

flow/run.sh runs the stock OpenROAD flow ($FLOW_HOME, platform sky130hd) through its finish and drc targets into build/flow. The flow's own lvs target fails as installed and is not made. The clock is 50 MHz with 20% of the period as input and output delay on every port, and every path is derated by 5% (early 0.95, late 1.05). CORNERS is slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V), with a hold margin of 0.2 ns. The die is 80 by 80 um so that the stock power grid lands on it. The flow bench reads the slack and violation counts from the flow's metrics and KLayout report, and fails if a report is missing or unreadable, or if the final constraints lack either corner or the derate.

## Results

Each figure below was made on this machine by the command named beside it.

| figure | value | source | run |
|---|---|---|---|
| logic.failures | 0 | model | the logic bench in the clean-clone CI run of 636ab59 (`signoff run signoff/gisod.toml`) |
| logic.reset_unknowns | 0 (1144829 cycles over 30 releases, 4 resets in a burst and 2 in sleep) | RTL | same run |
| load nodes from VDDH/2 when EN rises | −3.7 to −14.2 mV at 50 MHz (worst at the second burst, which starts at the end of a holdoff), −3.7 mV at 10 MHz | model | same run |
| largest load common-mode excursion in the 20 us after EN falls | 140 mV | model | same run |
| EN rise after BIAS_EN, after its own fall (least) | 50004 and 16388 cycles | model | same run |
| flow.setup_slack_ns | 9.82 (slow corner) | routed layout | `make flow`, then `signoff sim signoff/gisod.toml flow --corner tt` |
| flow.hold_slack_ns | 0.200 (fast corner) | routed layout | same run |
| flow.violations | 0 (router DRC, antenna, slew, capacitance, fanout, KLayout DRC) | routed layout | same run |
| cells | 227 standard cells (46 of them taps), 32 flip-flops, 1982 um² | routed layout | `make flow` |

With the planted fault tests/faults/seq_ready_with_en.patch (READY raised with EN) applied to a copy, the logic bench (tools/logic_bench.py in the copy) reads 21 failed checks in the clean-clone CI run of 636ab59, so logic_bench fails.

The bench's step and latency were checked once by hand, on a copy of tools/logic_bench.py with a longest step of 10 ns and a latency of 15 ns. It read no failed check, the same cycle counts at every EN rise, and the load nodes within 0.3 mV of the run above when EN rose. It took 166 s and wrote 260 MB of raw files.

The model bench (`signoff sim signoff/gisod.toml model --corner C`) characterises the keeper from a DC run of gisod_keep with EN low and the bench current on, SW held at a quarter and at three quarters of VDDH. The model card takes both legs, and the model's idle frequency stays within 2.2% of the transistors' (the clean-clone CI run of 636ab59).

| corner | keeper top leg | bottom leg | keeper alone holds SW at | IREF at 10 uA | model idle frequency | transistors | error |
|---|---|---|---|---|---|---|---|
| tt | 39.69 kohm | 46.17 kohm | 2.689 V | 0.666 V | 2.111 MHz | 2.118 MHz | 0.30% |
| ss_cold | 43.46 kohm | 50.57 kohm | 2.420 V | 0.718 V | 1.714 MHz | 1.678 MHz | 2.17% |
| ff_hot | 35.33 kohm | 41.08 kohm | 2.957 V | 0.623 V | 2.642 MHz | 2.640 MHz | 0.08% |

The keeper alone sits above VDDH/2, and Rf's pull towards XREF brings SW to VDDH/2 (2.497 V at tt, worked by hand from these legs, Rf and XREF). The transistor figures come from the schematic with the extracted core.

![Sequencer around the model at 50 MHz](sequencer_burst.png)

The plot is the whole 50 MHz bench run on the model, from the clean-clone CI run of 636ab59 (`python3 tools/plot_logic.py build/signoff/gisod/spec/logic/tt/logic_50mhz.raw doc/sequencer_burst.png 0 10130`). LOADP rises through the first precharge and sags in each sleep. SW is clipped, because it swings a body diode beyond the rails when EN falls.

## Run time

| run | wall time | CPU time |
|---|---|---|
| logic bench, both clocks and the reset test (`signoff sim ... logic`) | 46 s | 47 s (33 s user, 13 s system) |
| 50 MHz cosimulation, 10.1 ms, its deck from that run by hand | 21 s | 21 s |
| 10 MHz cosimulation, 15.2 ms, likewise | 23 s | 23 s |
| reset test alone in Icarus | 7 s | 7 s |
| make flow (synthesis to KLayout DRC, one thread), two runs | 129 to 152 s | 129 to 151 s |
| make logic-settling | 3 s | 3 s |
| model bench, one corner | 77 to 81 s | 77 to 80 s |

The cosimulations write raw files of 30 MB (50 MHz) and 39 MB (10 MHz) into the run folder.
