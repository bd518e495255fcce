import re
from dataclasses import dataclass

import numpy as np

from .raw import load_vectors

# SEQUENCER TIMING
# The bench holds gisod_seq to these counts of its clock, whatever the RTL's own parameters say
SETTLE_CYCLES = 512  # EN high to READY high
FEW_CYCLES = (2, 8)  # RST low to EN high, and EN low to RST high
SYNC_CYCLES = (1, 4)  # TX_EN edge to the outputs, through the synchroniser

# MARGINS
EDGE_S = 5e-9  # an output edge with its bridge and 1 kohm
TIE_S = 3e-9  # READY and EN falling together
TURN_OFF_S = 100e-9  # SW settles once EN falls, so edges this soon are the turn-off
ACTIVE_S = 1e-6  # READY needs an SW edge of each half this recently
UNKNOWN_S = 5e-9  # an output longer than this between its thresholds is unknown
SWITCH_LOW, SWITCH_HIGH = 0.2, 0.8  # SW edge hysteresis, share of VDDH

SIGNALS = ("time", "en", "rst", "ready", "tx_en", "rst_n", "swa", "swb")


class SequenceError(ValueError):
    pass


@dataclass
class Case:
    name: str
    start: float
    stop: float
    ready_rises: int  # READY rising edges the case must show


def crossings(time, values, level, rising):
    """Times at which values crosses level in one direction, interpolated."""
    above = values > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def runs(time, flags):
    """(start, stop) of every run of True samples."""
    padded = np.concatenate(([False], flags, [False]))
    change = np.flatnonzero(padded[1:] != padded[:-1])
    starts, stops = change[0::2], change[1::2] - 1
    return [(time[a], time[b]) for a, b in zip(starts, stops)]


def switch_edges(time, sw, vddh):
    """Times at which SW passes from one rail region to the other."""
    low, high = SWITCH_LOW * vddh, SWITCH_HIGH * vddh
    index = np.flatnonzero((sw < low) | (sw > high))
    if index.size < 2:
        return np.array([])
    region = sw[index] > high
    return time[index[1:][region[1:] != region[:-1]]]


def _last_before(times, moment):
    earlier = times[times <= moment]
    return earlier[-1] if earlier.size else None


def _level_at(time, values, moment):
    return np.interp(moment, time, values)


