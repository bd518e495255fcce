#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gisod_measure.raw import RawFileError  # noqa: E402
from gisod_measure.sequence import (HOLDOFF_CYCLES, PRECHARGE_CYCLES,  # noqa: E402
                                    SETTLE_CYCLES, Case, SequenceError, check_run)
from gisod_measure.sequence import reset_unknowns as reset_count  # noqa: E402

VDD = 1.8
VDDH = 5.0
SEED = 11
STEP_S = 2e-9  # first time step
MAX_STEP_S = 50e-9  # longest time step, while nothing switches
# d_cosim cannot take back a time step once Icarus has run through it, and it cuts the step back
# to any output that Icarus makes inside it, which left Icarus ahead of ngspice. Each output is
# therefore handed on a fixed latency after the clock edge, longer than any time step.
LATENCY_S = 60e-9
TIMEOUT_S = 1800

RTL = ROOT / "rtl" / "gisod_seq.sv"
LOGIC = ROOT / "benches" / "logic"
MODEL = ROOT / "model" / "gisod_half.va"
INPUTS = ("rst_n", "tx_en", "sleep")
SAVED = "en rst ready bias_en tx_en rst_n sleep swa swb loadp loadn"

DECK = """GISOD sequencer around the driver model, {title}
.param vdd={vdd} vddh={vddh}
.model gisod_half_va gisod_half
.include {root}/benches/board.spice
.include {root}/benches/logic/driver.spice

* INPUTS
* The clock runs inside the sequencer's wrapper and first rises half a period after time zero. The
* inputs change at seeded random phases of it, because the microcontroller's are asynchronous.
vrst_n rst_n 0 pwl({rst_n})
vtx_en tx_en 0 pwl({tx_en})
vsleep sleep 0 pwl({sleep})

* SEQUENCER
.model sense adc_bridge(in_low={threshold} in_high={threshold} rise_delay=100p fall_delay=100p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={latency}
asense [rst_n tx_en sleep] [rst_n_d tx_en_d sleep_d] sense
aseq [rst_n_d tx_en_d sleep_d] [en_d rst_d ready_d bias_en_d] sequencer
adrive [en_d rst_d ready_d bias_en_d] [en_source rst_source ready bias_en_source] drive

* EN, RST AND BIAS_EN
* 1 ns edges behind 1 kohm, as on the whole-driver benches
ren en_source en 1k
rrst rst_source rst 1k
rbias bias_en_source bias_en 1k
rready ready 0 1meg

* POWER-UP
* The filter starts uncharged
.ic v(loadp)=0 v(loadn)=0 v(swa)=0 v(swb)=0

.control
set num_threads=1
pre_osdi {osdi}
save {saved}
tran {step} {stop} 0 {max_step}
write {raw} {saved}
.endc
.end
"""


class BenchError(RuntimeError):
    pass


# CASES
# Each step is (duration, RST_N, TX_EN, SLEEP), and each case names the READY and EN rises it must
# show. A case that ends with TX_EN low waits out the holdoff, so the next one can start at once.
def cases_50mhz(precharge, holdoff, settle):
    burst = settle + 15e-6
    fast = [(4e-6, 1, 1, 0), (1e-6, 1, 0, 0)] * 3
    fast += [(30e-9, 1, 1, 0), (1e-6, 1, 0, 0), (100e-9, 1, 1, 0), (holdoff, 1, 0, 0)]
    return [
        ("power-on reset, TX_EN high inside it, then the precharge",
         [(1e-6, 0, 0, 0), (1e-6, 0, 1, 0), (1e-6, 0, 0, 0), (precharge + 20e-6, 1, 0, 0)], 0, 0),
        ("transmit burst", [(burst, 1, 1, 0), (holdoff + 10e-6, 1, 0, 0)], 1, 1),
        ("TX_EN dropped during the settling count",
         [(settle / 2, 1, 1, 0), (holdoff + 10e-6, 1, 0, 0)], 0, 1),
        ("TX_EN toggling, with a 10 us gap and faster than the settling count",
         [(burst, 1, 1, 0), (10e-6, 1, 0, 0), (holdoff + burst, 1, 1, 0), (5e-6, 1, 0, 0)] + fast,
         2, 2),
        ("sleep, woken by SLEEP, then a burst",
         [(1e-3, 1, 0, 1), (precharge + 20e-6, 1, 0, 0), (burst, 1, 1, 0),
          (holdoff + 10e-6, 1, 0, 0)], 1, 1),
        ("sleep, then TX_EN rising during the precharge",
         [(100e-6, 1, 0, 1), (400e-6, 1, 0, 0), (precharge - 400e-6 + burst, 1, 1, 0),
          (holdoff + 10e-6, 1, 0, 0)], 1, 1),
        ("sleep woken by TX_EN, and back to sleep after the burst",
         [(200e-6, 1, 0, 1), (precharge + burst, 1, 1, 1), (200e-6, 1, 0, 1),
          (precharge + 10e-6, 1, 0, 0)], 1, 1),
        ("RST_N asserted mid-burst",
         [(settle + 8e-6, 1, 1, 0), (2e-6, 0, 1, 0), (precharge + burst, 1, 1, 0),
          (holdoff + 10e-6, 1, 0, 0)], 2, 2),
    ]


