import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))


def write_raw(path, columns, title="synthetic run"):
    """Binary ngspice raw file of one transient plot; the first column is time."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970",
             "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + data.astype("<f8").tobytes())


def uneven_grid(start, stop, step, seed=1):
    """Time grid with steps spread from 0.2 to 1.8 times step, like a simulator's."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.2, 1.8, int(2 * (stop - start) / step) + 10)
    times = start + np.concatenate(([0.0], np.cumsum(steps)))
    times = times[times < stop]
    return np.append(times, stop)


def run_post(bench, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "gisod_measure.post", bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(stdout):
    """Every `name = value` line, in order, as (name, float) pairs."""
    result = []
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        result.append((name.strip(), float(value)))
    return result


# DRIVER EDGE WAVEFORMS

def driver_cycle(rise_at, fall_at, nonoverlap_rise, nonoverlap_fall, delay_rise, delay_fall,
                 vddh=5.0):
    """PWL points (ns) of one SW pulse with planted input crossings and gate timing.

    SW crosses VDDH/2 at rise_at + delay_rise and fall_at + delay_fall. Each
    on-going gate crosses its threshold 2 ns before SW does, and the off-going
    gate crosses its own the planted non-overlap before that.
    """
    sw_up = rise_at + delay_rise
    sw_down = fall_at + delay_fall
    gp_on = sw_up - 2.0
    gn_off = gp_on - nonoverlap_rise
    gn_on = sw_down - 2.0
    gp_off = gn_on - nonoverlap_fall
    # Gate ramps span 5 ns over 5 V, so 1 V of swing takes 1 ns
    return {
        "input": [(rise_at - 10, -0.5), (rise_at + 10, 0.5), (fall_at - 10, 0.5),
                  (fall_at + 10, -0.5)],
        "sw": [(sw_up - 1, 0.0), (sw_up + 1, vddh), (sw_down - 1, vddh), (sw_down + 1, 0.0)],
        "gp": [(gp_on - 1, vddh), (gp_on + 4, 0.0), (gp_off - 4, 0.0), (gp_off + 1, vddh)],
        "gn": [(gn_off - 4, vddh), (gn_off + 1, 0.0), (gn_on - 1, 0.0), (gn_on + 4, vddh)],
    }


def driver_waves(cycles, stop_ns, vddh=5.0, inm=0.9, step_ns=0.05):
    """Time in s and driver traces built from driver_cycle() dictionaries."""
    time_ns = uneven_grid(0.0, stop_ns, step_ns, seed=7)
    starts = {"input": -0.5, "sw": 0.0, "gp": vddh, "gn": vddh}
    traces = {}
    for name, first in starts.items():
        points = [(0.0, first)] + [point for cycle in cycles for point in cycle[name]]
        times, values = zip(*sorted(points))
        traces[name] = np.interp(time_ns, times, values)
    return {
        "time": time_ns * 1e-9,
        "inp": inm + traces["input"],
        "inm": np.full_like(time_ns, inm),
        "gp": traces["gp"],
        "gn": traces["gn"],
        "sw": traces["sw"],
        "vddh": np.full_like(time_ns, vddh),
    }


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    return folder
