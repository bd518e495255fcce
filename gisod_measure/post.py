import os
import re
import sys
from pathlib import Path

import numpy as np

from .measure import (MeasurementError, band_excursion, coherent_spectrum, common_mode_deviation,
                      crossings, driver_edges, differential_offset, frequency, limit_cycle_running,
                      peak_over, signed_gain, supply_power, whole_cycles)
from .devices import DeviceError, saturation_margins, show_table
from .raw import RawFileError, load_vectors

LOAD_OHM = 100.0  # differential line load
TONE_HZ = 100e3
MIN_CYCLES = 2  # whole carrier cycles a window must hold
IDLE_SETTLED_S = 2e-6  # the limit cycle has settled from the preset filter levels
IDLE_POWER_S = 10e-6  # window of the idle power
OFFSET_SETTLED_S = 2e-6  # the loop and the differential filter have settled to the offset
TONE_SETTLED_S = 5e-6  # the tone's start transient has left the filter
TONE_PERIODS = 5  # tone periods that the spectrum reads
READY_S = 512 / 50e6  # the sequencer's settling count at its 50 MHz clock, EN high to READY high
RUNNING_S = 5e-6  # the window after READY in which the loop must be running

# INPUT STAGES
# instance in the headroom deck, its cell, and the nets of its pair, loads and tail
INPUT_STAGES = [("xop", "gisod_opamp", ("a", "d", "t", "ts")),
                ("xcomp", "gisod_comp", ("pa", "pb", "tail"))]


class PostError(RuntimeError):
    pass


def _run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set, so there is no run folder to read")
    path = Path(folder)
    if not path.is_dir():
        raise PostError(f"run folder {path} does not exist")
    return path


def _load(file_name, names):
    return load_vectors(_run_folder() / file_name, names)


def _last(waves, length):
    time = waves["time"]
    stop = time[-1]
    start = stop - length
    if start < time[0]:
        raise PostError(f"the run lasts {stop - time[0]:.6g} s, shorter than the "
                        f"{length:.6g} s window")
    return start, stop


def _supplies(waves):
    return [(waves["vdd"], waves["ivdd"]), (waves["vddh"], waves["ivddh"])]


def _positive_power(power, where):
    if not power > 0:
        raise PostError(f"the supplies deliver {power * 1e3:.6g} mW {where}; "
                        f"a supply current has the wrong sign or is not the source's")
    return power


# BENCHES

def idle():
    waves = _load("idle.raw", ["outp", "outn", "vdd", "vddh", "ivdd", "ivddh"])
    time = waves["time"]
    half = waves["vddh"] / 2
    stop = time[-1]

    freq_a = frequency(time, waves["outp"], half, IDLE_SETTLED_S, stop, MIN_CYCLES)
    freq_b = frequency(time, waves["outn"], half, IDLE_SETTLED_S, stop, MIN_CYCLES)
    figures = [("freq_mhz", freq_a / 1e6), ("freq_mhz", freq_b / 1e6)]

    # The supply power read over 3 to 5 us windows scatters by about 15% about its 10 us mean,
    # where the frequency holds within 0.5% from 2 us on, so a run too short for the 10 us
    # window reads the frequency alone
    if stop - time[0] >= (IDLE_SETTLED_S + IDLE_POWER_S) * (1 - 1e-6):
        start, stop = _last(waves, IDLE_POWER_S)
        first, last, _ = whole_cycles(time, waves["outp"], half, start, stop, MIN_CYCLES)
        power = _positive_power(supply_power(time, _supplies(waves), first, last), "at idle")
        figures.append(("power_mw", power * 1e3))
    return figures


def tone():
    waves = _load("tone.raw", ["dacp", "dacn", "loadp", "loadn", "vdd", "vddh", "ivdd", "ivddh"])
    time = waves["time"]
    start = TONE_SETTLED_S
    periods = TONE_PERIODS
    stop = start + periods / TONE_HZ

    load = coherent_spectrum(time, waves["loadp"] - waves["loadn"], TONE_HZ, start, periods)
    dac = coherent_spectrum(time, waves["dacp"] - waves["dacn"], TONE_HZ, start, periods)
    gain = signed_gain(load.fundamental, dac.fundamental)

    load_power = abs(load.fundamental) ** 2 / (2 * LOAD_OHM)
    supplied = _positive_power(supply_power(time, _supplies(waves), start, stop), "with the tone")
    return [("vload_pk_v", abs(load.fundamental)), ("gain", gain), ("hd3_dbc", load.hd3_dbc),
            ("efficiency_pct", 100 * load_power / supplied)]


