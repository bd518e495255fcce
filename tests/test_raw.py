import numpy as np
import pytest
from conftest import CASES, write_raw

from gisod_measure import RawFileError, bare_name, find_plot, load_vectors, read_raw

CORRUPT = CASES / "corrupt"


# FILES FROM NGSPICE

def test_binary_file_with_two_plots():
    plots = read_raw(CASES / "divider.raw")
    assert [plot.points for plot in plots] == [208, 59]
    assert plots[0].names == ["time", "v(a)", "v(b)", "i(isrc)", "v(c)"]
    assert plots[1].names == ["time", "v(a)", "v(b)"]
    assert plots[0].scale[-1] == pytest.approx(2e-6)
    assert plots[1].scale[-1] == pytest.approx(1e-6)


def test_binary_values_follow_the_circuit():
    plot = read_raw(CASES / "divider.raw")[0]
    time = plot.scale
    source = plot.vector("a")
    assert np.allclose(source, np.sin(2 * np.pi * 1e6 * time), atol=1e-9)
    assert np.allclose(plot.vector("b"), source / 2, atol=1e-12)
    assert np.allclose(plot.vector("c"), 1.5)

    # A source delivering current shows it flowing out of its + terminal
    assert np.allclose(plot.vector("isrc"), -source / 2000, atol=1e-12)


def test_ascii_file_matches_binary():
    ascii_plot = read_raw(CASES / "divider_ascii.raw")[0]
    binary_plot = read_raw(CASES / "divider.raw")[1]
    assert ascii_plot.names == binary_plot.names
    assert np.allclose(ascii_plot.data, binary_plot.data, rtol=1e-12, atol=1e-15)


def test_complex_plot():
    plot = read_raw(CASES / "divider_ac.raw")[0]
    assert plot.is_complex
    frequency = plot.scale.real
    assert frequency == pytest.approx([0.5e6, 1e6, 1.5e6, 2e6, 2.5e6])
    expected = 1 / (1 + 1j * frequency / 1e6)  # 1 kohm and 159 pF
    assert np.allclose(plot.vector("d"), expected, rtol=1e-6)


def test_lookup_by_bare_name_any_case():
    plot = read_raw(CASES / "divider.raw")[0]
    assert np.array_equal(plot.vector("A"), plot.vector("v(a)"))
    assert np.array_equal(plot.vector("ISRC"), plot.vector("i(isrc)"))
    with pytest.raises(KeyError, match="vector 'nothere'"):
        plot.vector("nothere")
    assert bare_name(" V(Out) ") == "out"
    assert bare_name("i(ivdd)") == "ivdd"


def test_lookup_refuses_an_ambiguous_name(tmp_path):
    path = tmp_path / "both.raw"
    write_raw(path, {"time": [0.0, 1.0], "v(vdd)": [1.8, 1.8], "i(vdd)": [-1e-3, -1e-3]})
    plot = read_raw(path)[0]
    with pytest.raises(RawFileError, match="ambiguous"):
        plot.vector("vdd")
    assert plot.vector("v(vdd)")[0] == 1.8


def test_last_plot_holding_every_vector_is_used():
    plots = read_raw(CASES / "divider.raw")
    assert find_plot(plots, ["a", "b"]) is plots[1]
    assert find_plot(plots, ["a", "isrc"]) is plots[0]
    waves = load_vectors(CASES / "divider.raw", ["a", "isrc"])
    assert waves["time"].size == 208
    with pytest.raises(RawFileError, match="missing nothere"):
        load_vectors(CASES / "divider.raw", ["a", "nothere"])


def test_complex_plot_is_not_a_transient():
    with pytest.raises(RawFileError, match="not a transient"):
        load_vectors(CASES / "divider_ac.raw", ["d"])


# MISSING, TRUNCATED AND GARBLED FILES

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("name, message", [
    ("truncated_data.raw", r"truncated, the header gives 208 points of 5 variables"),
    ("truncated_tail.raw", r"truncated, the header gives 59 points"),
    ("truncated_header.raw", r"truncated or garbled, .* no Binary: or Values: line"),
    ("truncated_ascii.raw", r"truncated, .* Values section holds"),
    ("truncated_idle.raw", r"truncated"),
    ("points_too_many.raw", r"truncated"),
])
def test_truncated_files_fail(name, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(CORRUPT / name)


@pytest.mark.parametrize("name, message", [
    ("garbled_points.raw", r"garbled header .* 'no. points' is '2#8'"),
    ("garbled_variables.raw", r"garbled header .* No. Variables is 6 but 5 are listed"),
    ("garbled_bytes.raw", r"garbled header at byte 0"),
    ("garbled_flags.raw", r"garbled header .* Flags"),
    ("garbled_nan.raw", r"garbled, 1 values are not finite"),
    ("garbled_time.raw", r"garbled, its time vector is not monotonic"),
    ("garbled_trailing.raw", r"garbled, .* bytes after the data of plot 2"),
    ("points_too_few.raw", r"garbled, .* bytes after the data of plot 1"),
    ("garbled_ascii.raw", r"garbled value"),
])
def test_garbled_files_fail(name, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(CORRUPT / name)


def test_file_with_no_points_fails(tmp_path):
    path = tmp_path / "none.raw"
    write_raw(path, {"time": np.zeros(0), "v(a)": np.zeros(0)})
    with pytest.raises(RawFileError, match="holds no points"):
        read_raw(path)
