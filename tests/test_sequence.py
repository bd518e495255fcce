import numpy as np
import pytest
from conftest import write_raw

from gisod_measure.raw import RawFileError
from gisod_measure.sequence import (HOLDOFF_CYCLES, PRECHARGE_CYCLES, SETTLE_CYCLES, Case,
                                    SequenceError, check_run, check_sequence,
                                    common_mode_excursion, reset_unknowns, start_up,
                                    switch_edges)

VDD, VDDH = 1.8, 5.0
PERIOD = 20e-9
FINE = 2e-9  # grid near edges and while switching
COARSE = 200e-9  # grid elsewhere
CARRIER = 1 / 2.4e6
KEEPER_TAU = 150e-6
KEPT = VDDH / 2 - 0.012  # where the keeper holds each load


def levels(time, edges, start=0):
    """A 0 to VDD trace with 1 ns edges at the given times, each one toggling the level."""
    trace = np.full_like(time, float(start))
    level = start
    for moment in sorted(edges):
        level = 1 - level
        ramp = np.clip((time - moment) / 1e-9, 0.0, 1.0)
        trace = np.where(time >= moment, level + (1 - 2 * level) * (1 - ramp), trace)
    return VDD * trace


def grid(stop, moments, windows):
    """A coarse time grid, fine around each moment and inside each window."""
    parts = [np.arange(0.0, stop, COARSE)]
    parts += [np.arange(max(moment - 200e-9, 0.0), moment + 200e-9, FINE) for moment in moments]
    parts += [np.arange(start, stop_, FINE) for start, stop_ in windows]
    time = np.unique(np.concatenate(parts))
    return time[(time >= 0) & (time < stop)]


def sequence(ready_delay=SETTLE_CYCLES, rst_rise_after=4, en_fall_after=3, quiet=None,
             stall=None, precharge=PRECHARGE_CYCLES + 4, holdoff=HOLDOFF_CYCLES + 4,
             bias_gap=None, bias_fall_before_en=None, sleep_bias_fall=4, bias_rise_after=5,
             load_offset=None, keeper_tau=KEEPER_TAU, latency=0.0):
    """Power-up, two bursts 10 us apart and a sleep of a good sequencer around a switching model,
    with planted slips. Times are in clock cycles where the sequencer counts them."""
    cycle = PERIOD
    rst_n_rise = 0.5e-6 + 0.4 * cycle
    bias_rise = rst_n_rise + bias_rise_after * cycle
    en_rise = [bias_rise + precharge * cycle]
    tx_rise = [en_rise[0] - 6.3 * cycle]
    tx_fall = [en_rise[0] + (ready_delay + 600) * cycle + 0.6 * cycle]
    en_fall = [tx_fall[0] + en_fall_after * cycle]
    tx_rise.append(tx_fall[0] + 10e-6 + 0.3 * cycle)
    en_rise.append(en_fall[0] + holdoff * cycle)
    tx_fall.append(en_rise[1] + (SETTLE_CYCLES + 250) * cycle + 0.6 * cycle)
    en_fall.append(tx_fall[1] + 3 * cycle)
    sleep_rise = en_fall[1] + 20e-6 + 0.2 * cycle
    stop = sleep_rise + 10e-6
    rst_fall = [moment - 4 * cycle for moment in en_rise]
    rst_rise = [en_fall[0] + rst_rise_after * cycle, en_fall[1] + 4 * cycle]
    ready_rise = [en_rise[0] + ready_delay * cycle, en_rise[1] + SETTLE_CYCLES * cycle]
    bias_edges = [bias_rise, sleep_rise + sleep_bias_fall * cycle]
    if bias_gap is not None:
        bias_edges += list(bias_gap)
    if bias_fall_before_en is not None:
        bias_edges[-1] = en_fall[1] - bias_fall_before_en * cycle

    moments = ([rst_n_rise] + tx_rise + tx_fall + en_rise + en_fall + rst_fall + rst_rise
               + ready_rise + bias_edges + [sleep_rise])
    moments += [moment + latency for moment in moments]
    time = grid(stop, moments, [(rise - 1e-6, fall + 2e-6) for rise, fall in zip(en_rise, en_fall)])

    # Outputs lag the inputs by the cosimulation's latency
    waves = {
        "time": time,
        "rst_n": levels(time, [rst_n_rise]),
        "tx_en": levels(time, tx_rise + tx_fall),
        "sleep": levels(time, [sleep_rise]),
        "rst": levels(time, [m + latency for m in rst_fall + rst_rise], start=1),
        "en": levels(time, [m + latency for m in en_rise + en_fall]),
        "ready": levels(time, [m + latency for m in ready_rise + en_fall]),
        "bias_en": levels(time, [m + latency for m in bias_edges]),
    }

    # Loads charged by the keeper from 0 V, and SW switching only while EN is high
    enabled = waves["en"] > VDD / 2
    charged = np.clip(time - bias_rise - latency, 0.0, None)
    kept = KEPT * (1 - np.exp(-charged / keeper_tau))
    for index, (name, load) in enumerate((("swa", "loadp"), ("swb", "loadn"))):
        waves[load] = kept.copy()
        if load_offset is not None and load_offset[0] == load:
            waves[load] += load_offset[1]
        phase = ((time - en_rise[0]) / CARRIER + 0.25 * index) % 1.0
        switching = enabled.copy()
        if stall is not None:
            switching &= ~((time > stall[0]) & (time < stall[1]))
        if quiet is not None:
            switching |= (time > quiet[0]) & (time < quiet[1])
        waves[name] = np.where(switching, np.where(phase < 0.5, VDDH, 0.0), waves[load])
    cases = [Case("power-up and two bursts", 0.0, stop, 2, 2)]
    return waves, cases, {"en_rise": en_rise, "en_fall": en_fall, "sleep_rise": sleep_rise,
                          "ready_rise": ready_rise}


