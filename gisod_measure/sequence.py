import re
from dataclasses import dataclass

import numpy as np

from .raw import load_vectors

# SEQUENCER TIMING
# The bench holds gisod_seq to these counts of its clock, whatever the RTL's own parameters say
PRECHARGE_CYCLES = 50000  # BIAS_EN high to the earliest EN
HOLDOFF_CYCLES = 16384  # EN low to the earliest EN again
SETTLE_CYCLES = 512  # EN high to READY high
FEW_CYCLES = (2, 8)  # RST low to EN high, and EN low to RST high
SYNC_CYCLES = (1, 4)  # TX_EN edge to the outputs, through the synchroniser
LATE_CYCLES = 14  # a start, a sleep or a wake-up allowed by the inputs is this late at most

# MARGINS
EDGE_S = 5e-9  # an output edge with its bridge and 1 kohm
TIE_S = 3e-9  # READY and EN falling together
TURN_OFF_S = 100e-9  # SW settles once EN falls, so edges this soon are the turn-off
ACTIVE_S = 1e-6  # READY needs an SW edge of each half this recently
UNKNOWN_S = 5e-9  # an output longer than this between its thresholds is unknown
SWITCH_LOW, SWITCH_HIGH = 0.2, 0.8  # SW edge hysteresis, share of VDDH
COMMON_MODE_V = 0.05  # each load node's distance from VDDH/2 when EN rises

OUTPUTS = ("en", "rst", "ready", "bias_en")
INPUTS = ("tx_en", "rst_n", "sleep")
SIGNALS = ("time", *OUTPUTS, *INPUTS, "swa", "swb", "loadp", "loadn")


class SequenceError(ValueError):
    pass


@dataclass
class Case:
    name: str
    start: float
    stop: float
    ready_rises: int  # READY rising edges the case must show
    en_rises: int  # and EN rising edges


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


def _high_within(time, flags, start, stop):
    """Whether flags holds at any sample from start to stop, or at either end."""
    inside = (time >= start) & (time <= stop)
    ends = np.interp([start, stop], time, flags.astype(float)) > 0.5
    return bool(np.any(flags[inside]) or np.any(ends))


def _low_runs(time, falls, rises):
    """(start, stop) of every interval from a fall to the next rise, or to the end."""
    intervals = []
    for fall in falls:
        later = rises[rises > fall]
        intervals.append((fall, later[0] if later.size else time[-1]))
    return intervals


