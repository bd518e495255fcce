import math
import statistics
import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import offset_record  # noqa: E402
from offset_record import CORNERS, RecordError, corner_record  # noqa: E402

SAMPLES = 6


# SYNTHETIC RUN FOLDERS

def write_runs(folder, bench, row, figure, per_corner, statistic="3sigma"):
    """One run log per sample and a values.csv as signoff sim leaves them."""
    lines = ["row,where,value,unit,netlist"]
    for corner, samples in per_corner.items():
        for index, figures in enumerate(samples, 1):
            run = folder / "spec" / bench / f"{corner}_sample_{index}"
            run.mkdir(parents=True)
            text = "".join(f"{name} = {value!r}\n" for name, value in figures.items())
            (run / "run.log").write_text("Circuit: synthetic\n" + text)
        values = [figures[figure] for figures in samples]
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        where = f'"{corner}, {statistic} of {len(samples)} samples"'
        if statistic == "3sigma":
            lines += [f"{row},{where},{mean - 3 * sigma!r},mV,schematic",
                      f"{row},{where},{mean + 3 * sigma!r},mV,schematic"]
        else:
            lines.append(f"{row},{where},{sigma!r},%,schematic")
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def opamp_samples(offsets, xref=1.2):
    return [{"offset_mv": value, "xref_v": xref} for value in offsets]


def divider_samples(errors, rf=150.0, rin=29.0):
    return [{"rf_kohm": rf * (1 + error / 100), "rin_kohm": rin, "ratio_err_pct": error} for error in errors]


@pytest.fixture
def runs(tmp_path):
    """Op-amp offsets of sigma 1 mV at every corner but 2 mV at ss_cold, ratio errors of sigma 0.1%."""
    opamp = tmp_path / "opamp"
    divider = tmp_path / "divider"
    base = [-1.0, 1.0, -1.0, 1.0, 0.0, 0.0]
    scale = {"tt": 1.0, "ss_cold": 2.0, "ff_hot": 1.0}
    write_runs(opamp, "opamp", "opamp_offset", "offset_mv",
               {corner: opamp_samples([scale[corner] * value + 0.5 for value in base]) for corner in CORNERS})
    write_runs(divider, "divider", "divider_ratio", "ratio_err_pct",
               {corner: divider_samples([0.1 * value for value in base]) for corner in CORNERS}, "sigma")
    return opamp, divider


# COMBINATION

def test_record_combines_by_the_noise_gain(runs):
    record = corner_record(*runs, SAMPLES)
    sigma = statistics.stdev([-1.0, 1.0, -1.0, 1.0, 0.0, 0.0])
    tt = record["tt"]
    assert tt["opamp_mean_mv"] == pytest.approx(0.5)
    assert tt["opamp_sigma_mv"] == pytest.approx(sigma)
    assert tt["ratio_sigma_pct"] == pytest.approx(0.1 * sigma)

    rf = statistics.fmean([150.0 * (1 + 0.1 * value / 100) for value in [-1.0, 1.0, -1.0, 1.0, 0.0, 0.0]])
    gain = rf / (29.0 + 1.0)
    to_load = 100 / (100 + 2 * 0.79)
    half_opamp = (1 + gain) * sigma
    half_ratio = (1.2 - 0.9) * gain * 29.0 / 30.0 * 0.1 * sigma / 100 * 1000
    half = math.hypot(half_opamp, half_ratio) * to_load
    assert tt["gain"] == pytest.approx(gain)
    assert tt["half_sigma_mv"] == pytest.approx(half)
    assert tt["differential_3sigma_mv"] == pytest.approx(3 * math.sqrt(2) * half)
    assert tt["failures"] == []


def test_worse_corner_is_reported_and_listed(runs):
    record = corner_record(*runs, SAMPLES)
    assert record["ss_cold"]["opamp_sigma_mv"] == pytest.approx(2 * record["tt"]["opamp_sigma_mv"])
    assert record["ss_cold"]["half_opamp_mv"] > 1.9 * record["tt"]["half_opamp_mv"]
    assert any("op-amp sigma" in text for text in record["ss_cold"]["failures"])
    assert record["ff_hot"]["failures"] == [] and record["tt"]["failures"] == []


def test_sample_beyond_three_budget_sigmas_is_listed(tmp_path, runs):
    opamp = tmp_path / "wide"
    offsets = {corner: opamp_samples([0.0, 0.1, -0.1, 0.2, -0.2, 0.0]) for corner in CORNERS}
    offsets["ff_hot"] = opamp_samples([0.0, 0.1, -0.1, 0.2, -3.9, 0.0])
    write_runs(opamp, "opamp", "opamp_offset", "offset_mv", offsets)
    record = corner_record(opamp, runs[1], SAMPLES)
    assert "op-amp sample 5: -3.900 mV, beyond 3 x 1.2 mV" in record["ff_hot"]["failures"]
    assert not any("sample" in text for text in record["ss_cold"]["failures"])
    assert record["tt"]["failures"] == []


# FAILURES

def test_missing_log_fails(runs):
    (runs[0] / "spec" / "opamp" / "ff_hot_sample_4" / "run.log").unlink()
    with pytest.raises(RecordError, match="ff_hot_sample_4/run.log is missing"):
        corner_record(*runs, SAMPLES)


def test_garbled_figure_fails(runs):
    log = runs[1] / "spec" / "divider" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("ratio_err_pct = ", "ratio_err_pct = nan #"))
    with pytest.raises(RecordError):
        corner_record(*runs, SAMPLES)


def test_values_csv_that_disagrees_with_the_logs_fails(runs):
    values = runs[0] / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    row, where_corner, where_rest, value, unit, netlist = lines[1].split(",")
    lines[1] = ",".join([row, where_corner, where_rest, repr(2 * float(value)), unit, netlist])
    values.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="op-amp"):
        corner_record(*runs, SAMPLES)


def test_missing_corner_fails(runs):
    values = runs[1] / "spec" / "values.csv"
    kept = [line for line in values.read_text().splitlines() if "ff_hot" not in line]
    values.write_text("\n".join(kept) + "\n")
    with pytest.raises(RecordError, match="no divider_ratio figure at ff_hot"):
        corner_record(*runs, SAMPLES)


def test_absent_report_is_said_plainly(tmp_path):
    text = " ".join(offset_record.whole_driver(tmp_path / "report.json", "a missing run"))
    assert "absent" in text and "no whole-driver figure" in text and "a missing run" in text


def test_ratio_shift_with_the_corner_is_not_a_sample_failure(tmp_path, runs):
    divider = tmp_path / "shifted"
    errors = [0.1 * value for value in [-1.0, 1.0, -1.0, 1.0, 0.0, 0.0]]
    per_corner = {corner: divider_samples(errors) for corner in CORNERS}
    per_corner["ff_hot"] = divider_samples([0.7 + value for value in errors])
    write_runs(divider, "divider", "divider_ratio", "ratio_err_pct", per_corner, "sigma")
    record = corner_record(runs[0], divider, SAMPLES)
    assert record["ff_hot"]["ratio_shift_pct"] == pytest.approx(0.7)
    assert record["ff_hot"]["ratio_max_pct"] == pytest.approx(0.1)
    assert record["ff_hot"]["failures"] == []
