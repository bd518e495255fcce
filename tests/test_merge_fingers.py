import subprocess
import sys
from pathlib import Path

import pytest
from conftest import CASES

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "merge_fingers.py"
MERGE = CASES / "merge_fingers"


def merge(tmp_path, extracted_text=None, schematic_text=None):
    extracted = tmp_path / "extracted.spice"
    schematic = tmp_path / "schematic.spice"
    extracted.write_text(extracted_text or (MERGE / "extracted.spice").read_text())
    schematic.write_text(schematic_text or (MERGE / "schematic.spice").read_text())
    out = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(TOOL), str(extracted), str(schematic), str(out)],
                            capture_output=True, text=True)
    return result, out


def lines_of(out):
    return [line for line in out.read_text().splitlines() if not line.startswith("*")]


def test_fingers_become_one_instance_with_their_count(tmp_path):
    result, out = merge(tmp_path)
    assert result.returncode == 0, result.stderr
    nfet = [line for line in lines_of(out) if "nfet_01v8" in line]
    assert len(nfet) == 1
    words = nfet[0].split()
    assert words[1:5] == ["OUT", "IN", "VSS", "VSS"]
    assert "m=2" in words and "mult=2" in words


def test_flipped_finger_is_lined_up_before_areas_are_averaged(tmp_path):
    _, out = merge(tmp_path)
    nfet = next(line for line in lines_of(out) if "nfet_01v8" in line).split()
    # X1 runs VSS to OUT, so its as (0) is the OUT side: OUT averages 0.58 and 0, VSS 0.29 and 0.29
    assert "ad=0.29" in nfet and "as=0.29" in nfet
    assert "pd=2.29" in nfet and "ps=2.29" in nfet


def test_devices_on_other_nets_stay_apart(tmp_path):
    _, out = merge(tmp_path)
    pfets = [line for line in lines_of(out) if "pfet_01v8" in line]
    assert len(pfets) == 2
    assert all("m=1" in line.split() for line in pfets)


def test_only_a_dummy_with_all_terminals_on_one_net_is_dropped(tmp_path):
    _, out = merge(tmp_path)
    assert not any(line.split()[1:5] == ["VSS"] * 4 for line in lines_of(out))
    assert any(line.split()[1:5] == ["OUT", "VDD", "VDD", "VDD"] for line in lines_of(out))
    assert "1 shorted dummies dropped" in out.read_text()


def test_capacitors_add_up_and_other_elements_pass(tmp_path):
    _, out = merge(tmp_path)
    caps = {tuple(line.split()[1:3]): line.split()[3] for line in lines_of(out) if line.startswith("C")}
    assert caps == {("OUT", "VSS"): "2e-15", ("IN", "VSS"): "2.5148e-13"}
    assert any("cap_mim_m3_1" in line for line in lines_of(out))


def test_ports_follow_the_schematic(tmp_path):
    _, out = merge(tmp_path)
    header = next(line for line in lines_of(out) if line.startswith(".subckt"))
    assert header == ".subckt cell IN OUT VDD VSS"


def test_ports_that_differ_fail(tmp_path):
    schematic = (MERGE / "schematic.spice").read_text().replace("IN OUT VDD VSS", "IN OUT VDD VSS EN")
    result, out = merge(tmp_path, schematic_text=schematic)
    assert result.returncode != 0
    assert "ports differ" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("value", ["1.5q", "fF", "1..5f"])
def test_garbled_capacitance_fails(tmp_path, value):
    extracted = (MERGE / "extracted.spice").read_text().replace("C0 OUT VSS 1.5f", f"C0 OUT VSS {value}")
    result, out = merge(tmp_path, extracted_text=extracted)
    assert result.returncode != 0
    assert "unreadable value" in result.stderr


def test_two_subcircuits_fail(tmp_path):
    extracted = (MERGE / "extracted.spice").read_text() + ".subckt other A\n.ends\n"
    result, _ = merge(tmp_path, extracted_text=extracted)
    assert result.returncode != 0
    assert "2 subcircuits" in result.stderr


def test_output_does_not_follow_the_extraction_order(tmp_path):
    text = (MERGE / "extracted.spice").read_text().splitlines()
    body = [line for line in text if line[:1] in "XC"]
    reordered = [line for line in text if line[:1] not in "XC" and not line.startswith(".ends")]
    reordered += list(reversed(body)) + [".ends"]
    _, first = merge(tmp_path)
    second_folder = tmp_path / "second"
    second_folder.mkdir()
    _, second = merge(second_folder, extracted_text="\n".join(reordered) + "\n")
    assert first.read_text() == second.read_text()
