import argparse
import csv
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gisod_measure import coherent_spectrum, load_vectors  # noqa: E402
from gisod_measure.post import READY_S, TONE_HZ, TONE_PERIODS, TONE_SETTLED_S  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gisod.toml"
TONE_START = TONE_SETTLED_S  # the tone bench's own window
IDLE_WINDOW = 2e-6  # last part of the idle run, a few carrier periods
OFFSET_LIMIT_MV = 50.0
CORNERS = ["tt", "ss_cold", "ff_hot"]
SOURCE_NOTE = "gisod_comp, gisod_drv and gisod_bias extracted, other cells schematic"


class PlotError(RuntimeError):
    pass


# FIGURES

def save(figure, image, footer):
    figure.text(0.01, 0.005, footer, fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(image)
    plt.close(figure)


# SIMULATION

def run_bench(bench, at=None):
    out = Path("build/signoff") / f"plots_{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--out", str(out)]
    if at:
        command += ["--at", at]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(result.stdout, end="")
    if result.returncode != 0:
        print(result.stderr, end="", file=sys.stderr)
        raise PlotError(f"{' '.join(command)} failed with status {result.returncode}")
    print(f"{bench}: {seconds:.0f} CPU seconds at tt (signoff sim, every run of the bench)")
    return ROOT / out


def raw_file(run_folder, bench, corner="tt"):
    matches = sorted((Path(run_folder) / "spec" / bench).glob(f"{corner}/{bench}.raw"))
    if len(matches) != 1:
        raise PlotError(f"{len(matches)} raw files of {bench} at {corner} under {run_folder}, "
                        f"one expected")
    return matches[0]


# IDLE WAVEFORMS

