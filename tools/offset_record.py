"""Offset record: 200 mismatch samples of the op-amp and divider benches at each corner,
combined by the noise gain into the predicted offset at the load, written to doc/offset_record.md."""

import argparse
import csv
import json
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/gisod.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COMMAND = "make offset-record"

# BUDGET
OPAMP_SIGMA_MV = 1.2     # op-amp, referred to its input
RATIO_SIGMA_PCT = 0.2    # Rf / Rin
DIFF_3SIGMA_MV = 35.0    # predicted mean and 3 sigma at the load, differential
ROW_LIMIT_MV = 50.0      # the whole-driver offset row

# BOARD AND DAC
VCM = 0.9
R_DAC_KOHM = 1.0
R_LOAD = 100.0
R_INDUCTOR = 0.79


class RecordError(Exception):
    pass


def run_bench(root, bench, samples, jobs, out):
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS),
           "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    print(" ".join(cmd), flush=True)
    done = subprocess.run(cmd, cwd=root)
    # 1 is a missed row, which the record lists; the logs are read either way
    if done.returncode not in (0, 1):
        raise RecordError(f"{' '.join(cmd)} exited with {done.returncode}")


def read_values(out, row):
    """The row's figures from spec/values.csv, grouped by corner."""
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = {}
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            if line["row"] != row:
                continue
            corner = line["where"].split(",")[0].split()[0]
            found.setdefault(corner, []).append(float(line["value"]))
    for corner in CORNERS:
        if corner not in found:
            raise RecordError(f"{path} has no {row} figure at {corner}")
    return found


def read_samples(out, bench, corner, names, samples):
    """Each sample's printed figures from its run log, in sample order."""
    values = {name: [] for name in names}
    for index in range(1, samples + 1):
        log = out / "spec" / bench / f"{corner}_sample_{index}" / "run.log"
        if not log.is_file():
            raise RecordError(f"{log} is missing")
        text = log.read_text(errors="replace")
        for name in names:
            hits = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
            if len(hits) != 1:
                raise RecordError(f"{log} prints {name} {len(hits)} times")
            value = float(hits[0])
            if not math.isfinite(value):
                raise RecordError(f"{log} prints {name} = {hits[0]}")
            values[name].append(value)
    return values


def agree(label, ours, theirs, tolerance):
    if abs(ours - theirs) > tolerance:
        raise RecordError(f"{label}: {ours:.6g} from the run logs against {theirs:.6g} in values.csv")