def offset():
    waves = _load("offset.raw", ["loadp", "loadn", "outp", "outn", "vddh"])
    half = waves["vddh"] / 2
    stop = waves["time"][-1]
    vout = differential_offset(waves["time"], waves["loadp"], waves["outp"], waves["loadn"],
                               waves["outn"], half, OFFSET_SETTLED_S, stop, MIN_CYCLES)

    # The halves run free at slightly different frequencies under mismatch, so the carriers no
    # longer cancel across the line
    differential = waves["loadp"] - waves["loadn"]
    ripple = peak_over(waves["time"], differential, OFFSET_SETTLED_S, stop) + \
        peak_over(waves["time"], -differential, OFFSET_SETTLED_S, stop)
    return [("vout_mv", vout * 1e3), ("ripple_mv", ripple * 1e3)]


def driver():
    waves = _load("driver.raw", ["inp", "inm", "gp", "gn", "sw", "vddh"])
    timing = driver_edges(waves["time"], waves["inp"], waves["inm"], waves["gp"], waves["gn"],
                          waves["sw"], waves["vddh"])
    return [("nonoverlap_ns", timing.nonoverlap_rise * 1e9),
            ("nonoverlap_ns", timing.nonoverlap_fall * 1e9),
            ("delay_ns", timing.delay_rise * 1e9),
            ("delay_ns", timing.delay_fall * 1e9),
            ("skew_ns", timing.skew * 1e9)]


# OPERATING POINTS

# ngspice falls back to a transient operating point without an error, and its end state need not
# be the circuit's DC solution, so a run that took it is refused.
_TRANSIENT_OP = re.compile(r"\btransient op\b", re.IGNORECASE)


def _operating_point():
    path = _run_folder() / "run.log"
    if not path.is_file():
        raise PostError(f"{path} is missing, so the operating point cannot be checked")
    log = path.read_text(errors="replace")
    if _TRANSIENT_OP.search(log):
        raise PostError(f"{path}: the operating point did not converge, ngspice fell back to a "
                        f"transient operating point")
    if "Initial Transient Solution" not in log:
        raise PostError(f"{path} holds no initial transient solution, so no transient started "
                        f"from an operating point")


def _supply_up(file_name, vddh):
    """VDDH at the end of the run, which must have come up."""
    if not vddh[-1] > 0:
        raise PostError(f"{file_name}: VDDH ends at {vddh[-1]:.6g} V, the supply never came up")
    return vddh[-1]


def _burst_start(file_name):
    """Figures of a burst from EN rising to the end of the run, READY plus 5 us."""
    waves = _load(file_name, ["outp", "outn", "loadp", "loadn", "vddh", "en", "ilp", "iln"])
    time = waves["time"]
    vddh = waves["vddh"]
    _supply_up(file_name, vddh)
    rising = crossings(time, waves["en"], 0.5 * np.max(waves["en"]), "rise")
    if rising.size != 1:
        raise PostError(f"{file_name}: EN rises {rising.size} times, the run must hold one burst")
    enable = rising[0]
    ready = enable + READY_S
    stop = time[-1]
    if stop - ready < RUNNING_S:
        raise PostError(f"{file_name}: the run ends {(stop - ready) * 1e6:.6g} us after READY, "
                        f"short of {RUNNING_S * 1e6:.6g} us")
    half = vddh / 2
    start = stop - RUNNING_S
    running = all(
        limit_cycle_running(time, waves[node], half, start, stop, 1.5e6, 3.0e6,
                            low=0.1 * vddh[-1], high=0.9 * vddh[-1])
        for node in ("outp", "outn"))
    after_enable = time >= enable
    il_peak = max(np.max(np.abs(waves[current][after_enable])) for current in ("ilp", "iln"))
    ring = common_mode_deviation(time, waves["loadp"], waves["loadn"], half, ready, stop)
    excursion = max(band_excursion(time, waves[load], 0.0, vddh, enable, stop)
                    for load in ("loadp", "loadn"))
    level = np.interp(enable, time, (waves["loadp"] + waves["loadn"] - vddh) / 2)
    step = abs(float(level))
    return [("running", int(running)), ("il_peak_ma", il_peak * 1e3), ("cm_ring_v", ring),
            ("load_excursion_v", excursion), ("step_v", step)]


def _precharge(file_name, names):
    """The load common mode's distance from VDDH/2 when the precharge ends."""
    waves = _load(file_name, names)
    final = _supply_up(file_name, waves["vddh"])
    level = (waves["loadp"][-1] + waves["loadn"][-1]) / 2
    return waves, abs(level - final / 2)