def check_sequence(waves, vdd, vddh, period, cases):
    """Failed checks of one run of the sequencer around the driver, as readable lines."""
    missing = [name for name in SIGNALS if name not in waves]
    if missing:
        raise SequenceError(f"the run lacks {', '.join(missing)}")
    time = np.asarray(waves["time"], dtype=float)
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise SequenceError("the run has no rising time scale")
    wave = {name: np.asarray(waves[name], dtype=float) for name in SIGNALS[1:]}
    if any(values.shape != time.shape or not np.all(np.isfinite(values))
           for values in wave.values()):
        raise SequenceError("a signal of the run is short or not finite")

    mid = vdd / 2
    high = {name: wave[name] > mid for name in ("en", "rst", "ready", "tx_en", "rst_n")}
    edge = {}
    for name in ("en", "rst", "ready", "tx_en", "rst_n"):
        edge[name, True] = crossings(time, wave[name], mid, True)
        edge[name, False] = crossings(time, wave[name], mid, False)
    sw_edges = [switch_edges(time, wave[name], vddh) for name in ("swa", "swb")]
    failures = []

    def fail(moment, text):
        failures.append(f"{moment * 1e6:10.4f} us  {text}")

    # KNOWN OUTPUTS
    # The bench clock first rises half a period after time zero, and every output must sit at a
    # rail one period after that
    for name in ("en", "rst", "ready"):
        between = (wave[name] > 0.25 * vdd) & (wave[name] < 0.75 * vdd) & (time > 1.5 * period)
        for start, stop in runs(time, between):
            if stop - start > UNKNOWN_S:
                fail(start, f"{name.upper()} unknown for {(stop - start) * 1e9:.1f} ns")

    # RESET
    for start, stop in runs(time, ~high["rst_n"]):
        window = (time > start + EDGE_S) & (time < stop)
        if np.any(window & (high["en"] | high["ready"])):
            fail(start, "EN or READY high while RST_N is low")
        late = (time > start + period + EDGE_S) & (time < stop)
        if np.any(late & ~high["rst"]):
            fail(start, "RST low one clock period into a reset")

    # RST AND EN NEVER HIGH TOGETHER
    for start, _ in runs(time, high["en"] & high["rst"]):
        fail(start, "RST and EN high together")
    for moment in edge["rst", True]:
        if _level_at(time, wave["en"], moment) > mid:
            fail(moment, "RST rose while EN was high")

    # NOTHING SWITCHES WHILE EN IS LOW
    for start, stop in runs(time, ~high["en"]):
        quiet_from = start + TURN_OFF_S if start > time[0] else start
        for half, edges in zip("AB", sw_edges):
            during = edges[(edges > quiet_from) & (edges < stop)]
            if during.size:
                fail(during[0], f"half {half} switched {during.size} times while EN was low")

    # READY ONLY WHILE SWITCHING
    for start, stop in runs(time, high["ready"]):
        moments = time[(time >= start) & (time <= stop)]
        for half, edges in zip("AB", sw_edges):
            position = np.searchsorted(edges, moments, side="right") - 1
            recent = np.where(position >= 0, edges[np.maximum(position, 0)], -np.inf)
            idle = moments - recent > ACTIVE_S
            if np.any(idle):
                fail(moments[idle][0], f"READY high while half {half} is not switching")
        if stop - start > TIE_S and np.any((time > start) & (time < stop - TIE_S) & ~high["en"]):
            fail(start, "READY high while EN is low")

    # EN RISES A FEW CYCLES AFTER RST FALLS
    for moment in edge["en", True]:
        fallen = _last_before(edge["rst", False], moment)
        cycles = (moment - fallen) / period if fallen is not None else None
        if cycles is None or not FEW_CYCLES[0] - 0.5 <= cycles <= FEW_CYCLES[1] + 0.5:
            fail(moment, "EN rose without RST falling a few cycles before")
        else:
            # The synchroniser lets EN rise up to its own delay after a short TX_EN pulse ends
            window = (time > moment - SYNC_CYCLES[1] * period) & (time < moment)
            if not np.any(window & high["tx_en"]):
                fail(moment, "EN rose with TX_EN low for the synchroniser's delay")

    # READY RISES THE SETTLING COUNT AFTER EN
    for moment in edge["ready", True]:
        risen = _last_before(edge["en", True], moment)
        if risen is None:
            fail(moment, "READY rose with EN never high")
            continue
        cycles = (moment - risen) / period
        if abs(cycles - SETTLE_CYCLES) > 0.5:
            fail(moment, f"READY rose {cycles:.1f} cycles after EN, not {SETTLE_CYCLES}")

    # EN FALLS WITH READY, FROM TX_EN OR A RESET
    for moment in edge["en", False]:
        ready_fall = edge["ready", False]
        was_ready = _level_at(time, wave["ready"], moment - EDGE_S) > mid
        if was_ready and not np.any(np.abs(ready_fall - moment) <= TIE_S):
            fail(moment, "EN fell without READY")
        reset = _last_before(edge["rst_n", False], moment)
        if reset is not None and moment - reset <= EDGE_S:
            continue
        dropped = _last_before(edge["tx_en", False], moment)
        cycles = (moment - dropped) / period if dropped is not None else None
        if cycles is None or not SYNC_CYCLES[0] <= cycles <= SYNC_CYCLES[1]:
            fail(moment, "EN fell with neither TX_EN low nor a reset")

    # TX_EN NEVER WAITS ON READY
    for moment in edge["tx_en", False]:
        if _level_at(time, wave["rst_n"], moment) < mid:
            continue
        if _level_at(time, wave["en"], moment + EDGE_S) > mid:
            later = edge["en", False][edge["en", False] > moment]
            if not later.size or later[0] - moment > SYNC_CYCLES[1] * period:
                fail(moment, "EN still high four cycles after TX_EN fell")

    # RST RISES A FEW CYCLES AFTER EN FALLS, OR A CYCLE INTO A RESET
    for moment in edge["en", False]:
        reset = _last_before(edge["rst_n", False], moment)
        if reset is not None and moment - reset <= EDGE_S:
            continue
        later = edge["rst", True][edge["rst", True] > moment]
        cycles = (later[0] - moment) / period if later.size else None
        if cycles is None or not FEW_CYCLES[0] - 0.5 <= cycles <= FEW_CYCLES[1] + 0.5:
            fail(moment, "RST did not rise a few cycles after EN fell")
    for moment in edge["rst", True]:
        reset = _last_before(edge["rst_n", False], moment)
        if reset is not None and _level_at(time, wave["rst_n"], moment) < mid:
            if moment - reset > period + EDGE_S:
                fail(moment, "RST rose later than one cycle into a reset")
            continue
        fallen = _last_before(edge["en", False], moment)
        if fallen is not None and moment - fallen < (FEW_CYCLES[0] - 0.5) * period:
            fail(moment, "RST rose less than a few cycles after EN fell")

    # TX_EN STARTS A TRANSMIT
    limit = (SYNC_CYCLES[1] + 2 * FEW_CYCLES[1]) * period
    for moment in edge["tx_en", True]:
        held = edge["tx_en", False][edge["tx_en", False] > moment]
        until = held[0] if held.size else time[-1]
        if until - moment < limit or np.any((time > moment) & (time < moment + limit)
                                            & ~high["rst_n"]):
            continue
        falls = edge["rst", False]
        if not np.any((falls > moment) & (falls < moment + limit)):
            fail(moment, "RST did not fall after TX_EN rose")

    # CASES
    for case in cases:
        rises = edge["ready", True]
        count = int(np.count_nonzero((rises >= case.start) & (rises < case.stop)))
        if count != case.ready_rises:
            fail(case.start, f"{case.name}: READY rose {count} times, not {case.ready_rises}")
    return failures