def corner_record(opamp_out, divider_out, samples):
    opamp_rows = read_values(opamp_out, "opamp_offset")
    divider_rows = read_values(divider_out, "divider_ratio")
    record = {}
    for corner in CORNERS:
        opamp = read_samples(opamp_out, "opamp", corner, ["offset_mv", "xref_v"], samples)
        divider = read_samples(divider_out, "divider", corner,
                               ["rf_kohm", "rin_kohm", "ratio_err_pct"], samples)
        offset = opamp["offset_mv"]
        mean_mv = statistics.fmean(offset)
        sigma_mv = statistics.stdev(offset)
        ratio_error = divider["ratio_err_pct"]
        ratio_sigma = statistics.stdev(ratio_error)
        # the typical ratio moves with the resistor corner, which is common to both halves
        ratio_shift = statistics.fmean(ratio_error)

        # the sign-off tool's own statistics of the same runs
        low, high = min(opamp_rows[corner]), max(opamp_rows[corner])
        agree(f"op-amp mean at {corner}", mean_mv, (low + high) / 2, 0.01 * sigma_mv)
        agree(f"op-amp sigma at {corner}", sigma_mv, (high - low) / 6, 0.01 * sigma_mv)
        agree(f"ratio sigma at {corner}", ratio_sigma, divider_rows[corner][0], 0.01 * ratio_sigma)

        xref = statistics.fmean(opamp["xref_v"])
        rf = statistics.fmean(divider["rf_kohm"])
        rin = statistics.fmean(divider["rin_kohm"])
        gain = rf / (rin + R_DAC_KOHM)
        noise_gain = 1 + gain
        # a relative change of Rf / Rin moves the gain by that much, less the DAC's share of the input leg
        ratio_volts = (xref - VCM) * gain * rin / (rin + R_DAC_KOHM)
        to_load = R_LOAD / (R_LOAD + 2 * R_INDUCTOR)

        half_opamp = noise_gain * sigma_mv
        half_ratio = ratio_volts * ratio_sigma / 100 * 1000
        half = math.hypot(half_opamp, half_ratio) * to_load
        # the halves draw their mismatch apart; their systematic parts are common mode
        differential_3sigma = 3 * math.sqrt(2) * half

        failures = []
        if sigma_mv > OPAMP_SIGMA_MV:
            failures.append(f"op-amp sigma {sigma_mv:.3f} mV is over {OPAMP_SIGMA_MV} mV")
        if ratio_sigma > RATIO_SIGMA_PCT:
            failures.append(f"ratio sigma {ratio_sigma:.3f}% is over {RATIO_SIGMA_PCT}%")
        if differential_3sigma > DIFF_3SIGMA_MV:
            failures.append(f"predicted differential 3 sigma {differential_3sigma:.1f} mV is over {DIFF_3SIGMA_MV} mV")
        for index, value in enumerate(offset, 1):
            if abs(value) > 3 * OPAMP_SIGMA_MV:
                failures.append(f"op-amp sample {index}: {value:.3f} mV, beyond 3 x {OPAMP_SIGMA_MV} mV")
        for index, value in enumerate(ratio_error, 1):
            if abs(value - ratio_shift) > 3 * RATIO_SIGMA_PCT:
                failures.append(f"divider sample {index}: {value - ratio_shift:.3f}% from the corner's mean, "
                                f"beyond 3 x {RATIO_SIGMA_PCT}%")

        record[corner] = {
            "opamp_mean_mv": mean_mv, "opamp_sigma_mv": sigma_mv,
            "opamp_min_mv": min(offset), "opamp_max_mv": max(offset),
            "ratio_sigma_pct": ratio_sigma, "ratio_shift_pct": ratio_shift,
            "ratio_max_pct": max(abs(value - ratio_shift) for value in ratio_error),
            "xref_v": xref, "gain": gain, "noise_gain": noise_gain,
            "half_opamp_mv": half_opamp * to_load, "half_ratio_mv": half_ratio * to_load,
            "half_sigma_mv": half, "half_3sigma_mv": 3 * half,
            "differential_3sigma_mv": differential_3sigma,
            "failures": failures,
        }
    return record


def find_offset_row(node):
    """The whole-driver offset row of report.json, wherever its checks list it."""
    if isinstance(node, dict):
        name = str(node.get("name", node.get("id", node.get("key", ""))))
        if name in ("offset", "spec:offset") or name.endswith(":spec:offset"):
            return node
        children = node.values()
    elif isinstance(node, list):
        children = node
    else:
        return None
    for child in children:
        hit = find_offset_row(child)
        if hit is not None:
            return hit
    return None


def whole_driver(report, name):
    """The offset row of a sign-off report; name says which run wrote it."""
    if not report.is_file():
        return [f"No sign-off report was found ({name} is absent), so this record has no whole-driver "
                "figure. Run the offset row through the sign-off tool to add it."]
    try:
        row = find_offset_row(json.loads(report.read_text()))
    except json.JSONDecodeError as error:
        return [f"The sign-off report of {name} could not be read ({error}), "
                "so this record has no whole-driver figure."]
    if row is None:
        return [f"The sign-off report of {name} holds no offset row, "
                "so this record has no whole-driver figure."]
    return [f"From the sign-off report of {name}, the offset row:",
            "", "```", json.dumps(row, indent=2)[:4000], "```"]


