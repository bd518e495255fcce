import math
import os
import subprocess
import sys

import numpy as np
import pytest
from conftest import ROOT, driver_cycle, driver_waves

from gisod_measure.describing import (first_order_loop, hd3_dbc, lc_transfer,
                                      limit_cycle_frequency, prediction)
from gisod_measure.measure import MeasurementError
from gisod_measure.model import (Divider, Keeper, carrier_gbw, divider_elements,
                                 frequency_error_pct, integrator_path, keeper_legs, loop_delay,
                                 path_lag, printed)

DIVIDER = Divider(rf1=80e3, rf2=66e3, rin=29e3, cpole=10.5e-12, cint=2.47e-12)


# PRINTOUT

def test_printed_reads_each_name():
    log = "No. of Data Rows : 1\nrf_ohm = 1.4754e+05\ndc_gain_db          =  7.435001e+01\n"
    assert printed(log, ["rf_ohm", "dc_gain_db"]) == {"rf_ohm": 1.4754e5, "dc_gain_db": 74.35001}


def test_printed_reads_indexed_names():
    log = "path_re[0] = 1.5e-2\npath_re[1] = 2.5e-2\n"
    assert printed(log, ["path_re[1]"]) == {"path_re[1]": 2.5e-2}


@pytest.mark.parametrize("log", ["", "rf_ohm = 1\nrf_ohm = 2\n", "rf_ohm = nan\n",
                                 "rf_ohm = 1.2.3\n", "rf_ohm =\n"])
def test_printed_fails_on_missing_repeated_or_garbled_values(log):
    with pytest.raises(MeasurementError):
        printed(log, ["rf_ohm"])


# FILTER-DIVIDER

def divider_ports(divider, frequency):
    """SW admittance with X and Y held, and X's current with 1 V on Y, of the lumped network."""
    s = 2j * math.pi * frequency
    shunt = 1 / divider.rf2 + s * divider.cpole
    return 1 / (divider.rf1 + 1 / shunt), s * divider.cint


def test_divider_elements_known_answer():
    sw, x = divider_ports(DIVIDER, 1e6)
    found = divider_elements(DIVIDER.rf, DIVIDER.rin, DIVIDER.rf2 / DIVIDER.rf, sw, x, 1e6)
    assert found.rf1 == pytest.approx(80e3)
    assert found.rf2 == pytest.approx(66e3)
    assert found.cpole == pytest.approx(10.5e-12, rel=1e-9)
    assert found.cint == pytest.approx(2.47e-12, rel=1e-9)
    assert found.tau_g == pytest.approx(10.5e-12 * 80e3 * 66e3 / 146e3)


def test_divider_elements_read_the_pole_share_the_right_way_round():
    sw, x = divider_ports(DIVIDER, 1e6)
    swapped = divider_elements(DIVIDER.rf, DIVIDER.rin, DIVIDER.rf1 / DIVIDER.rf, sw, x, 1e6)
    assert swapped.rf1 == pytest.approx(66e3)
    assert swapped.cpole != pytest.approx(10.5e-12, rel=0.05)


@pytest.mark.parametrize("rf, pole_share, x", [(0.0, 0.5, 1e-5j), (146e3, 1.0, 1e-5j),
                                              (146e3, 0.45, -1e-5j)])
def test_divider_elements_fail_on_impossible_readings(rf, pole_share, x):
    sw, _ = divider_ports(DIVIDER, 1e6)
    with pytest.raises(MeasurementError):
        divider_elements(rf, 29e3, pole_share, sw, x, 1e6)


# OP-AMP

def one_pole(gbw, gain_db, frequency):
    dc_gain = 10 ** (gain_db / 20)
    return dc_gain / (1 + 1j * frequency * dc_gain / gbw)


@pytest.mark.parametrize("gbw", [40e6, 67e6, 134e6])
def test_carrier_gbw_recovers_a_single_pole(gbw):
    feedback = 0.54 * np.exp(1j * math.radians(57))
    gain = one_pole(gbw, 74.0, 2e6)
    assert carrier_gbw(gain, gain * feedback, 74.0, 2e6) == pytest.approx(gbw, rel=1e-6)


def test_carrier_gbw_fails_on_a_leading_loop():
    with pytest.raises(MeasurementError):
        carrier_gbw(10 + 0j, 10 + 10j, 74.0, 2e6)


# SW TO Y PATH

