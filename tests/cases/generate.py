#!/usr/bin/env python3
"""Generates every raw file and run log in this folder: runs the decks here in
ngspice, then cuts and corrupts copies of their output for the reader's failure
tests. Named decks are run alone.

    python3 tests/cases/generate.py [DECK ...]
"""

import os
import shutil
import struct
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORRUPT = HERE / "corrupt"

# ngspice's console output, kept as the run log that signoff leaves in a run folder
LOG = "run.log"

# deck: {file it writes, or LOG: where it goes, relative to this folder}
DECKS = {
    "divider.sp": {"divider.raw": "divider.raw", "divider_ascii.raw": "divider_ascii.raw",
                   "divider_ac.raw": "divider_ac.raw"},
    "idle_run.sp": {"idle.raw": "idle_run/idle.raw"},
    "offset_run.sp": {"offset.raw": "offset_run/offset.raw"},
    "receive_run.sp": {"receive.raw": "receive_run/receive.raw", LOG: "receive_run/run.log"},
    "fallback_run.sp": {"sleep.raw": "fallback_run/sleep.raw", LOG: "fallback_run/run.log"},
}


def simulate(decks):
    for deck in decks:
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(HERE / deck, folder)
            # An empty HOME keeps a user's .spiceinit out of the run
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True,
                                    env=dict(os.environ, HOME=folder))
            if result.returncode != 0:
                sys.exit(f"ngspice failed on {deck}:\n{result.stdout}")
            (Path(folder) / LOG).write_text(result.stdout)
            for written, target in DECKS[deck].items():
                destination = HERE / target
                destination.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(Path(folder) / written, destination)


def data_start(blob):
    return blob.index(b"Binary:\n") + len(b"Binary:\n")


def replace_once(blob, old, new):
    if blob.count(old) < 1:
        sys.exit(f"cannot corrupt: {old!r} not found")
    return blob.replace(old, new, 1)


def corrupt():
    CORRUPT.mkdir(exist_ok=True)
    binary = (HERE / "divider.raw").read_bytes()
    ascii_raw = (HERE / "divider_ascii.raw").read_bytes()
    idle = (HERE / "idle_run" / "idle.raw").read_bytes()
    first = data_start(binary)
    width = 5 * 8  # time, a, b, isrc, c

    # TRUNCATED
    cases = {
        "truncated_data.raw": binary[:first + 100 * width + 13],
        "truncated_tail.raw": binary[:-100],
        "truncated_header.raw": binary[:150],
        "truncated_ascii.raw": ascii_raw[:len(ascii_raw) * 3 // 5],
        "truncated_idle.raw": idle[:len(idle) // 2],
        "points_too_many.raw": replace_once(binary, b"No. Points: 208", b"No. Points: 300"),
    }

    # GARBLED
    nan_at = first + 10 * width + 8
    time_at = first + 20 * width
    exponent = ascii_raw.index(b"e-", ascii_raw.index(b"Values:") + 200)
    cases.update({
        "garbled_points.raw": replace_once(binary, b"No. Points: 208", b"No. Points: 2#8"),
        "garbled_variables.raw": replace_once(binary, b"No. Variables: 5", b"No. Variables: 6"),
        "garbled_bytes.raw": binary[:40] + b"\xff\xfe\x00\x9c" * 6 + binary[64:],
        "garbled_flags.raw": replace_once(binary, b"Flags: real", b"Flags: r#al"),
        "garbled_nan.raw": binary[:nan_at] + b"\xff" * 8 + binary[nan_at + 8:],
        "garbled_time.raw": binary[:time_at] + struct.pack("<d", 1.0) + binary[time_at + 8:],
        "garbled_trailing.raw": binary + b"\x00\x01junk after the last plot\n",
        "points_too_few.raw": replace_once(binary, b"No. Points: 208", b"No. Points: 207"),
        "garbled_ascii.raw": ascii_raw[:exponent] + b"q" + ascii_raw[exponent + 1:],
    })
    for name, blob in cases.items():
        if blob == binary:
            sys.exit(f"{name} is not corrupted")
        (CORRUPT / name).write_bytes(blob)


if __name__ == "__main__":
    chosen = sys.argv[1:] or list(DECKS)
    unknown = [deck for deck in chosen if deck not in DECKS]
    if unknown:
        sys.exit(f"no such deck: {', '.join(unknown)}")
    simulate(chosen)
    corrupt()
