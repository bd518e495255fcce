import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from gisod_measure.describing import (first_order_loop, hd3_dbc, lc_transfer,  # noqa: E402
                                      limit_cycle_frequency)
from gisod_measure.measure import MeasurementError, coherent_spectrum, signed_gain  # noqa: E402
from gisod_measure.raw import RawFileError  # noqa: E402
from model_bench import DAC_OHM, DAC_PK, BenchError, model_card, run_model  # noqa: E402

CONFIG = "signoff/gisod.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
VDDH = {"tt": 5.0, "ss_cold": 4.5, "ff_hot": 5.5}
TONES_KHZ = [35, 50, 70, 100, 125, 150]
SETTLING = 10e-6
PERIODS = 5
LIMIT_DBC = {"tt": -45.0, "ss_cold": -40.0, "ff_hot": -40.0}
COMMAND = "make hd3-sweep"
BENCH_FIGURES = ["freq_mhz", "transistor_freq_mhz", "freq_error_pct", "model_delay_ns",
                 "tau_g_ns", "opamp_gbw_mhz"]


class SweepError(RuntimeError):
    pass


def characterise(out, jobs):
    cmd = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS), "-j", str(jobs),
           "--out", str(out)]
    print(" ".join(cmd), flush=True)
    done = subprocess.run(cmd, cwd=ROOT)
    # 1 is a missed row, which the table shows; the run folders are read either way
    if done.returncode not in (0, 1):
        raise SweepError(f"{' '.join(cmd)} exited with {done.returncode}")


def bench_figures(folder):
    """The model bench's printed figures at one corner, the first of each name."""
    log = folder / "command.log"
    if not log.is_file():
        raise SweepError(f"{log} is missing")
    text = log.read_text(errors="replace")
    values = {}
    for name in BENCH_FIGURES:
        hits = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if not hits:
            raise SweepError(f"{log} prints no {name}")
        values[name] = [float(hit) for hit in hits]
    return values


def tone_run(folder, work, card, tone_hz):
    stop = SETTLING + PERIODS / tone_hz
    waves = run_model(work, folder / "header.spice", folder / "cells.spice", card,
                      f"tone_{tone_hz / 1e3:g}k", DAC_PK, tone_hz, stop,
                      ["loadp", "loadn", "dacp", "dacn"])
    load = coherent_spectrum(waves["time"], waves["loadp"] - waves["loadn"], tone_hz, SETTLING,
                             PERIODS)
    dac = coherent_spectrum(waves["time"], waves["dacp"] - waves["dacn"], tone_hz, SETTLING,
                            PERIODS)
    return abs(load.fundamental), signed_gain(load.fundamental, dac.fundamental), load.hd3_dbc


def describing(parameters, vddh, tones_hz):
    """Idle frequency and HD3 at the load for each tone, from the model's parameters."""
    rf = parameters["rf1"] + parameters["rf2"]
    tau_g = parameters["cpole"] * parameters["rf1"] * parameters["rf2"] / rf
    f1, f1g = first_order_loop(tau_g, parameters["delay"], parameters["gbw"])
    f0 = limit_cycle_frequency(f1g)
    swing = rf / (parameters["rin"] + DAC_OHM) * DAC_PK / (vddh / 2)
    hd3 = []
    for tone in tones_hz:
        at_sw = hd3_dbc(swing, tone, f0, f1, lambda n, w: np.real(f1g(1j * n * w)),
                        compensated=False)
        hd3.append(at_sw + 20 * math.log10(abs(lc_transfer(3 * tone)) / abs(lc_transfer(tone))))
    return f0, hd3