def check_run(raw_path, vdd, vddh, period, cases):
    waves = load_vectors(raw_path, list(SIGNALS[1:]))
    return check_sequence(waves, vdd, vddh, period, cases)


def reset_unknowns(log):
    """The count of unknown outputs from the Icarus reset test's log."""
    found = re.findall(r"^reset_unknowns = (\d+)$", log, re.MULTILINE)
    if len(found) != 1 or "$finish called" not in log:
        raise SequenceError("the reset test printed no single count of unknown outputs, "
                            "or did not reach its end")
    return int(found[0])


# START-UP OF THE MODEL
def start_up(time, sw, vddh, enable_at, tolerance=0.02, final_periods=20):
    """Delay to the first SW edge after EN, and the time after EN from which every period
    lies within tolerance of the final one."""
    edges = switch_edges(time, sw, vddh)
    edges = edges[edges > enable_at]
    rises = edges[::2]
    if rises.size < final_periods + 2:
        raise SequenceError(f"SW makes only {rises.size} cycles after EN")
    periods = np.diff(rises)
    final = np.median(periods[-final_periods:])
    off = np.flatnonzero(np.abs(periods / final - 1) > tolerance)
    settled = rises[off[-1] + 1] if off.size else rises[0]
    return edges[0] - enable_at, settled - enable_at, final


def ring_time_constant(time, common_mode, start, window=4e-6):
    """Decay time constant of the largest deviation of the common mode, window by window."""
    stops = np.arange(start + window, time[-1] + 1e-12, window)
    if stops.size < 3:
        raise SequenceError("the run is too short to fit the ring's decay")
    peaks = np.array([np.abs(common_mode[(time >= stop - window) & (time < stop)]).max()
                      for stop in stops])
    if np.any(peaks <= 0):
        raise SequenceError("the common mode does not ring")
    slope = np.polyfit(stops - window / 2, np.log(peaks), 1)[0]
    if slope >= 0:
        raise SequenceError("the ring does not decay")
    return -1 / slope