def cases_10mhz(precharge, holdoff, settle):
    burst = settle + 10e-6
    return [
        ("power-on reset, then the precharge",
         [(2e-6, 0, 0, 0), (precharge + 20e-6, 1, 0, 0)], 0, 0),
        ("transmit burst", [(burst, 1, 1, 0), (holdoff + 10e-6, 1, 0, 0)], 1, 1),
        ("TX_EN dropped during the settling count",
         [(settle / 4, 1, 1, 0), (holdoff + 10e-6, 1, 0, 0)], 0, 1),
        ("RST_N asserted mid-burst",
         [(settle + 8e-6, 1, 1, 0), (2e-6, 0, 1, 0), (precharge + burst, 1, 1, 0),
          (holdoff + 10e-6, 1, 0, 0)], 2, 2),
    ]


CLOCKS = [("50mhz", 20e-9, cases_50mhz), ("10mhz", 100e-9, cases_10mhz)]


def timeline(period, case_steps, generator):
    """PWL points of each input, and the window of each case."""
    points = {name: [] for name in INPUTS}
    cases = []
    moment = 0.0
    for name, steps, ready_rises, en_rises in case_steps:
        start = moment
        for duration, *levels in steps:
            # Each step starts at its own phase of the clock
            edge = moment + generator.uniform(0.05, 0.95) * period if moment else 0.0
            for input_name, level in zip(INPUTS, levels):
                points[input_name].append((edge, level))
            moment += duration
        cases.append(Case(name, start, moment, ready_rises, en_rises))
    return points, cases, moment + period


def pwl(points, vdd):
    text = []
    level = points[0][1]
    text.append(f"0 {level * vdd:g}")
    for moment, new in points[1:]:
        if new != level:
            text.append(f"{moment:.12g} {level * vdd:g} {moment + 1e-9:.12g} {new * vdd:g}")
            level = new
    return " ".join(text)


# BUILD
def run(command, folder, log_name):
    log = folder / log_name
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed (exit {result.returncode}), "
                         f"see {log}")
    return log.read_text()


def build(folder):
    for label, period, _ in CLOCKS:
        run(["iverilog", "-g2012", "-Wall", "-s", "seq_cosim",
             f"-Pseq_cosim.HALF_PERIOD_NS={period / 2 * 1e9:g}", "-o", f"seq_cosim_{label}.vvp",
             str(RTL), str(LOGIC / "seq_cosim.sv")], folder, f"iverilog_cosim_{label}.log")
    run(["iverilog", "-g2012", "-Wall", "-s", "seq_reset", "-o", "seq_reset.vvp",
         str(RTL), str(LOGIC / "seq_reset.sv")], folder, "iverilog_reset.log")
    run(["openvaf", str(MODEL), "-o", str(folder / "gisod_half.osdi")], folder, "openvaf.log")
    if not (folder / "gisod_half.osdi").is_file():
        raise BenchError("OpenVAF wrote no gisod_half.osdi")


# RESET TEST
def reset_unknowns(folder):
    return reset_count(run(["vvp", "-n", "seq_reset.vvp"], folder, "seq_reset.log"))


# COSIMULATION
def cosimulate(folder, label, period, case_builder, generator):
    settle = SETTLE_CYCLES * period
    points, cases, stop = timeline(period, case_builder(PRECHARGE_CYCLES * period,
                                                        HOLDOFF_CYCLES * period, settle),
                                   generator)
    raw = folder / f"logic_{label}.raw"
    deck = DECK.format(title=f"{1e-6 / period:g} MHz clock", vdd=VDD, vddh=VDDH, root=ROOT,
                       rst_n=pwl(points["rst_n"], VDD), tx_en=pwl(points["tx_en"], VDD),
                       sleep=pwl(points["sleep"], VDD), threshold=VDD / 2,
                       vvp=folder / f"seq_cosim_{label}.vvp", osdi=folder / "gisod_half.osdi",
                       latency=LATENCY_S, saved=SAVED, step=STEP_S, stop=stop,
                       max_step=MAX_STEP_S, raw=raw)
    deck_path = folder / f"logic_{label}.sp"
    deck_path.write_text(deck)
    if raw.exists():
        raw.unlink()
    log = run(["ngspice", "-b", deck_path.name], folder, f"logic_{label}.log")
    if re.search(r"error|simulation(s)? aborted|timestep too small|behind vtime|warning", log,
                 re.IGNORECASE):
        raise BenchError(f"ngspice reported an error, see {folder / f'logic_{label}.log'}")
    return check_run(raw, VDD, VDDH, period, cases, LATENCY_S)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run")
    folder.mkdir(parents=True, exist_ok=True)
    generator = np.random.default_rng(SEED)
    try:
        build(folder)
        unknowns = reset_unknowns(folder)
        failures = []
        for label, period, case_builder in CLOCKS:
            for line in cosimulate(folder, label, period, case_builder, generator):
                failures.append(f"{label}: {line}")
    except (BenchError, RawFileError, SequenceError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for line in failures:
        print(f"failed: {line}")
    print(f"failures = {len(failures)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
