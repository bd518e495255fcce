#!/usr/bin/env python3
# usage: run_times.py RUN_FOLDER...
#
# Prints each bench's runs and their wall time, from the first file that a run folder holds (the
# deck, or a command bench's header, written when the run starts) to the last one written. With one ngspice thread a run and no more runs than
# cores, the sum is the bench's CPU time.

import sys
from pathlib import Path


def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        return None
    return max(times) - min(times)


def main(roots):
    print("| bench | runs | least (s) | most (s) | CPU-minutes |")
    print("|---|---|---|---|---|")
    for root in roots:
        spec = Path(root) / "spec"
        if not spec.is_dir():
            raise SystemExit(f"{root}: no spec folder")
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            times = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
            times = [t for t in times if t is not None]
            if not times:
                raise SystemExit(f"{bench}: no timed run")
            print(f"| {bench.name} ({Path(root).name}) | {len(times)} | {min(times):.0f} | "
                  f"{max(times):.0f} | {sum(times) / 60:.1f} |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: run_times.py RUN_FOLDER...")
    main(sys.argv[1:])
