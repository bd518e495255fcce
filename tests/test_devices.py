import shutil

import pytest
from conftest import CASES, figures, run_post

from gisod_measure.devices import DeviceError, saturation_margins, show_table, subckt_mosfets

HEADROOM = CASES / "headroom_run"
OPAMP = ("xop", "gisod_opamp", ("a", "d", "t", "ts"))
COMPARATOR = ("xcomp", "gisod_comp", ("pa", "pb", "tail"))


def case_files():
    return (HEADROOM / "cells.spice").read_text(), (HEADROOM / "run.log").read_text()


# LISTING AND NETLIST

def test_listing_is_read_by_column():
    _, listing = case_files()
    table = show_table(listing)
    assert len(table) == 10
    assert table["m.xcomp.x1.msky130_fd"] == (-0.40, 0.08)
    assert table["m.xop.xm3.msky130_fd_"] == (-0.30, -0.20)


def test_netlist_keeps_only_the_mosfets_of_the_cell():
    netlist, _ = case_files()
    names = [device.name for device in subckt_mosfets(netlist, "gisod_opamp")]
    assert names == ["xm1", "xm2", "xm3", "xm7"]
    pair = subckt_mosfets(netlist, "gisod_comp")[1]
    assert (pair.drain, pair.gate, pair.source) == ("tail", "inm", "pb")


# MARGINS

def test_margins_of_the_input_stages():
    netlist, listing = case_files()
    table = show_table(listing)
    opamp = saturation_margins(netlist, table, *OPAMP)
    comparator = saturation_margins(netlist, table, *COMPARATOR)
    # xm7 drives OUT, x3 is the replica inverter and x0 a shorted dummy, so none is counted
    assert opamp == pytest.approx({"xop.xm1": 0.21, "xop.xm2": 0.15, "xop.xm3": 0.10})
    # x1 is extracted with drain and source exchanged, so its Vds is negative; x4 is the tail
    # sink and x5 a diode load
    assert comparator == pytest.approx({"xcomp.x1": 0.32, "xcomp.x2": 0.36, "xcomp.x4": 0.17,
                                        "xcomp.x5": 0.45})


def test_headroom_picks_the_op_amp_when_it_is_worst():
    result = run_post("headroom", HEADROOM)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == [("sat_margin_mv", pytest.approx(100.0, abs=1e-6))]


# The comparator's pair, then its tail, made the worst device
@pytest.mark.parametrize("line, worse, margin_mv", [
    ("0.45                 -0.40", "0.45                 -0.12", 40.0),
    ("-0.55                  0.29", "-0.55                  0.15", 30.0),
])
def test_headroom_picks_the_comparator_device_that_is_worst(run_folder, line, worse, margin_mv):
    netlist, listing = case_files()
    assert line in listing
    listing = listing.replace(line, worse)
    (run_folder / "cells.spice").write_text(netlist)
    (run_folder / "run.log").write_text(listing)
    result = run_post("headroom", run_folder)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == [("sat_margin_mv", pytest.approx(margin_mv, abs=1e-6))]


# FAILURES

def test_device_missing_from_the_listing_fails():
    netlist, listing = case_files()
    listing = listing.replace("m.xop.xm2.msky130_fd_", "m.xop.xm9.msky130_fd_")
    with pytest.raises(DeviceError, match="0 listed devices match m.xop.xm2"):
        saturation_margins(netlist, show_table(listing), *OPAMP)


def test_garbled_value_fails():
    _, listing = case_files()
    with pytest.raises(DeviceError, match="unreadable value"):
        show_table(listing.replace("0.25", "0.2x5"))


def test_short_row_fails():
    _, listing = case_files()
    with pytest.raises(DeviceError, match="2 values for 3 devices"):
        show_table(listing.replace("-0.70                 -0.30", "-0.70"))


def test_cell_missing_from_the_netlist_fails():
    netlist, listing = case_files()
    with pytest.raises(DeviceError, match="0 definitions of gisod_drv"):
        saturation_margins(netlist, show_table(listing), "xdrv", "gisod_drv", ("la",))


def test_headroom_without_its_listing_fails(run_folder):
    shutil.copy(HEADROOM / "cells.spice", run_folder / "cells.spice")
    result = run_post("headroom", run_folder)
    assert result.returncode != 0
    assert "run.log" in result.stderr
    assert " = " not in result.stdout