def plot_idle(run_folder, image):
    path = raw_file(run_folder, "idle")
    waves = load_vectors(path, ["outp", "outn", "loadp", "loadn", "vddh"])
    time = waves["time"]
    stop = time[-1]
    shown = time >= stop - IDLE_WINDOW
    if np.count_nonzero(shown) < 100:
        raise PlotError(f"{path}: too few points in the last {IDLE_WINDOW * 1e6:g} us")
    microseconds = (time[shown] - time[shown][0]) * 1e6
    half = waves["vddh"][shown] / 2

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    top.plot(microseconds, waves["outp"][shown], label="OUTP (half A)", linewidth=1.0)
    top.plot(microseconds, waves["outn"][shown], label="OUTN (half B)", linewidth=1.0, linestyle="--")
    top.set_ylabel("switched node (V)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)

    bottom.plot(microseconds, (waves["loadp"][shown] - half) * 1e3, label="LOADP - VDDH/2", linewidth=1.0)
    bottom.plot(microseconds, (waves["loadn"][shown] - half) * 1e3, label="LOADN - VDDH/2", linewidth=1.0, linestyle="--")
    bottom.plot(microseconds, (waves["loadp"][shown] - waves["loadn"][shown]) * 1e3,
                label="LOADP - LOADN", linewidth=1.2, color="black")
    bottom.set_ylabel("load (mV)")
    bottom.set_xlabel(f"time (us, from {(stop - IDLE_WINDOW) * 1e6:g} us)")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(alpha=0.3)

    figure.suptitle("Idle, inputs at VCM, tt", fontsize=10)
    save(figure, image, f"idle bench, {run_folder.name}; {SOURCE_NOTE}")
    print(f"wrote {image}")


# BURST START

def plot_burst(run_folder, image):
    path = raw_file(run_folder, "burst", "tt_burst_case_0*")
    waves = load_vectors(path, ["outp", "loadp", "loadn", "vddh", "en"])
    time = waves["time"]
    en = waves["en"]
    rising = np.flatnonzero((en[:-1] < 0.5 * en.max()) & (en[1:] >= 0.5 * en.max()))
    if rising.size != 1:
        raise PlotError(f"{path}: EN rises {rising.size} times, one expected")
    enable = time[rising[0] + 1]
    shown = time >= enable - 0.5e-6
    microseconds = (time[shown] - enable) * 1e6
    common = ((waves["loadp"] + waves["loadn"] - waves["vddh"]) / 2)[shown]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    top.plot(microseconds, waves["outp"][shown], linewidth=0.4, label="OUTP (half A)")
    top.set_ylabel("switched node (V)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)

    bottom.plot(microseconds, common * 1e3, linewidth=0.8, color="black",
                label="(LOADP + LOADN)/2 - VDDH/2")
    for level in (-250, 250):
        bottom.axhline(level, color="tab:red", linestyle="--", linewidth=1.0)
    for axes in (top, bottom):
        axes.axvline(READY_S * 1e6, color="tab:green", linewidth=1.0)
    bottom.text(READY_S * 1e6 + 0.1, 200, "READY", fontsize=8, color="tab:green")
    bottom.set_ylabel("load common mode (mV)")
    bottom.set_xlabel("time from EN rising (us)")
    bottom.legend(loc="lower right", fontsize=8)
    bottom.grid(alpha=0.3)

    figure.suptitle("Burst from the receive state, tt (row limit dashed)", fontsize=10)
    save(figure, image, f"burst bench, burst_case 0, {run_folder.name}; {SOURCE_NOTE}")
    print(f"wrote {image}")


# TONE SPECTRUM

def plot_spectrum(run_folder, image):
    path = raw_file(run_folder, "tone")
    waves = load_vectors(path, ["loadp", "loadn"])
    time = waves["time"]
    load = waves["loadp"] - waves["loadn"]
    tone = coherent_spectrum(time, load, TONE_HZ, TONE_START, TONE_PERIODS)

    # Same window and grid as the tone bench's measurement, so the marks agree with hd3_dbc
    stop = TONE_START + TONE_PERIODS / TONE_HZ
    count = TONE_PERIODS * 4096
    grid = TONE_START + np.arange(count) * ((stop - TONE_START) / count)
    spectrum = 2 * np.abs(np.fft.rfft(np.interp(grid, time, load)) / count)
    frequency = np.arange(spectrum.size) * TONE_HZ / TONE_PERIODS
    reference = abs(tone.fundamental)
    level = 20 * np.log10(np.maximum(spectrum, 1e-12) / reference)
    shown = (frequency > 0) & (frequency <= 1.0e6)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.vlines(frequency[shown] / 1e3, -140, level[shown], linewidth=1.5)
    axes.plot([TONE_HZ / 1e3], [0.0], "o", color="tab:green")
    axes.annotate(f"fundamental {reference:.3f} V peak", (TONE_HZ / 1e3, 0.0), xytext=(130, -8),
                  fontsize=8, color="tab:green")
    axes.plot([3 * TONE_HZ / 1e3], [tone.hd3_dbc], "o", color="tab:red")
    axes.annotate(f"HD3 {tone.hd3_dbc:.1f} dBc", (3 * TONE_HZ / 1e3, tone.hd3_dbc),
                  xytext=(330, tone.hd3_dbc + 6), fontsize=8, color="tab:red")
    axes.set_xlim(0, 1000)
    axes.set_ylim(-120, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("LOADP - LOADN (dBc)")
    axes.grid(alpha=0.3)
    axes.set_title("Load spectrum, 100 kHz tone at 0.6 V peak differential, tt", fontsize=10)
    save(figure, image, f"tone bench, {run_folder.name}, five periods after {TONE_START * 1e6:g} us; {SOURCE_NOTE}")
    print(f"wrote {image} (fundamental {reference:.4f} V peak, HD3 {tone.hd3_dbc:.2f} dBc)")


# OFFSET SAMPLES

VALUE_LINE = re.compile(r"^\s*vout_mv\s*=\s*(\S+)\s*$")


def offset_samples(run_folder):
    """Each corner's vout_mv samples from the offset sample folders of a run."""
    bench = Path(run_folder) / "spec" / "offset"
    if not bench.is_dir():
        raise PlotError(f"{run_folder} holds no offset runs (no {bench})")
    samples = {}
    for folder in sorted(bench.iterdir()):
        match = re.fullmatch(r"(.+)_sample_(\d+)", folder.name)
        if not match:
            continue
        log = folder / "post.log"
        if not log.is_file():
            raise PlotError(f"{folder} has no post.log")
        values = [VALUE_LINE.match(line) for line in log.read_text().splitlines()]
        values = [float(found.group(1)) for found in values if found]
        if len(values) != 1:
            raise PlotError(f"{log} holds {len(values)} vout_mv lines, not one")
        samples.setdefault(match.group(1), []).append(values[0])
    if not samples:
        raise PlotError(f"{bench} holds no sample folders")
    return samples


def offset_bounds(run_folder):
    """The offset row's bounds for each corner, as signoff recorded them in spec/values.csv."""
    path = Path(run_folder) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"no {path}")
    bounds = {}
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "offset":
                continue
            corner = row["where"].split(",")[0].strip()
            bounds.setdefault(corner, []).append(float(row["value"]))
    return bounds


def plot_offset(run_folder, image, source):
    samples = offset_samples(run_folder)
    bounds = offset_bounds(run_folder)
    missing = [corner for corner in CORNERS if corner not in samples]
    if missing:
        raise PlotError(f"{run_folder}: no offset samples at {', '.join(missing)}")

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for place, corner in enumerate(CORNERS):
        values = np.array(samples[corner])
        spread = np.linspace(-0.12, 0.12, values.size)
        axes.plot(place + spread, values, "o", markersize=3, color="tab:blue")
        mean, sigma = values.mean(), values.std(ddof=1) if values.size > 1 else 0.0
        axes.errorbar(place + 0.25, mean, yerr=3 * sigma, fmt="s", color="black", capsize=4,
                      markersize=4)
        axes.annotate(f"{values.size} samples\nmean {mean:.1f}\n3 sigma {3 * sigma:.1f}",
                      (place + 0.32, mean), fontsize=7, va="center")
        for bound in bounds.get(corner, []):
            axes.hlines(bound, place - 0.2, place + 0.2, colors="tab:orange", linewidth=1.5)
    for limit in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1.0)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.2)
    axes.set_ylabel("differential offset at the load (mV)")
    axes.grid(alpha=0.3, axis="y")
    axes.set_title("Offset samples at each corner (limit dashed, row bounds orange)", fontsize=10)
    save(figure, image, f"offset bench, {source or Path(run_folder).resolve()}")
    print(f"wrote {image}")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the idle, tone, burst and offset benches.")
    parser.add_argument("--offset-run", type=Path,
                        help="run folder of a signoff run that holds the offset samples at every corner")
    parser.add_argument("--offset-source", default="",
                        help="words that name the offset run on the plot, in place of its folder")
    parser.add_argument("--reuse", action="store_true",
                        help="read build/signoff/plots_idle, plots_tone and plots_burst instead of running them again")
    arguments = parser.parse_args()

    try:
        runs = {}
        for bench, at in (("idle", None), ("tone", None), ("burst", "burst_case=0")):
            folder = ROOT / "build/signoff" / f"plots_{bench}"
            runs[bench] = folder if arguments.reuse else run_bench(bench, at)
        plot_idle(runs["idle"], ROOT / "doc/idle_waveforms.png")
        plot_spectrum(runs["tone"], ROOT / "doc/tone_spectrum.png")
        plot_burst(runs["burst"], ROOT / "doc/burst_start.png")

        # 20 whole-driver runs per corner cost too much here, so the samples come from a given run
        if arguments.offset_run is None:
            raise PlotError("the offset plot needs --offset-run with a run folder of the offset bench")
        plot_offset(arguments.offset_run, ROOT / "doc/offset_samples.png", arguments.offset_source)
    except PlotError as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