def startup():
    _operating_point()
    common = ["loadp", "loadn", "vdd", "vddh", "ilp", "iln"]
    vddh_first, precharge_vddh = _precharge("startup_vddh_precharge.raw",
                                            common + ["gpa", "gna", "gpb", "gnb"])
    _, precharge_vdd = _precharge("startup_vdd_precharge.raw", common)
    figures = []
    for order in ("vddh", "vdd"):
        figures += _burst_start(f"startup_{order}.raw")[:4]

    # VDDH up while VDD is still absent
    waves = vddh_first
    vddh = waves["vddh"]
    absent = (vddh > 0.9 * vddh[-1]) & (waves["vdd"] < 0.1)
    if not np.any(absent):
        raise PostError("startup_vddh_precharge.raw: no interval with VDDH above 90 % of its "
                        "final value while VDD is below 0.1 V")
    gp_below = max(np.max((vddh - waves[gate])[absent]) for gate in ("gpa", "gpb"))
    gn_high = max(np.max(waves[gate][absent]) for gate in ("gna", "gnb"))
    il_off = max(np.max(np.abs(waves[current][absent])) for current in ("ilp", "iln"))

    return sorted(figures, key=lambda figure: figure[0]) + [
        ("precharge_error_v", precharge_vddh), ("precharge_error_v", precharge_vdd),
        ("gp_below_vddh_v", gp_below), ("gn_high_v", gn_high),
        ("il_off_peak_ma", il_off * 1e3)]


HANDOFF_A = 0.1e-3  # inductor current a phase may hand on, since the next starts it from its DC value


def burst():
    _operating_point()

    # A gap case hands the stopped burst's loads on by .ic, which holds only once the inductor
    # current has died away
    if (_run_folder() / "burst_stop.raw").exists():
        waves = _load("burst_stop.raw", ["ilp", "iln"])
        left = max(abs(waves["ilp"][-1]), abs(waves["iln"][-1]))
        if left > HANDOFF_A:
            raise PostError(f"burst_stop.raw: {left * 1e3:.6g} mA still flows in an inductor when "
                            f"the gap phase takes over, above {HANDOFF_A * 1e3:.6g} mA")
    return _burst_start("burst.raw")


def headroom():
    folder = _run_folder()
    netlist = (folder / "cells.spice").read_text()
    table = show_table((folder / "run.log").read_text())
    margins = {}
    for instance, cell, nets in INPUT_STAGES:
        margins.update(saturation_margins(netlist, table, instance, cell, nets))
    return [("sat_margin_mv", min(margins.values()) * 1e3)]


def _all_supplies(waves):
    return _supplies(waves) + [(waves["vcm"], waves["ivcm"])]


def receive():
    _operating_point()
    waves = _load("receive.raw", ["loadp", "loadn", "vdd", "vddh", "vcm", "ivdd", "ivddh", "ivcm",
                                  "ilp", "iln"])
    time = waves["time"]
    start, stop = _last(waves, 2 / TONE_HZ)

    power = _positive_power(supply_power(time, _all_supplies(waves), start, stop),
                            "in the receive state")
    pin = max(peak_over(time, np.abs(waves[current]), start, stop) for current in ("ilp", "iln"))
    excursion = max(band_excursion(time, waves[load], 0.0, waves["vddh"], start, stop)
                    for load in ("loadp", "loadn"))

    # The keepers' level at the operating point, before the remote transmitter moves the line,
    # is where a burst from the receive state starts
    rest = max(abs(waves[load][0] - waves["vddh"][0] / 2) for load in ("loadp", "loadn"))
    return [("rx_power_mw", power * 1e3), ("rx_pin_current_ua", pin * 1e6),
            ("rx_load_excursion_v", excursion), ("rx_rest_error_v", rest)]


def sleep():
    _operating_point()
    waves = _load("sleep.raw", ["vdd", "vddh", "vcm", "ivdd", "ivddh", "ivcm",
                                "gpa", "gna", "gpb", "gnb"])
    time = waves["time"]
    start, stop = time[0], time[-1]

    power = _positive_power(supply_power(time, _all_supplies(waves), start, stop), "in sleep")
    gp_below = max(peak_over(time, waves["vddh"] - waves[gate], start, stop)
                   for gate in ("gpa", "gpb"))
    gn_high = max(peak_over(time, waves[gate], start, stop) for gate in ("gna", "gnb"))
    return [("sleep_power_mw", power * 1e3), ("gp_below_vddh_v", gp_below),
            ("gn_high_v", gn_high)]


BENCHES = {"idle": idle, "tone": tone, "offset": offset, "driver": driver, "startup": startup,
           "burst": burst, "headroom": headroom, "receive": receive, "sleep": sleep}


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m gisod_measure.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]

    # Print nothing unless every figure is valid
    try:
        figures = BENCHES[bench]()
        for name, value in figures:
            if not np.isfinite(value):
                raise PostError(f"{name} is {value}")
    except (RawFileError, MeasurementError, DeviceError, PostError, OSError) as error:
        print(f"gisod_measure.post {bench}: FAILED: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