def test_integrator_path_is_the_ideal_integrator_at_high_gain():
    frequency = 2e6
    s = 2j * math.pi * frequency
    ideal = -1 / (s * DIVIDER.cint * DIVIDER.rf * (1 + s * DIVIDER.tau_g))
    assert integrator_path(frequency, DIVIDER, 200.0, 1e15, 1e3) == pytest.approx(ideal, rel=1e-6)


def test_path_lag_recovers_a_planted_delay():
    frequencies = np.array([1.5e6, 2e6, 3e6])
    model = integrator_path(frequencies, DIVIDER, 74.0, 67e6, 1e3)
    measured = model * np.exp(-2j * math.pi * frequencies * 2.5e-9)
    assert path_lag(frequencies, measured, DIVIDER, 74.0, 67e6, 1e3) == pytest.approx(2.5e-9)
    early = model * np.exp(2j * math.pi * frequencies * 1e-9)
    assert path_lag(frequencies, early, DIVIDER, 74.0, 67e6, 1e3) == pytest.approx(-1e-9)


def test_path_lag_fails_on_missing_points():
    with pytest.raises(MeasurementError):
        path_lag([1e6, 2e6], [1 + 0j], DIVIDER, 74.0, 67e6, 1e3)
    with pytest.raises(MeasurementError):
        path_lag([1e6], [0j], DIVIDER, 74.0, 67e6, 1e3)


# LOOP DELAY

def two_paths(soft, hard):
    waves = {}
    for suffix, (rise, fall) in (("s", soft), ("h", hard)):
        path = driver_waves([driver_cycle(100, 340, 3.8, 4.0, rise, fall)], 440)
        for node in ("inp", "inm", "gp", "gn", "sw"):
            waves[f"{node}_{suffix}"] = path[node]
        waves["time"], waves["vddh"] = path["time"], path["vddh"]
    return waves


@pytest.mark.parametrize("soft, hard", [((8.0, 7.5), (11.6, 12.1)), ((7.5, 8.0), (12.1, 11.6))])
def test_loop_delay_in_both_orders(soft, hard):
    delay = loop_delay(two_paths(soft, hard))
    assert delay.soft_rise == pytest.approx(soft[0] * 1e-9, abs=2e-12)
    assert delay.soft_fall == pytest.approx(soft[1] * 1e-9, abs=2e-12)
    assert delay.hard_rise == pytest.approx(hard[0] * 1e-9, abs=2e-12)
    assert delay.hard_fall == pytest.approx(hard[1] * 1e-9, abs=2e-12)
    assert delay.soft == pytest.approx(7.75e-9, abs=2e-12)


def test_loop_delay_fails_without_a_path():
    waves = two_paths((8.0, 7.5), (11.6, 12.1))
    waves["sw_h"] = np.zeros_like(waves["sw_h"])
    with pytest.raises(MeasurementError):
        loop_delay(waves)


# KEEPER

def keeper_current(keeper, sw, vddh=5.0):
    """Current out of SW of two legs, one to VDDH and one to VSS."""
    return (vddh - sw) / keeper.top - sw / keeper.bottom


@pytest.mark.parametrize("top, bottom", [(39.0e3, 44.9e3), (44.9e3, 39.0e3)])
def test_keeper_legs_in_both_orders(top, bottom):
    planted = Keeper(top=top, bottom=bottom)
    found = keeper_legs(1.25, keeper_current(planted, 1.25), 3.75, keeper_current(planted, 3.75),
                        5.0)
    assert found.top == pytest.approx(top)
    assert found.bottom == pytest.approx(bottom)


def test_keeper_source_of_the_tt_legs():
    keeper = Keeper(top=39.0e3, bottom=44.9e3)
    assert keeper.resistance == pytest.approx(20.87e3, rel=1e-3)
    assert keeper.level(5.0) == pytest.approx(2.676, abs=1e-3)


@pytest.mark.parametrize("v1, i1, v2, i2", [
    (3.75, -50e-6, 1.25, 60e-6),   # voltages swapped
    (1.25, -50e-6, 3.75, 60e-6),   # current rising with SW
    (1.25, 10e-6, 3.75, 9.99e-6),  # a source far above VDDH
    (1.25, -10e-6, 3.75, -20e-6),  # and below VSS
    (1.25, 60e-6, 1.25, -50e-6),   # one voltage twice
])
def test_keeper_legs_fail_on_impossible_readings(v1, i1, v2, i2):
    with pytest.raises(MeasurementError):
        keeper_legs(v1, i1, v2, i2, 5.0)


# AGREEMENT

