#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gisod_measure.raw import load_vectors  # noqa: E402
from gisod_measure.sequence import ring_time_constant, start_up  # noqa: E402

VDDH = 5.0
ENABLE_AT = 1e-6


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
    waves = load_vectors(folder / "settling.raw", ["swa", "sw_slow", "loadp", "loadn"])
    for name in ("swa", "sw_slow"):
        first, settled, period = start_up(waves["time"], waves[name], VDDH, ENABLE_AT)
        label = "typical" if name == "swa" else "slow"
        # 2% is four times the 2 ns output grid's share of a period
        print(f"{label}: first edge {first * 1e6:.2f} us after EN, periods within 2% of "
              f"{period * 1e9:.1f} ns from {settled * 1e6:.2f} us")
    common_mode = (waves["loadp"] + waves["loadn"]) / 2 - VDDH / 2
    tau = ring_time_constant(waves["time"], common_mode, ENABLE_AT)
    print(f"typical: common-mode ring decays with {tau * 1e6:.0f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
