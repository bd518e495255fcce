import math
import re
from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError, driver_edges


# NGSPICE PRINTOUT

def printed(text, names):
    """Values that an ngspice log prints as `name = value`, each exactly once."""
    values = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if len(hits) != 1:
            raise MeasurementError(f"the log prints {name} {len(hits)} times, once is expected")
        try:
            value = float(hits[0])
        except ValueError:
            raise MeasurementError(f"the log prints {name} = {hits[0]}, not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"the log prints {name} = {hits[0]}")
        values[name] = value
    return values


# FILTER-DIVIDER

@dataclass(frozen=True)
class Divider:
    """Filter-divider elements in ohm and farad."""

    rf1: float
    rf2: float
    rin: float
    cpole: float
    cint: float

    @property
    def rf(self):
        return self.rf1 + self.rf2

    @property
    def tau_g(self):
        return self.cpole * self.rf1 * self.rf2 / self.rf


def divider_elements(rf, rin, pole_share, sw_admittance, x_current, frequency):
    """Resistors and capacitors of the filter-divider from its DC and AC runs.

    rf and rin are the DC resistances from SW and from IN to X. pole_share is
    the pole node's voltage over SW's with X held at 0 V, so Rf2 = pole_share Rf.
    sw_admittance is the AC admittance into SW with X and Y held, and x_current
    the AC current into X's source with 1 V on Y, both at frequency.
    """
    if not (rf > 0 and rin > 0):
        raise MeasurementError(f"resistances must be positive, got Rf {rf:.6g} and Rin {rin:.6g}")
    if not 0 < pole_share < 1:
        raise MeasurementError(f"the pole node sits at {pole_share:.6g} of SW, outside 0 to 1")
    omega = 2 * math.pi * frequency
    rf2 = rf * pole_share
    rf1 = rf - rf2

    sw_admittance = complex(sw_admittance)
    if sw_admittance == 0:
        raise MeasurementError("the SW port draws no AC current")
    shunt = 1 / (1 / sw_admittance - rf1)
    cpole = shunt.imag / omega
    cint = complex(x_current).imag / omega
    if not cpole > 0:
        raise MeasurementError(f"the pole capacitor reads {cpole:.6g} F")
    if not cint > 0:
        raise MeasurementError(f"the integrating capacitor reads {cint:.6g} F")
    return Divider(rf1=rf1, rf2=rf2, rin=rin, cpole=cpole, cint=cint)


# OP-AMP

def carrier_gbw(open_loop, loop_gain, gain_db, frequency):
    """GBW of a one-pole op-amp that lags in the same network as the measured one at frequency.

    open_loop is the op-amp's gain A and loop_gain its loop gain T in the
    integrator network, both at frequency, so the network's feedback factor is
    T / A. The integrator departs from ideal by T / (1 + T); the one-pole op-amp
    with DC gain gain_db is given the GBW at which its own T / (1 + T) has the
    same phase. One pole has a single answer, because its lag falls as GBW rises.
    """
    open_loop = complex(open_loop)
    loop_gain = complex(loop_gain)
    if open_loop == 0:
        raise MeasurementError("the op-amp's open-loop gain is zero")
    feedback = loop_gain / open_loop
    dc_gain = 10 ** (gain_db / 20)
    target = -np.angle(loop_gain / (1 + loop_gain))

    def lag(gbw):
        single = dc_gain / (1 + 1j * frequency * dc_gain / gbw) * feedback
        return -np.angle(single / (1 + single))

    low, high = frequency, 1e4 * frequency
    if not lag(high) < target < lag(low):
        raise MeasurementError(f"no one-pole GBW from {low:.6g} to {high:.6g} Hz lags "
                               f"{math.degrees(target):.4g} degrees at {frequency:.6g} Hz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if lag(middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# INTEGRATOR PATH

def integrator_path(frequency, divider, gain_db, gbw, source_ohm):
    """Y over SW of the model's filter-divider around its one-pole integrator.

    XREF is AC ground, and IN returns to AC ground through source_ohm (the DAC).
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    dc_gain = 10 ** (gain_db / 20)
    gain = dc_gain / (1 + s * dc_gain / (2 * math.pi * gbw))
    rin = divider.rin + source_ohm

    # Nodes P and X, with Y = -A X
    spread = 1 + divider.rf2 * ((1 + gain) * s * divider.cint + 1 / rin)
    x = (1 / divider.rf1) / (spread * (1 / divider.rf1 + s * divider.cpole + 1 / divider.rf2)
                             - 1 / divider.rf2)
    return -gain * x


def path_lag(frequencies, measured, divider, gain_db, gbw, source_ohm):
    """Delay in s by which the measured SW-to-Y path lags the model's, at each frequency.

    The lag comes from what the lumped model leaves out, such as the resistor
    strings' own capacitance and the op-amp's input capacitance.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if frequencies.shape != measured.shape or frequencies.size == 0:
        raise MeasurementError("the path needs one measured value for each frequency")
    if np.any(measured == 0):
        raise MeasurementError("the measured SW-to-Y path is zero")
    model = integrator_path(frequencies, divider, gain_db, gbw, source_ohm)
    return np.angle(model / measured) / (2 * math.pi * frequencies)


# LOOP DELAY

@dataclass(frozen=True)
class LoopDelay:
    """Comparator-to-SW delays in s, soft edges (idle ripple) and hard edges."""

    soft_rise: float
    soft_fall: float
    hard_rise: float
    hard_fall: float

    @property
    def soft(self):
        return 0.5 * (self.soft_rise + self.soft_fall)

    @property
    def hard(self):
        return 0.5 * (self.hard_rise + self.hard_fall)


def loop_delay(waves):
    """Soft and hard delays from the two driver paths of one run.

    waves holds time, vddh and, for each path suffix _s (soft) and _h (hard),
    inp, inm, gp, gn and sw.
    """
    timing = {}
    for path in ("s", "h"):
        timing[path] = driver_edges(waves["time"], waves[f"inp_{path}"], waves[f"inm_{path}"],
                                    waves[f"gp_{path}"], waves[f"gn_{path}"], waves[f"sw_{path}"],
                                    waves["vddh"])
    result = LoopDelay(soft_rise=timing["s"].delay_rise, soft_fall=timing["s"].delay_fall,
                       hard_rise=timing["h"].delay_rise, hard_fall=timing["h"].delay_fall)
    for name in ("soft_rise", "soft_fall", "hard_rise", "hard_fall"):
        if not getattr(result, name) > 0:
            raise MeasurementError(f"the {name.replace('_', ' ')} delay is "
                                   f"{getattr(result, name):.6g} s")
    return result


# KEEPER

@dataclass(frozen=True)
class Keeper:
    """The keeper's two legs in ohm: SW to VDDH and SW to VSS."""

    top: float
    bottom: float

    @property
    def resistance(self):
        return self.top * self.bottom / (self.top + self.bottom)

    def level(self, vddh):
        """Where the keeper alone holds SW."""
        return vddh * self.bottom / (self.top + self.bottom)


def keeper_legs(v1, i1, v2, i2, vddh):
    """The legs of the keeper's Thevenin source from its current out of SW at two voltages."""
    if not v2 > v1:
        raise MeasurementError(f"the keeper is read at {v1:.6g} and {v2:.6g} V, not two rising "
                               f"voltages")
    if not i1 > i2:
        raise MeasurementError(f"the keeper's current out of SW, {i1:.6g} A at {v1:.6g} V and "
                               f"{i2:.6g} A at {v2:.6g} V, does not fall as SW rises")
    resistance = (v2 - v1) / (i1 - i2)
    level = v1 + i1 * resistance
    if not 0 < level < vddh:
        raise MeasurementError(f"the keeper holds SW at {level:.6g} V, outside 0 to {vddh:.6g} V")
    return Keeper(top=resistance * vddh / level, bottom=resistance * vddh / (vddh - level))


# AGREEMENT

def frequency_error_pct(model, transistors):
    """|model - transistors| as a percentage of the transistors' frequency."""
    if not transistors > 0:
        raise MeasurementError(f"the transistors' frequency is {transistors:.6g}")
    if not model > 0:
        raise MeasurementError(f"the model's frequency is {model:.6g}")
    return 100 * abs(model - transistors) / transistors