def write_record(record, samples, path, report, report_name):
    lines = [
        "# Offset record",
        "",
        f"Generated by `{COMMAND}` (tools/offset_record.py), which runs `signoff sim {CONFIG} opamp` and "
        f"`signoff sim {CONFIG} divider` with `--samples {samples}` at {', '.join(CORNERS)} on the schematic "
        "and reads spec/values.csv and each sample's log under build/offset-record/.",
        "",
        "Each half's DC at the switched node moves by the op-amp's input offset times the noise gain "
        "1 + Rf / (Rin + 1 kohm), and by a relative error of Rf / Rin times (XREF - VCM) Rf / (Rin + 1 kohm), "
        "less the DAC's share of the input leg. The two are added as independent terms and scaled by the "
        "filter's DC division into 100 ohm. The halves have their own mismatch, so the differential sigma "
        "is the half's times the square root of 2, and the systematic parts, common to both halves, cancel.",
        "",
        "## Blocks",
        "",
        "| corner | op-amp mean (mV) | op-amp sigma (mV) | op-amp range (mV) | Rf/Rin from typical (%) | Rf/Rin sigma (%) | largest Rf/Rin departure (%) | XREF (V) | Rf/(Rin+1k) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        r = record[corner]
        lines.append(f"| {corner} | {r['opamp_mean_mv']:.3f} | {r['opamp_sigma_mv']:.3f} | "
                     f"{r['opamp_min_mv']:.2f} to {r['opamp_max_mv']:.2f} | {r['ratio_shift_pct']:+.3f} | "
                     f"{r['ratio_sigma_pct']:.3f} | "
                     f"{r['ratio_max_pct']:.3f} | {r['xref_v']:.4f} | {r['gain']:.3f} |")
    lines += [
        "",
        f"Budget: op-amp sigma at most {OPAMP_SIGMA_MV} mV at its input, Rf/Rin sigma at most {RATIO_SIGMA_PCT}%. "
        "The mean of Rf/Rin moves with the resistor corner, because Rf and Rin are units of different widths. "
        "That shift moves the gain and both halves alike, and the departure column is taken from each corner's mean.",
        "",
        "## Predicted offset at the load",
        "",
        "| corner | op-amp share per half, sigma (mV) | ratio share per half, sigma (mV) | per half sigma (mV) | per half 3 sigma (mV) | differential 3 sigma (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        r = record[corner]
        lines.append(f"| {corner} | {r['half_opamp_mv']:.2f} | {r['half_ratio_mv']:.2f} | {r['half_sigma_mv']:.2f} | "
                     f"{r['half_3sigma_mv']:.1f} | {r['differential_3sigma_mv']:.1f} |")
    lines += [
        "",
        f"Budget: a true differential 3 sigma of {DIFF_3SIGMA_MV:.0f} mV or less against the row's "
        f"{ROW_LIMIT_MV:.0f} mV. The comparator's offset and the driver's timing, divided by the integrator's "
        "DC gain, add under 0.5 mV and are left out.",
        "",
        "## Whole driver, 20 samples",
        "",
    ]
    lines += whole_driver(report, report_name)
    lines += ["", "## Against the budget", ""]
    failures = [(corner, text) for corner in CORNERS for text in record[corner]["failures"]]
    if failures:
        lines += [f"- {corner}: {text}" for corner, text in failures]
    else:
        lines.append(f"No corner and no sample fails the budget (a sample fails beyond 3 x {OPAMP_SIGMA_MV} mV "
                     f"for the op-amp or 3 x {RATIO_SIGMA_PCT}% from the corner's mean for the ratio).")
    path.write_text("\n".join(lines) + "\n")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/offset-record")
    parser.add_argument("--record", default="doc/offset_record.md")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    parser.add_argument("--report", default="build/signoff/gisod/report.json",
                        help="report.json of the sign-off run whose offset row the record quotes")
    parser.add_argument("--report-name", default="the last local sign-off run (build/signoff/gisod)",
                        help="words that name that run in the record")
    args = parser.parse_args()
    if args.samples < 2:
        parser.error("--samples must be at least 2")

    root = Path(__file__).resolve().parent.parent
    out = root / args.out
    try:
        if not args.reuse:
            for bench in ("opamp", "divider"):
                run_bench(root, bench, args.samples, args.jobs, out / bench)
        record = corner_record(out / "opamp", out / "divider", args.samples)
        failures = write_record(record, args.samples, root / args.record,
                                root / args.report, args.report_name)
    except RecordError as error:
        print(f"offset record: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.record}; {len(failures)} items over budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
