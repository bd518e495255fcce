#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gisod_measure.raw import load_vectors  # noqa: E402

TRACES = [("tx_en", "TX_EN", 1.8), ("sleep", "SLEEP", 1.8), ("bias_en", "BIAS_EN", 1.8),
          ("rst", "RST", 1.8), ("en", "EN", 1.8), ("ready", "READY", 1.8),
          ("loadp", "LOADP", 5.0), ("swa", "SW A", 5.0)]


def main(raw_path, png_path, start_us, stop_us):
    waves = load_vectors(raw_path, [name for name, _, _ in TRACES])
    time_us = waves["time"] * 1e6
    window = (time_us >= start_us) & (time_us <= stop_us)
    figure, axes = plt.subplots(len(TRACES), 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    for axis, (name, label, full_scale) in zip(axes, TRACES):
        # SW swings a body diode beyond the rails when EN falls, so the traces are clipped
        values = (waves[name][window] / full_scale).clip(-0.1, 1.1)
        axis.plot(time_us[window], values, linewidth=0.6)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=7)
        axis.set_yticks([])
        axis.set_ylim(-0.15, 1.15)
    axes[-1].set_xlabel("time (us)", fontsize=7)
    axes[-1].tick_params(labelsize=7)
    figure.suptitle("gisod_seq around the driver model, 50 MHz clock (LOADP and SW to 5 V)",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4]))
