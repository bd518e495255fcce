import numpy as np
import pytest
from conftest import write_raw

from gisod_measure.raw import RawFileError
from gisod_measure.sequence import (SETTLE_CYCLES, Case, SequenceError, check_run,
                                    check_sequence, reset_unknowns, ring_time_constant, start_up,
                                    switch_edges)

VDD, VDDH = 1.8, 5.0
PERIOD = 20e-9
STEP = 2e-9
CARRIER = 1 / 2.4e6


def levels(time, edges, start=0):
    """A 0 to VDD trace with 1 ns edges at the given times, each one toggling the level."""
    trace = np.full_like(time, float(start))
    level = start
    for moment in sorted(edges):
        level = 1 - level
        ramp = np.clip((time - moment) / 1e-9, 0.0, 1.0)
        trace = np.where(time >= moment, level + (1 - 2 * level) * (1 - ramp), trace)
    return VDD * trace


def sequence(ready_delay=SETTLE_CYCLES, rst_rise_after=4, en_fall_after=3, quiet=None,
             stall=None):
    """One transmit burst of a good sequencer around a switching model, with planted slips."""
    settle = SETTLE_CYCLES * PERIOD
    stop = settle + 20e-6
    time = np.arange(0.0, stop, STEP)
    tx_rise, tx_fall = 2e-6 + 0.3 * PERIOD, settle + 12e-6 + 0.6 * PERIOD
    rst_fall = tx_rise + 2.7 * PERIOD
    en_rise = rst_fall + 4 * PERIOD
    en_fall = tx_fall + en_fall_after * PERIOD
    ready_rise = en_rise + ready_delay * PERIOD
    waves = {
        "time": time,
        "rst_n": levels(time, [0.5e-6 + 0.4 * PERIOD]),
        "tx_en": levels(time, [tx_rise, tx_fall]),
        "rst": levels(time, [rst_fall, en_fall + rst_rise_after * PERIOD], start=1),
        "en": levels(time, [en_rise, en_fall]),
        "ready": levels(time, [ready_rise, en_fall]),
    }
    for index, name in enumerate(("swa", "swb")):
        phase = ((time - en_rise) / CARRIER + 0.25 * index) % 1.0
        switching = (time > en_rise) & (time < en_fall)
        if stall is not None:
            switching &= ~((time > stall[0]) & (time < stall[1]))
        if quiet is not None:
            switching |= (time > quiet[0]) & (time < quiet[1])
        waves[name] = np.where(switching, np.where(phase < 0.5, VDDH, 0.0), 2.1)
    cases = [Case("transmit burst", 0.0, stop, 1)]
    return waves, cases


def check(waves, cases):
    return check_sequence(waves, VDD, VDDH, PERIOD, cases)


def test_good_sequence_passes():
    assert check(*sequence()) == []


def test_ready_with_en_fails():
    failures = check(*sequence(ready_delay=0))
    assert any("READY rose 0.0 cycles after EN" in line for line in failures)


def test_ready_a_cycle_early_fails():
    failures = check(*sequence(ready_delay=SETTLE_CYCLES - 1))
    assert any(f"READY rose {SETTLE_CYCLES - 1}.0 cycles" in line for line in failures)


def test_rst_while_en_high_fails():
    failures = check(*sequence(rst_rise_after=-2))
    assert any("RST and EN high together" in line for line in failures)
    assert any("RST rose while EN was high" in line for line in failures)


def test_switching_while_en_low_fails():
    failures = check(*sequence(quiet=(1.0e-6, 1.5e-6)))
    assert any("half A switched" in line for line in failures)
    assert any("half B switched" in line for line in failures)


def test_ready_without_switching_fails():
    settle = SETTLE_CYCLES * PERIOD
    failures = check(*sequence(stall=(settle + 5e-6, settle + 8e-6)))
    assert any("READY high while half A is not switching" in line for line in failures)


def test_en_waiting_after_tx_en_fails():
    failures = check(*sequence(en_fall_after=30))
    assert any("EN still high four cycles after TX_EN fell" in line for line in failures)


def test_unknown_output_fails():
    waves, cases = sequence()
    waves["en"] = np.where((waves["time"] > 1e-6) & (waves["time"] < 1.1e-6), VDD / 2,
                           waves["en"])
    assert any("EN unknown" in line for line in check(waves, cases))