def check_sequence(waves, vdd, vddh, period, cases, latency=0.0):
    """Failed checks of one run of the sequencer around the driver, as readable lines.

    latency is the delay with which the cosimulation hands on every output after the sequencer's
    own clock edge, so the inputs are read that much earlier than the outputs.
    """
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
    known_from = 1.5 * period + latency
    applied = {name: wave[name] for name in INPUTS}
    for name in INPUTS:
        wave[name] = np.interp(time - latency, time, applied[name], left=applied[name][0])
    high = {name: wave[name] > mid for name in OUTPUTS + INPUTS}
    edge = {}
    for name in OUTPUTS + INPUTS:
        for rising in (True, False):
            if name in OUTPUTS:
                # Before the first clock edge the registered outputs are unknown, not edges
                found = crossings(time, wave[name], mid, rising)
                edge[name, rising] = found[found > known_from]
            else:
                edge[name, rising] = crossings(time, applied[name], mid, rising) + latency
    sw_edges = [switch_edges(time, wave[name], vddh) for name in ("swa", "swb")]
    failures = []

    def fail(moment, text):
        failures.append(f"{moment * 1e6:10.4f} us  {text}")

    def level(name, moment):
        """An input's level as the outputs at moment saw it, or an output's at moment."""
        if name in INPUTS:
            return np.interp(moment - latency, time, applied[name])
        return np.interp(moment, time, wave[name])

    def input_within(name, start, stop, want_high):
        """Whether an input was at the wanted level at any moment from start to stop, as seen."""
        flags = (applied[name] > mid) == want_high
        return _high_within(time, flags, start - latency, stop - latency)

    def in_reset(moment, within):
        """Whether RST_N fell no more than within before moment and is still low."""
        fallen = _last_before(edge["rst_n", False], moment)
        return fallen is not None and moment - fallen <= within and level("rst_n", moment) < mid

    # KNOWN OUTPUTS
    # The bench clock first rises half a period after time zero, and every output must sit at a
    # rail one period after that
    for name in OUTPUTS:
        between = (wave[name] > 0.25 * vdd) & (wave[name] < 0.75 * vdd) & (time > known_from)
        for start, stop in runs(time, between):
            if stop - start > UNKNOWN_S:
                fail(start, f"{name.upper()} unknown for {(stop - start) * 1e9:.1f} ns")

    # RESET
    resets = _low_runs(time, edge["rst_n", False], edge["rst_n", True])
    if applied["rst_n"][0] < mid:
        first = edge["rst_n", True]
        resets.insert(0, (time[0] + latency, first[0] if first.size else time[-1]))
    for start, stop in resets:
        window = (time > start + EDGE_S) & (time < stop)
        if np.any(window & (high["en"] | high["ready"])):
            fail(start, "EN or READY high while RST_N is low")
        late = (time > max(start, known_from) + period + EDGE_S) & (time < stop)
        if np.any(late & ~high["rst"]):
            fail(start, "RST low one clock period into a reset")
        if np.any(late & high["bias_en"]):
            fail(start, "BIAS_EN high one clock period into a reset")

    # RST AND EN NEVER HIGH TOGETHER
    for start, _ in runs(time, high["en"] & high["rst"]):
        fail(start, "RST and EN high together")
    for moment in edge["rst", True]:
        if _level_at(time, wave["en"], moment) > mid:
            fail(moment, "RST rose while EN was high")

    # EN ONLY WITH THE BENCH CURRENTS ON
    for start, stop in runs(time, high["en"] & ~high["bias_en"]):
        if stop - start > EDGE_S:
            fail(start, "EN high while BIAS_EN is low")
    for moment in edge["bias_en", False]:
        if _level_at(time, wave["en"], moment) > mid:
            fail(moment, "BIAS_EN fell while EN was high")

    # PRECHARGE AND HOLDOFF BEFORE EVERY START
    for moment in edge["en", True]:
        risen = _last_before(edge["bias_en", True], moment)
        if risen is None:
            fail(moment, "EN rose with BIAS_EN never raised")
        elif (moment - risen) / period < PRECHARGE_CYCLES - 0.5:
            fail(moment, f"EN rose {(moment - risen) / period:.1f} cycles after BIAS_EN, "
                         f"inside the precharge of {PRECHARGE_CYCLES}")
        fallen = _last_before(edge["en", False], moment)
        if fallen is not None and (moment - fallen) / period < HOLDOFF_CYCLES - 0.5:
            fail(moment, f"EN rose {(moment - fallen) / period:.1f} cycles after it fell, "
                         f"inside the holdoff of {HOLDOFF_CYCLES}")

    # THE KEEPER HAS CENTRED THE FILTER WHEN EN RISES
    # Each load node is held, which also holds their common mode
    for moment in edge["en", True]:
        offsets = {name: _level_at(time, wave[name], moment) - vddh / 2
                   for name in ("loadp", "loadn")}
        worst = max(offsets, key=lambda name: abs(offsets[name]))
        if abs(offsets[worst]) > COMMON_MODE_V:
            fail(moment, f"EN rose with {worst.upper()} {offsets[worst] * 1e3:+.1f} mV from VDDH/2")

    # NOTHING SWITCHES WHILE EN IS LOW
    # The first edge of a burst may lead EN's own crossing of VDD/2 by part of its 1 ns edge
    for start, stop in runs(time, ~high["en"]):
        quiet_from = start + TURN_OFF_S if start > time[0] else start
        quiet_to = stop - EDGE_S if stop < time[-1] else stop
        for half, edges in zip("AB", sw_edges):
            during = edges[(edges > quiet_from) & (edges < quiet_to)]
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
        elif not input_within("tx_en", moment - SYNC_CYCLES[1] * period, moment, True):
            # The synchroniser lets EN rise up to its own delay after a short TX_EN pulse ends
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
        if in_reset(moment, EDGE_S):
            continue
        dropped = _last_before(edge["tx_en", False], moment)
        cycles = (moment - dropped) / period if dropped is not None else None
        if cycles is None or not SYNC_CYCLES[0] <= cycles <= SYNC_CYCLES[1]:
            fail(moment, "EN fell with neither TX_EN low nor a reset")

    # TX_EN NEVER WAITS ON READY
    for moment in edge["tx_en", False]:
        if level("rst_n", moment) < mid:
            continue
        if _level_at(time, wave["en"], moment + EDGE_S) > mid:
            later = edge["en", False][edge["en", False] > moment]
            if not later.size or later[0] - moment > SYNC_CYCLES[1] * period:
                fail(moment, "EN still high four cycles after TX_EN fell")

    # RST RISES A FEW CYCLES AFTER EN FALLS, OR A CYCLE INTO A RESET
    for moment in edge["en", False]:
        if in_reset(moment, EDGE_S):
            continue
        later = edge["rst", True][edge["rst", True] > moment]
        cycles = (later[0] - moment) / period if later.size else None
        if cycles is None or not FEW_CYCLES[0] - 0.5 <= cycles <= FEW_CYCLES[1] + 0.5:
            fail(moment, "RST did not rise a few cycles after EN fell")
    for moment in edge["rst", True]:
        reset = _last_before(edge["rst_n", False], moment)
        if reset is not None and level("rst_n", moment) < mid:
            if moment - reset > period + EDGE_S:
                fail(moment, "RST rose later than one cycle into a reset")
            continue
        fallen = _last_before(edge["en", False], moment)
        if fallen is not None and moment - fallen < (FEW_CYCLES[0] - 0.5) * period:
            fail(moment, "RST rose less than a few cycles after EN fell")

    # BIAS_EN FOLLOWS SLEEP
    # It falls only in a reset or with SLEEP high and TX_EN low, and rises only with RST_N high and
    # SLEEP low or TX_EN high, as the synchroniser saw them
    for moment in edge["bias_en", False]:
        if in_reset(moment, period + EDGE_S):
            continue
        seen = (moment - SYNC_CYCLES[1] * period, moment - SYNC_CYCLES[0] * period)
        if not (input_within("sleep", *seen, True) and input_within("tx_en", *seen, False)):
            fail(moment, "BIAS_EN fell with neither a reset nor SLEEP high and TX_EN low")
    for moment in edge["bias_en", True]:
        seen = (moment - SYNC_CYCLES[1] * period, moment - SYNC_CYCLES[0] * period)
        if level("rst_n", moment) < mid:
            fail(moment, "BIAS_EN rose while RST_N was low")
        elif not (input_within("sleep", *seen, False) or input_within("tx_en", *seen, True)):
            fail(moment, "BIAS_EN rose with SLEEP high and TX_EN low")
    late = LATE_CYCLES * period
    sleeping = high["sleep"] & ~high["tx_en"] & high["rst_n"] & ~high["en"]
    for start, stop in runs(time, sleeping):
        if np.any((time > start + late) & (time < stop) & high["bias_en"]):
            fail(start, f"BIAS_EN still high {LATE_CYCLES} cycles into a sleep")
    waking = (~high["sleep"] | high["tx_en"]) & high["rst_n"]
    for start, stop in runs(time, waking):
        if np.any((time > start + late) & (time < stop) & ~high["bias_en"]):
            fail(start, f"BIAS_EN still low {LATE_CYCLES} cycles after waking")

    # TX_EN STARTS A TRANSMIT ONCE THE PRECHARGE AND HOLDOFF ALLOW
    for moment in edge["tx_en", True]:
        seen = moment + SYNC_CYCLES[1] * period
        if level("rst_n", moment) < mid or level("en", seen) > mid:
            continue
        risen = _last_before(edge["bias_en", True], seen + late)
        fallen = _last_before(edge["en", False], seen)
        allowed = max(seen, risen + PRECHARGE_CYCLES * period if risen is not None else np.inf,
                      fallen + HOLDOFF_CYCLES * period if fallen is not None else -np.inf)
        deadline = allowed + late
        held = edge["tx_en", False][edge["tx_en", False] > moment]
        until = held[0] if held.size else time[-1]
        if deadline >= until or input_within("rst_n", moment, deadline, False):
            continue
        starts = edge["en", True]
        if not np.any((starts > moment) & (starts <= deadline)):
            fail(moment, "EN did not rise once the precharge and holdoff allowed it")

    # CASES
    for case in cases:
        for name, expected in (("ready", case.ready_rises), ("en", case.en_rises)):
            rises = edge[name, True]
            count = int(np.count_nonzero((rises >= case.start) & (rises < case.stop)))
            if count != expected:
                fail(case.start, f"{case.name}: {name.upper()} rose {count} times, not {expected}")
    return failures


def check_run(raw_path, vdd, vddh, period, cases, latency=0.0):
    waves = load_vectors(raw_path, list(SIGNALS[1:]))
    return check_sequence(waves, vdd, vddh, period, cases, latency)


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


def common_mode_excursion(time, common_mode, start, window):
    """Largest deviation of the common mode averaged over window, over the run after start.

    The average takes out the carrier's ripple, which both halves put on the loads in phase.
    """
    time = np.asarray(time, dtype=float)
    common_mode = np.asarray(common_mode, dtype=float)
    if time[-1] - start < 2 * window:
        raise SequenceError("the run is too short for the common mode's average")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (common_mode[1:]
                                                                     + common_mode[:-1]))))
    ends = time[time >= start + window]
    means = (area[time >= start + window] - np.interp(ends - window, time, area)) / window
    return float(means[np.argmax(np.abs(means))])