def check(waves, cases, latency=0.0):
    return check_sequence(waves, VDD, VDDH, PERIOD, cases, latency)


def failures_of(**slips):
    waves, cases, _ = sequence(**slips)
    return check(waves, cases)


def test_good_sequence_passes():
    waves, cases, _ = sequence()
    assert check(waves, cases) == []


def test_good_sequence_with_latency_passes_only_when_told():
    waves, cases, _ = sequence(latency=60e-9)
    assert check(waves, cases, latency=60e-9) == []
    assert any("EN fell with neither TX_EN low nor a reset" in line
               for line in check(waves, cases, latency=0.0))


def test_ready_with_en_fails():
    failures = failures_of(ready_delay=0)
    assert any("READY rose 0.0 cycles after EN" in line for line in failures)


def test_ready_a_cycle_early_fails():
    failures = failures_of(ready_delay=SETTLE_CYCLES - 1)
    assert any(f"READY rose {SETTLE_CYCLES - 1}.0 cycles" in line for line in failures)


def test_rst_while_en_high_fails():
    failures = failures_of(rst_rise_after=-2)
    assert any("RST and EN high together" in line for line in failures)
    assert any("RST rose while EN was high" in line for line in failures)


def test_switching_while_en_low_fails():
    failures = failures_of(quiet=(600e-6, 600.5e-6))
    assert any("half A switched" in line for line in failures)
    assert any("half B switched" in line for line in failures)


def test_ready_without_switching_fails():
    _, _, moments = sequence()
    stall = (moments["ready_rise"][0] + 2e-6, moments["ready_rise"][0] + 5e-6)
    failures = failures_of(stall=stall)
    assert any("READY high while half A is not switching" in line for line in failures)


def test_en_waiting_after_tx_en_fails():
    failures = failures_of(en_fall_after=30)
    assert any("EN still high four cycles after TX_EN fell" in line for line in failures)


def test_unknown_output_fails():
    waves, cases, _ = sequence()
    for name in ("en", "bias_en"):
        broken = dict(waves)
        broken[name] = np.where((waves["time"] > 300e-6) & (waves["time"] < 302e-6), VDD / 2,
                                waves[name])
        assert any(f"{name.upper()} unknown" in line for line in check(broken, cases))


def test_case_count_fails():
    waves, _, _ = sequence()
    failures = check(waves, [Case("one burst", 0.0, waves["time"][-1], 1, 1)])
    assert failures == [f"{0.0:10.4f} us  one burst: READY rose 2 times, not 1",
                        f"{0.0:10.4f} us  one burst: EN rose 2 times, not 1"]


# PRECHARGE, HOLDOFF AND BIAS_EN
def test_en_inside_the_precharge_fails():
    failures = failures_of(precharge=PRECHARGE_CYCLES - 100)
    assert any(f"{PRECHARGE_CYCLES - 100}.0 cycles after BIAS_EN, inside the precharge" in line
               for line in failures)


def test_en_inside_the_holdoff_fails():
    failures = failures_of(holdoff=HOLDOFF_CYCLES - 50)
    assert any(f"EN rose {HOLDOFF_CYCLES - 50}.0 cycles after it fell, inside the holdoff" in line
               for line in failures)


def test_en_late_after_the_holdoff_fails():
    failures = failures_of(holdoff=HOLDOFF_CYCLES + 100)
    assert any("EN did not rise once the precharge and holdoff allowed it" in line
               for line in failures)