def write_table(path, results, out):
    lines = ["# HD3 sweep on the model", "",
             f"Made by `{COMMAND}` (tools/hd3_sweep.py), which characterises the blocks at each "
             f"corner with `signoff sim {CONFIG} model --out {out.relative_to(ROOT)}` and then "
             "runs two Verilog-A halves (model/gisod_half.va) with the bench LC filter and the "
             "100 ohm line. The DAC drives 0.6 V peak differential at every tone, and HD3 is read "
             "at the load over five tone periods after 10 us of settling (the tone bench on the "
             "transistors settles for 5 us). Every figure "
             "here comes from the model or from the describing function, except the transistor "
             "idle frequency, which is the model bench's short idle run on the schematic with the "
             "extracted core.", "",
             "A point above the specification's limit (-45 dBc at tt, -40 dBc at the other "
             "corners) is marked **over**.", "",
             "The describing-function (DF) figures use the same parameters. The idle frequency is "
             "where the integrator, the op-amp's pole, the filter-divider's pole and the loop "
             "delay reach -180 degrees (Design of a Switching xDSL Line Driver in a Submicron "
             "High Voltage Technology, section 3.2.5). HD3 follows the first-order loop of "
             "section 3.3.1 (equation 3.46), with the series summed numerically because G(s) "
             "here holds a delay, and with the carrier held at the DF idle frequency. The LC "
             "filter's loss at the third harmonic is added, so both columns are at the load. "
             "Summing the series also corrects the sign of the x term of B5 in the thesis, so the "
             "184 of its equation 3.58 reads 56.", "",
             "## Model against the describing function", "",
             "| corner | model idle (MHz) | transistor idle (MHz) | error (%) | DF idle (MHz) "
             "| model HD3 at 100 kHz (dBc) | DF HD3 at 100 kHz (dBc) |",
             "|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        bench = result["bench"]
        hundred = TONES_KHZ.index(100)
        lines.append(f"| {corner} | {bench['freq_mhz'][0]:.3f} | "
                     f"{bench['transistor_freq_mhz'][0]:.3f} | "
                     f"{max(bench['freq_error_pct']):.2f} | {result['df_f0'] / 1e6:.3f} | "
                     f"{result['hd3'][hundred]:.1f} | {result['df_hd3'][hundred]:.1f} |")
    lines += ["", "## Sweep", "",
              "| tone (kHz) | " + " | ".join(f"{corner} model (dBc) | {corner} DF (dBc)"
                                             for corner in results) + " |",
              "|---|" + "---|---|" * len(results)]
    for index, tone in enumerate(TONES_KHZ):
        cells = []
        for corner, result in results.items():
            value = result["hd3"][index]
            mark = " **over**" if value > LIMIT_DBC[corner] else ""
            cells += [f"{value:.1f}{mark}", f"{result['df_hd3'][index]:.1f}"]
        lines.append(f"| {tone} | " + " | ".join(cells) + " |")
    lines += ["", "## Parameters", "",
              "| corner | tau_g (ns) | loop delay (ns) | op-amp GBW (MHz) | load at 100 kHz "
              "(V peak differential) | gain at 100 kHz |", "|---|---|---|---|---|---|"]
    for corner, result in results.items():
        bench = result["bench"]
        hundred = TONES_KHZ.index(100)
        lines.append(f"| {corner} | {bench['tau_g_ns'][0]:.1f} | {bench['model_delay_ns'][0]:.2f} "
                     f"| {bench['opamp_gbw_mhz'][0]:.1f} | {result['vload'][hundred]:.3f} | "
                     f"{result['gain'][hundred]:.3f} |")
    over = [f"{corner} at {tone} kHz" for corner, result in results.items()
            for tone, value in zip(TONES_KHZ, result["hd3"]) if value > LIMIT_DBC[corner]]
    lines += ["", "Points over the limit: " + (", ".join(over) if over else "none") + "."]
    path.write_text("\n".join(lines) + "\n")


def write_plot(path, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    colours = {"tt": "tab:blue", "ss_cold": "tab:red", "ff_hot": "tab:green"}
    for corner, result in results.items():
        colour = colours[corner]
        axes.plot(TONES_KHZ, result["hd3"], "o-", color=colour, label=f"{corner} model")
        axes.plot(TONES_KHZ, result["df_hd3"], "--", color=colour, label=f"{corner} DF")
        over = [(tone, value) for tone, value in zip(TONES_KHZ, result["hd3"])
                if value > LIMIT_DBC[corner]]
        if over:
            axes.plot(*zip(*over), "x", color="black", markersize=12, markeredgewidth=2)
    axes.axhline(-45, color="grey", linewidth=0.8)
    axes.axhline(-40, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("tone (kHz), 0.6 V peak differential from the DAC")
    axes.set_ylabel("HD3 at the load (dBc)")
    axes.set_title("GISOD model HD3 sweep (x: over the limit)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="HD3 sweep of the model at the three corners")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/signoff/hd3_sweep")
    arguments = parser.parse_args()
    out = (ROOT / arguments.out).resolve()

    try:
        characterise(out, arguments.jobs)
        os.environ["SPICE_USERINIT_DIR"] = str(out / "spice")
        results = {}
        for corner in CORNERS:
            folder = out / "spec" / "model" / corner
            parameters_file = folder / "model_parameters.json"
            if not parameters_file.is_file():
                raise SweepError(f"{parameters_file} is missing; the model bench failed at {corner}")
            parameters = json.loads(parameters_file.read_text())
            card = model_card(parameters)
            work = out / "sweep" / corner
            work.mkdir(parents=True, exist_ok=True)
            runs = [tone_run(folder, work, card, tone * 1e3) for tone in TONES_KHZ]
            df_f0, df_hd3 = describing(parameters, VDDH[corner], [tone * 1e3 for tone in TONES_KHZ])
            results[corner] = {"bench": bench_figures(folder), "vload": [run[0] for run in runs],
                               "gain": [run[1] for run in runs], "hd3": [run[2] for run in runs],
                               "df_f0": df_f0, "df_hd3": df_hd3}
            print(f"{corner}: " + ", ".join(f"{tone} kHz {run[2]:.1f} dBc"
                                            for tone, run in zip(TONES_KHZ, runs)), flush=True)
        write_table(ROOT / "doc" / "hd3_sweep.md", results, out)
        write_plot(ROOT / "doc" / "hd3_sweep.png", results)
    except (SweepError, BenchError, MeasurementError, RawFileError, OSError, ValueError,
            KeyError) as error:
        print(f"hd3 sweep: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