def test_case_count_fails():
    waves, _ = sequence()
    failures = check(waves, [Case("dropped burst", 0.0, waves["time"][-1], 0)])
    assert failures == [f"{0.0:10.4f} us  dropped burst: READY rose 1 times, not 0"]


def test_switch_edges_need_both_rails():
    time = np.arange(0.0, 1e-6, 1e-9)
    ringing = 2.5 + 1.2 * np.sin(2 * np.pi * 5e6 * time)
    assert switch_edges(time, ringing, VDDH).size == 0
    square = np.where((time // 100e-9) % 2 == 0, 0.0, VDDH)
    assert switch_edges(time, square, VDDH).size == 9


@pytest.mark.parametrize("damage", ["missing", "backwards", "nan", "short"])
def test_damaged_waves_fail(damage):
    waves, cases = sequence()
    if damage == "missing":
        del waves["swb"]
    elif damage == "backwards":
        waves["time"] = waves["time"][::-1].copy()
    elif damage == "nan":
        waves["ready"][100] = np.nan
    else:
        waves["en"] = waves["en"][:-5]
    with pytest.raises(SequenceError):
        check(waves, cases)


def test_raw_file_round_trip_and_truncation(tmp_path):
    waves, cases = sequence()
    path = tmp_path / "logic.raw"
    write_raw(path, {"time": waves["time"], **{f"v({name})": waves[name]
                                                for name in waves if name != "time"}})
    assert check_run(path, VDD, VDDH, PERIOD, cases) == []
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) // 2])
    with pytest.raises(RawFileError):
        check_run(path, VDD, VDDH, PERIOD, cases)


def test_reset_count():
    log = "reset test: 10 cycles checked\nreset_unknowns = 3\nseq_reset.sv:60: $finish called\n"
    assert reset_unknowns(log) == 3
    with pytest.raises(SequenceError):
        reset_unknowns(log.replace("$finish called", ""))
    with pytest.raises(SequenceError):
        reset_unknowns(log + "reset_unknowns = 0\n")
    with pytest.raises(SequenceError):
        reset_unknowns("reset_unknowns = x\n$finish called\n")


# START-UP FIGURES
def square_from(time, rises, vddh=VDDH):
    """High for the first half of each period that starts at a rise."""
    index = np.searchsorted(rises, time, side="right") - 1
    inside = index >= 0
    start = rises[np.clip(index, 0, None)]
    length = np.diff(rises, append=rises[-1] + (rises[-1] - rises[-2]))[np.clip(index, 0, None)]
    return np.where(inside & (time - start < length / 2), vddh, 0.0)


def test_start_up_known_answer():
    # Periods shrink from 600 to 400 ns over the first ten cycles after EN at 1 us
    periods = np.concatenate((np.linspace(600e-9, 400e-9, 10), np.full(60, 400e-9)))
    rises = 1.3e-6 + np.concatenate(([0.0], np.cumsum(periods)))
    time = np.arange(0.0, rises[-1], 1e-9)
    first, settled, period = start_up(time, square_from(time, rises), VDDH, 1e-6)
    assert first == pytest.approx(0.3e-6, abs=2e-9)
    assert period == pytest.approx(400e-9, abs=2e-9)
    # The ninth period, 422 ns, is the last more than 2% above 400 ns
    assert settled == pytest.approx(rises[9] - 1e-6, abs=2e-9)


def test_start_up_without_switching_fails():
    time = np.arange(0.0, 10e-6, 1e-9)
    with pytest.raises(SequenceError):
        start_up(time, np.full_like(time, 2.5), VDDH, 1e-6)


def test_ring_time_constant_known_answer():
    time = np.arange(0.0, 100e-6, 2e-9)
    ring = 1.5 * np.exp(-time / 40e-6) * np.sin(2 * np.pi * 212e3 * time)
    assert ring_time_constant(time, ring, 0.0) == pytest.approx(40e-6, rel=0.05)


def test_ring_that_grows_or_is_short_fails():
    time = np.arange(0.0, 100e-6, 2e-9)
    with pytest.raises(SequenceError):
        ring_time_constant(time, np.exp(time / 40e-6) * np.sin(2 * np.pi * 212e3 * time), 0.0)
    with pytest.raises(SequenceError):
        ring_time_constant(time[:4000], np.sin(2 * np.pi * 212e3 * time[:4000]), 0.0)
