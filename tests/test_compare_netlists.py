import subprocess
import sys
from pathlib import Path

from conftest import CASES

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "compare_netlists.py"
OLD = CASES / "compare_netlists" / "old.spice"
REDRAWN = CASES / "compare_netlists" / "redrawn.spice"


def compare(old, new):
    result = subprocess.run([sys.executable, str(TOOL), str(old), str(new)], capture_output=True, text=True)
    return result.returncode, result.stdout


def edited(tmp_path, old_text, new_text):
    path = tmp_path / "gisod_stage.spice"
    text = REDRAWN.read_text()
    assert old_text in text
    path.write_text(text.replace(old_text, new_text, 1))
    return path


def test_same_netlist_is_equal():
    status, out = compare(OLD, OLD)
    assert status == 0
    assert "EQUAL (5 devices, same instance names and order)" in out


def test_reordered_and_rewrapped_lines_are_equal():
    status, out = compare(OLD, REDRAWN)
    assert status == 0
    assert "EQUAL (5 devices, instance names or order changed)" in out


def test_moved_net_is_found(tmp_path):
    status, out = compare(OLD, edited(tmp_path, "XM2 OUT NB S7", "XM2 OUT NB VDD"))
    assert status == 1
    assert "only in old: sky130_fd_pr__pfet_01v8_lvt OUT NB S7 VDD" in out
    assert "only in new: sky130_fd_pr__pfet_01v8_lvt OUT NB VDD VDD" in out


def test_changed_size_is_found(tmp_path):
    status, out = compare(OLD, edited(tmp_path, "W=22 L=22", "W=20 L=22"))
    assert status == 1
    assert "DIFFERENT (2 differences)" in out


def test_lost_parallel_copy_is_found(tmp_path):
    status, out = compare(OLD, edited(tmp_path, "XR2 S7 VDD VSS sky130_fd_pr__res_high_po_1p41 L=34 mult=1 m=1\n", ""))
    assert status == 1
    assert "only in old: sky130_fd_pr__res_high_po_1p41 S7 VDD VSS" in out


def test_changed_ports_are_found(tmp_path):
    status, out = compare(OLD, edited(tmp_path, "gisod_stage INP OUT NB VDD VSS", "gisod_stage OUT INP NB VDD VSS"))
    assert status == 1
    assert "ports differ" in out


def test_unreadable_line_is_an_error(tmp_path):
    status, out = compare(OLD, edited(tmp_path, "XC1 OUT VSS", "C1 OUT VSS"))
    assert status == 1
    assert "ERROR" in out


def test_missing_file_is_an_error(tmp_path):
    status, out = compare(OLD, tmp_path / "none.spice")
    assert status == 1
    assert "ERROR" in out
