import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gisod_measure.describing import (first_order_loop, limit_cycle_frequency,  # noqa: E402
                                      prediction)
from gisod_measure.measure import MeasurementError, frequency  # noqa: E402
from gisod_measure.model import (carrier_gbw, divider_elements, frequency_error_pct,  # noqa: E402
                                 keeper_legs, loop_delay, path_lag, printed)
from gisod_measure.raw import RawFileError, load_vectors  # noqa: E402

BENCHES = ROOT / "benches"
MODEL_SOURCE = ROOT / "model" / "gisod_half.va"
MODEL_OSDI = ROOT / "build" / "model" / "gisod_half.osdi"

CARRIER_HZ = 2e6        # where the op-amp's lag is read
PATH_HZ = [1e6 + 0.5e6 * index for index in range(8)]   # the blocks deck's SW-to-Y points
DIVIDER_AC_HZ = 1e6
IDLE_STOP = 8e-6        # short transistor idle run
IDLE_WINDOW = (2e-6, 8e-6)
MIN_CYCLES = 5
DAC_OHM = 1e3
DAC_PK = 0.3           # per side at full scale, for the describing function


class BenchError(RuntimeError):
    pass


# DECKS

def _resolve(name, folder):
    path = Path(name)
    return path if path.is_absolute() else (folder / path).resolve()


def compose(body, work, header, netlist, cards=()):
    """A runnable deck: the body's title, the corner's header and cells, the cards, then the body.

    The body's relative .include and pre_osdi paths are made absolute from benches/.
    """
    lines = (BENCHES / body).read_text().splitlines()
    text = [lines[0], f".include {header}", f".include {netlist}", *cards]
    for line in lines[1:]:
        match = re.match(r"^(\s*(?:\.include|pre_osdi)\s+)(\S+)\s*$", line, re.I)
        if match:
            line = match.group(1) + str(_resolve(match.group(2), BENCHES))
        text.append(line)
    deck = work / (Path(body).stem + ".sp")
    deck.write_text("\n".join(text) + "\n")
    return deck


def run_ngspice(deck, work):
    """Runs a deck in batch mode and returns its log; any ngspice error fails the bench."""
    log = work / (deck.stem + ".log")
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck.name} (see {log})")
    for pattern in (r"^\s*Error\b", r"error:", r"aborted", r"Timestep too small",
                    r"no such vector", r"could not find"):
        hit = re.search(pattern, text, re.I | re.M)
        if hit:
            line = text[text.rfind("\n", 0, hit.start()) + 1:text.find("\n", hit.end())]
            raise BenchError(f"{deck.name}: {line.strip()} (see {log})")
    return text


# BLOCKS

def characterise_blocks(work, header, netlist):
    text = run_ngspice(compose("model_blocks.sp", work, header, netlist), work)
    values = printed(text, ["rf_ohm", "rin_ohm", "pole_share", "ron_high_ohm", "ron_low_ohm",
                            "dc_gain_db", "aol_re_2meg", "aol_im_2meg", "loop_unity_hz", "loop_phase_deg",
                            "tloop_re_2meg", "tloop_im_2meg", "ysw_re", "ysw_im", "yint_re",
                            "yint_im", "iref_v", "keep_v1", "keep_v2", "keep_vddh", "keep_i1",
                            "keep_i2"]
                     + [f"path_{part}[{index}]" for index in range(len(PATH_HZ))
                        for part in ("re", "im")])
    divider = divider_elements(values["rf_ohm"], values["rin_ohm"], values["pole_share"],
                               complex(values["ysw_re"], values["ysw_im"]),
                               complex(values["yint_re"], values["yint_im"]), DIVIDER_AC_HZ)
    gbw = carrier_gbw(complex(values["aol_re_2meg"], values["aol_im_2meg"]),
                      complex(values["tloop_re_2meg"], values["tloop_im_2meg"]),
                      values["dc_gain_db"], CARRIER_HZ)
    path = [complex(values[f"path_re[{index}]"], values[f"path_im[{index}]"])
            for index in range(len(PATH_HZ))]
    values["path_lag"] = path_lag(PATH_HZ, path, divider, values["dc_gain_db"], gbw, DAC_OHM)
    keeper = keeper_legs(values["keep_v1"], values["keep_i1"], values["keep_v2"],
                         values["keep_i2"], values["keep_vddh"])
    for name in ("ron_high_ohm", "ron_low_ohm", "dc_gain_db", "iref_v"):
        if not values[name] > 0:
            raise BenchError(f"{name} reads {values[name]:.6g}")
    return divider, gbw, keeper, values


def characterise_delay(work, header, netlist):
    run_ngspice(compose("model_driver.sp", work, header, netlist), work)
    names = [f"{node}_{path}" for path in ("s", "h") for node in ("inp", "inm", "gp", "gn", "sw")]
    waves = load_vectors(work / "model_driver.raw", names + ["vddh"])
    return loop_delay(waves)


# IDLE RUNS

def idle_frequencies(raw, nodes, vddh):
    waves = load_vectors(raw, nodes)
    return [frequency(waves["time"], waves[node], vddh / 2, *IDLE_WINDOW, MIN_CYCLES)
            for node in nodes]


def model_parameters(divider, gbw, gain_db, delay, ron_high, ron_low, keeper, iref_v):
    return {"rf1": divider.rf1, "rf2": divider.rf2, "rin": divider.rin, "cpole": divider.cpole,
            "cint": divider.cint, "gain_db": gain_db, "gbw": gbw, "delay": delay,
            "ron_high": ron_high, "ron_low": ron_low, "keep_top": keeper.top,
            "keep_bottom": keeper.bottom, "iref_v": iref_v}


