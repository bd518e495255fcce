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
from gisod_measure.sequence import SETTLE_CYCLES, Case, SequenceError, check_run  # noqa: E402
from gisod_measure.sequence import reset_unknowns as reset_count  # noqa: E402

VDD = 1.8
VDDH = 5.0
SEED = 11
STEP_S = 2e-9  # output grid of the cosimulation
TIMEOUT_S = 600

RTL = ROOT / "rtl" / "gisod_seq.sv"
LOGIC = ROOT / "benches" / "logic"
MODEL = ROOT / "model" / "gisod_half.va"

DECK = """GISOD sequencer around the driver model, {title}
.param vdd={vdd} vddh={vddh}
.model gisod_half_va gisod_half
.include {root}/benches/board.spice
.include {root}/benches/logic/driver.spice

* CLOCK AND INPUTS
* The inputs change at seeded random phases of the clock, because the microcontroller's are asynchronous
vclk clk 0 pulse(0 {{vdd}} {half_period} 1n 1n {pulse_width} {period})
vrst_n rst_n 0 pwl({rst_n})
vtx_en tx_en 0 pwl({tx_en})

* SEQUENCER
.model sense adc_bridge(in_low={threshold} in_high={threshold} rise_delay=100p fall_delay=100p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"]
asense [clk rst_n tx_en] [clk_d rst_n_d tx_en_d] sense
aseq [clk_d rst_n_d tx_en_d] [en_d rst_d ready_d] sequencer
adrive [en_d rst_d ready_d] [en_source rst_source ready] drive

* EN AND RST
* 1 ns edges behind 1 kohm, as on the whole-driver benches
ren en_source en 1k
rrst rst_source rst 1k
rready ready 0 1meg

.options interp
.control
set num_threads=1
pre_osdi {osdi}
save en rst ready tx_en rst_n swa swb
tran {step} {stop}
write {raw} en rst ready tx_en rst_n swa swb
.endc
.end
"""


class BenchError(RuntimeError):
    pass


# CASES
def cases_50mhz(settle):
    toggling = [(4e-6, 1, 1), (1e-6, 1, 0)] * 6
    toggling += [(30e-9, 1, 1), (1e-6, 1, 0), (100e-9, 1, 1), (3e-6, 1, 0)]
    return [
        ("power-on reset, TX_EN high inside it",
         [(1e-6, 0, 0), (1e-6, 0, 1), (1e-6, 0, 0), (2e-6, 1, 0)], 0),
        ("transmit burst", [(settle + 15e-6, 1, 1), (5e-6, 1, 0)], 1),
        ("TX_EN dropped during the settling count", [(settle / 2, 1, 1), (5e-6, 1, 0)], 0),
        ("TX_EN toggling faster than the settling count", toggling, 0),
        ("RST_N asserted mid-burst",
         [(settle + 8e-6, 1, 1), (2e-6, 0, 1), (3e-6, 1, 1), (5e-6, 1, 0)], 1),
    ]


def cases_10mhz(settle):
    return [
        ("power-on reset", [(2e-6, 0, 0), (2e-6, 1, 0)], 0),
        ("transmit burst", [(settle + 10e-6, 1, 1), (5e-6, 1, 0)], 1),
        ("TX_EN dropped during the settling count", [(settle / 4, 1, 1), (5e-6, 1, 0)], 0),
        ("RST_N asserted mid-burst",
         [(settle + 8e-6, 1, 1), (2e-6, 0, 1), (3e-6, 1, 1), (5e-6, 1, 0)], 1),
    ]


CLOCKS = [("50mhz", 20e-9, cases_50mhz), ("10mhz", 100e-9, cases_10mhz)]


def timeline(period, case_steps, generator):
    """PWL points of RST_N and TX_EN, and the window of each case."""
    points = {"rst_n": [], "tx_en": []}
    cases = []
    moment = 0.0
    for name, steps, ready_rises in case_steps:
        start = moment
        for duration, rst_n, tx_en in steps:
            # Each step starts at its own phase of the clock
            edge = moment + generator.uniform(0.05, 0.95) * period if moment else 0.0
            points["rst_n"].append((edge, rst_n))
            points["tx_en"].append((edge, tx_en))
            moment += duration
        cases.append(Case(name, start, moment, ready_rises))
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
    run(["iverilog", "-g2012", "-Wall", "-s", "seq_cosim", "-o", "seq_cosim.vvp",
         str(RTL), str(LOGIC / "seq_cosim.sv")], folder, "iverilog_cosim.log")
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
    points, cases, stop = timeline(period, case_builder(settle), generator)
    raw = folder / f"logic_{label}.raw"
    deck = DECK.format(title=f"{1e-6 / period:g} MHz clock", vdd=VDD, vddh=VDDH, root=ROOT,
                       half_period=period / 2, pulse_width=period / 2 - 1e-9, period=period,
                       rst_n=pwl(points["rst_n"], VDD), tx_en=pwl(points["tx_en"], VDD),
                       threshold=VDD / 2, vvp=folder / "seq_cosim.vvp",
                       osdi=folder / "gisod_half.osdi", step=STEP_S, stop=stop, raw=raw)
    deck_path = folder / f"logic_{label}.sp"
    deck_path.write_text(deck)
    if raw.exists():
        raw.unlink()
    log = run(["ngspice", "-b", deck_path.name], folder, f"logic_{label}.log")
    if re.search(r"^\s*error|simulation(s)? aborted|timestep too small", log,
                 re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice reported an error, see {folder / f'logic_{label}.log'}")
    return check_run(raw, VDD, VDDH, period, cases)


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