def test_frequency_error_in_both_orders():
    assert frequency_error_pct(2.2e6, 2.0e6) == pytest.approx(10.0)
    assert frequency_error_pct(1.8e6, 2.0e6) == pytest.approx(10.0)
    assert frequency_error_pct(2.0e6, 2.2e6) == pytest.approx(100 * 0.2 / 2.2)


@pytest.mark.parametrize("model, transistors", [(2e6, 0.0), (0.0, 2e6), (2e6, -2e6)])
def test_frequency_error_fails_without_a_frequency(model, transistors):
    with pytest.raises(MeasurementError):
        frequency_error_pct(model, transistors)


# DESCRIBING FUNCTION

def test_limit_cycle_of_the_thesis_loop():
    # Two poles and no delay oscillate at 1 / (2 pi tau_g) (Design of a Switching xDSL Line
    # Driver, section 3.4.1)
    tau_g = 1 / (2 * math.pi * 6e6)
    assert limit_cycle_frequency(lambda s: 1 / (s * (1 + s * tau_g) ** 2)) == pytest.approx(
        6e6, rel=1e-6)


def test_limit_cycle_with_a_pole_and_a_delay():
    tau_g, delay = 400e-9, 12.5e-9
    f0 = limit_cycle_frequency(first_order_loop(tau_g, delay, 1e15)[1])
    omega = 2 * math.pi * f0
    assert math.atan(omega * tau_g) + omega * delay == pytest.approx(math.pi / 2, abs=1e-6)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(tau_g * delay)), rel=0.02)


@pytest.mark.parametrize("vm", [0.2, 0.5, 0.8])
def test_hd3_matches_the_closed_form(vm):
    # With Re(F1 G(n w)) = Re(F1 G(w)) / n^4 the series has a closed form through B5. This is
    # the thesis' equation 3.58 with B5 taken as x^5 - 5/2 x^4 + 5/3 x^3 - 1/6 x, so its 184
    # reads 56.
    tau_g, f0, tone = 1 / (2 * math.pi * 6e6), 6e6, 200e3
    f1 = lambda s: 1 / s  # noqa: E731
    loop = np.real(1 / (2j * math.pi * f0 * (1 + 2j * math.pi * f0 * tau_g) ** 2))
    closed = (-5 * math.pi ** 4 * loop * vm ** 2 * (3 * vm ** 2 - 8)
              / (5760 * f1(2j * math.pi * tone)
                 + 2 * math.pi ** 4 * loop * (15 * vm ** 4 - 60 * vm ** 2 + 56)))
    found = hd3_dbc(vm, tone, f0, f1, lambda n, w: loop / n ** 4, compensated=False)
    assert found == pytest.approx(20 * math.log10(abs(closed)), abs=1e-6)


def test_hd3_grows_with_the_tone():
    f1, f1g = first_order_loop(400e-9, 12.5e-9, 70e6)
    f0 = limit_cycle_frequency(f1g)
    real = lambda n, w: np.real(f1g(1j * n * w))  # noqa: E731
    assert hd3_dbc(0.6, 100e3, f0, f1, real) > hd3_dbc(0.3, 100e3, f0, f1, real) + 6
    assert hd3_dbc(0.6, 150e3, f0, f1, real) > hd3_dbc(0.6, 50e3, f0, f1, real)


@pytest.mark.parametrize("vm", [0.0, 1.0, -0.5])
def test_hd3_fails_outside_the_swing(vm):
    f1, f1g = first_order_loop(400e-9, 12.5e-9, 70e6)
    with pytest.raises(MeasurementError):
        hd3_dbc(vm, 100e3, 2e6, f1, lambda n, w: np.real(f1g(1j * n * w)))


def test_lc_filter_is_the_300_khz_butterworth():
    passband = abs(lc_transfer(0.0))
    assert passband == pytest.approx(50 / 50.79)
    assert abs(lc_transfer(300e3)) / passband == pytest.approx(1 / math.sqrt(2), rel=0.03)


def test_prediction_of_the_ideal_loop():
    # The ideal-loop case of the architecture (400 ns, 12.5 ns) reads 2.11 MHz in a time-step run,
    # and the describing function about 6 % higher
    f0, hd3 = prediction(400e-9, 12.5e-9, 1e15, 0.6)
    assert f0 == pytest.approx(2.24e6, rel=0.01)
    assert -70 < hd3 < -50


# BENCH COMMAND

def test_model_bench_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "tools/model_bench.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def test_model_bench_fails_on_a_missing_header(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDDH="5.0",
                       SIGNOFF_HEADER=str(tmp_path / "absent.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    done = subprocess.run([sys.executable, "tools/model_bench.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
