#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gisod_measure.raw import load_vectors  # noqa: E402
from gisod_measure.sequence import common_mode_excursion, start_up  # noqa: E402

VDDH = 5.0
ENABLE_AT = 1e-3
AVERAGE_PERIODS = 4  # the common mode is averaged over whole carrier periods
SETTLED_S = 20e-6  # the common mode's final level is its mean over the end of the run


def main():
    folder = ROOT / "build" / "logic" / "settling"
    folder.mkdir(parents=True, exist_ok=True)
    deck = ROOT / "benches" / "logic" / "settling.sp"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    (folder / "settling.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"ngspice failed, see {folder / 'settling.log'}", file=sys.stderr)
        return 1
    waves = load_vectors(folder / "settling.raw",
                         ["swa", "sw_slow", "loadp", "loadn", "load_slow", "load_slow_b"])
    pairs = (("typical", "swa", "loadp", "loadn"), ("slow", "sw_slow", "load_slow", "load_slow_b"))
    for label, sw, load_a, load_b in pairs:
        first, settled, period = start_up(waves["time"], waves[sw], VDDH, ENABLE_AT)
        common_mode = (waves[load_a] + waves[load_b]) / 2 - VDDH / 2
        at_enable = np.interp(ENABLE_AT, waves["time"], common_mode)
        end = waves["time"] >= waves["time"][-1] - SETTLED_S
        final = np.trapezoid(common_mode[end], waves["time"][end]) / SETTLED_S
        ring = common_mode_excursion(waves["time"], common_mode - final, ENABLE_AT,
                                     AVERAGE_PERIODS * period)
        # SW edges fall on time steps of 2 ns at most, so 2% is five times their share of a period
        print(f"{label}: first edge {first * 1e6:.2f} us after EN, periods within 2% of "
              f"{period * 1e9:.1f} ns from {settled * 1e6:.2f} us; load common mode "
              f"{at_enable * 1e3:+.1f} mV from VDDH/2 at EN and {final * 1e3:+.1f} mV at the "
              f"end, at most {ring * 1e3:+.1f} mV from there after EN "
              f"({AVERAGE_PERIODS}-period average)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