def test_bias_en_low_during_a_burst_fails():
    _, _, moments = sequence()
    middle = moments["en_rise"][0] + 100 * PERIOD
    failures = failures_of(bias_gap=(middle, middle + 50 * PERIOD))
    assert any("EN high while BIAS_EN is low" in line for line in failures)
    assert any("BIAS_EN fell while EN was high" in line for line in failures)
    assert any("BIAS_EN fell with neither a reset nor SLEEP high" in line for line in failures)


def test_bias_en_falling_before_en_fails():
    failures = failures_of(bias_fall_before_en=2)
    assert any("BIAS_EN fell while EN was high" in line for line in failures)
    assert any("EN high while BIAS_EN is low" in line for line in failures)


def test_bias_en_held_in_sleep_fails():
    failures = failures_of(sleep_bias_fall=40)
    assert any("BIAS_EN still high 14 cycles into a sleep" in line for line in failures)


def test_bias_en_late_after_reset_fails():
    failures = failures_of(bias_rise_after=30)
    assert any("BIAS_EN still low 14 cycles after waking" in line for line in failures)


@pytest.mark.parametrize("load", ["loadp", "loadn"])
@pytest.mark.parametrize("offset", [0.07, -0.07])
def test_load_off_centre_at_en_fails(load, offset):
    # Only one load is off, so the check must read each, whichever it is
    failures = failures_of(load_offset=(load, offset))
    assert len(failures) == 2
    assert all(f"EN rose with {load.upper()} {'+' if offset > 0 else '-'}" in line
               for line in failures)


def test_load_just_inside_the_limit_passes():
    # The first burst starts 15.2 mV low and the second 12.3 mV, where the keeper holds them
    assert failures_of(load_offset=("loadn", -0.034)) == []
    assert failures_of(load_offset=("loadp", 0.062)) == []


def test_slow_keeper_fails_at_the_first_burst_only():
    failures = failures_of(keeper_tau=300e-6)
    assert len(failures) == 1 and "EN rose with LOADP -" in failures[0]


@pytest.mark.parametrize("damage", ["missing", "missing_input", "missing_load", "backwards",
                                    "nan", "short"])
def test_damaged_waves_fail(damage):
    waves, cases, _ = sequence()
    if damage == "missing":
        del waves["swb"]
    elif damage == "missing_input":
        del waves["sleep"]
    elif damage == "missing_load":
        del waves["loadn"]
    elif damage == "backwards":
        waves["time"] = waves["time"][::-1].copy()
    elif damage == "nan":
        waves["loadp"][100] = np.nan
    else:
        waves["bias_en"] = waves["bias_en"][:-5]
    with pytest.raises(SequenceError):
        check(waves, cases)


def test_raw_file_round_trip_and_truncation(tmp_path):
    waves, cases, _ = sequence()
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


def test_switch_edges_need_both_rails():
    time = np.arange(0.0, 1e-6, 1e-9)
    ringing = 2.5 + 1.2 * np.sin(2 * np.pi * 5e6 * time)
    assert switch_edges(time, ringing, VDDH).size == 0
    square = np.where((time // 100e-9) % 2 == 0, 0.0, VDDH)
    assert switch_edges(time, square, VDDH).size == 9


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


def test_common_mode_excursion_known_answer():
    # A 40 mV step decaying with 100 us under a 2 MHz ripple of 30 mV, from 10 us
    time = np.arange(0.0, 200e-6, 2e-9)
    after = np.clip(time - 10e-6, 0.0, None)
    step = np.where(time >= 10e-6, -0.04 * np.exp(-after / 100e-6), 0.0)
    ripple = 0.03 * np.sin(2 * np.pi * 2e6 * time)
    found = common_mode_excursion(time, step + ripple, 10e-6, 1e-6)
    assert found == pytest.approx(-0.04 * (1 - 0.005), abs=0.4e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_common_mode_excursion_keeps_the_larger_side(sign):
    time = np.arange(0.0, 50e-6, 10e-9)
    dip = np.where((time > 20e-6) & (time < 30e-6), -0.02, 0.0)
    bump = np.where((time > 35e-6) & (time < 45e-6), 0.03, 0.0)
    found = common_mode_excursion(time, sign * (dip + bump), 0.0, 1e-6)
    assert found == pytest.approx(sign * 0.03)


def test_common_mode_excursion_of_a_short_run_fails():
    time = np.arange(0.0, 3e-6, 2e-9)
    with pytest.raises(SequenceError):
        common_mode_excursion(time, np.zeros_like(time), 2e-6, 1e-6)