def model_card(parameters):
    return ".model gisod_half_model gisod_half " + " ".join(
        f"{name}={value:.6g}" for name, value in parameters.items())


def run_model(work, header, netlist, card, name, sig_pk, tone_hz, stop, nodes):
    """One run of two model halves; returns the waves of the listed nodes."""
    if not MODEL_OSDI.is_file():
        raise BenchError(f"{MODEL_OSDI} is missing; make model builds it")
    if MODEL_OSDI.stat().st_mtime < MODEL_SOURCE.stat().st_mtime:
        raise BenchError(f"{MODEL_OSDI} is older than {MODEL_SOURCE}; make model rebuilds it")
    cards = [card, f".param sig_pk={sig_pk} tone_hz={tone_hz} t_stop={stop}"]
    deck = compose("model_loop.sp", work, header, netlist, cards)
    target = work / f"{name}.sp"
    deck.rename(target)
    run_ngspice(target, work)
    raw = work / f"{name}.raw"
    (work / "model_loop.raw").rename(raw)
    return load_vectors(raw, nodes)


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vddh = float(os.environ["SIGNOFF_VDDH"])
    except (KeyError, ValueError) as missing:
        print(f"model bench: FAILED: {missing}; signoff sets SIGNOFF_DIR, _HEADER, _NETLIST and "
              f"_VDDH", file=sys.stderr)
        return 1

    try:
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")

        # BLOCKS
        divider, gbw, keeper, blocks = characterise_blocks(work, header, netlist)
        delay = characterise_delay(work, header, netlist)

        # EFFECTIVE DELAY
        # The comparator-to-SW delay plus the path's lag at the describing function's carrier
        lag = float(np.interp(CARRIER_HZ, PATH_HZ, blocks["path_lag"]))
        carrier = limit_cycle_frequency(first_order_loop(divider.tau_g, delay.soft + lag, gbw)[1])
        if not PATH_HZ[0] <= carrier <= PATH_HZ[-1]:
            raise BenchError(f"the predicted carrier {carrier / 1e6:.4g} MHz lies outside the "
                             f"path's points, {PATH_HZ[0] / 1e6:.4g} to {PATH_HZ[-1] / 1e6:.4g} MHz")
        lag = float(np.interp(carrier, PATH_HZ, blocks["path_lag"]))
        effective = delay.soft + lag

        # MODEL
        parameters = model_parameters(divider, gbw, blocks["dc_gain_db"], effective,
                                      blocks["ron_high_ohm"], blocks["ron_low_ohm"], keeper,
                                      blocks["iref_v"])
        card = model_card(parameters)
        (work / "model_card.spice").write_text(card + "\n")
        (work / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        waves = run_model(work, header, netlist, card, "model_idle", 0, 100e3, IDLE_STOP,
                          ["outp", "outn"])
        model = [frequency(waves["time"], waves[node], vddh / 2, *IDLE_WINDOW, MIN_CYCLES)
                 for node in ("outp", "outn")]

        # TRANSISTORS
        run_ngspice(compose("model_idle.sp", work, header, netlist), work)
        transistors = idle_frequencies(work / "model_idle_transistors.raw", ["outp", "outn"],
                                       vddh)
        errors = [frequency_error_pct(m, t) for m, t in zip(model, transistors)]

        # DESCRIBING FUNCTION
        swing = divider.rf / (divider.rin + DAC_OHM) * DAC_PK / (vddh / 2)
        df_freq, df_hd3 = prediction(divider.tau_g, effective, gbw, swing)
    except (BenchError, MeasurementError, RawFileError, OSError, ValueError) as error:
        print(f"model bench: FAILED: {error}", file=sys.stderr)
        return 1

    figures = [("opamp_gain_db", blocks["dc_gain_db"]),
               ("opamp_gbw_mhz", gbw / 1e6),
               ("opamp_loop_unity_mhz", blocks["loop_unity_hz"] / 1e6),
               ("rf1_kohm", divider.rf1 / 1e3), ("rf2_kohm", divider.rf2 / 1e3),
               ("rin_kohm", divider.rin / 1e3),
               ("cpole_pf", divider.cpole * 1e12), ("cint_pf", divider.cint * 1e12),
               ("tau_g_ns", divider.tau_g * 1e9),
               ("ron_high_ohm", blocks["ron_high_ohm"]), ("ron_low_ohm", blocks["ron_low_ohm"]),
               ("keep_top_kohm", keeper.top / 1e3), ("keep_bottom_kohm", keeper.bottom / 1e3),
               ("keep_level_v", keeper.level(blocks["keep_vddh"])),
               ("iref_v", blocks["iref_v"]),
               ("delay_ns", delay.soft_rise * 1e9), ("delay_ns", delay.soft_fall * 1e9),
               ("hard_delay_ns", delay.hard_rise * 1e9), ("hard_delay_ns", delay.hard_fall * 1e9),
               ("path_lag_ns", lag * 1e9), ("model_delay_ns", effective * 1e9),
               ("freq_mhz", model[0] / 1e6), ("freq_mhz", model[1] / 1e6),
               ("transistor_freq_mhz", transistors[0] / 1e6),
               ("transistor_freq_mhz", transistors[1] / 1e6),
               ("freq_error_pct", errors[0]), ("freq_error_pct", errors[1]),
               ("df_freq_mhz", df_freq / 1e6), ("df_hd3_dbc", df_hd3)]
    for name, value in figures:
        if not math.isfinite(value):
            print(f"model bench: FAILED: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
