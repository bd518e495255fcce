import math

import numpy as np

from .measure import MeasurementError

# BENCH LC FILTER, ONE SIDE
INDUCTOR = 37.5e-6
INDUCTOR_OHM = 0.79
FILTER_CAP = 7.5e-9
LOAD_OHM_PER_SIDE = 50.0  # half of the 100 ohm line, returned at the line's midpoint


def first_order_loop(tau_g, delay, gbw):
    """F1 and F1 G of one half, with the integrator's time constant taken as 1 s.

    F1 is the integrator with the op-amp's one-pole lag, G the filter-divider's
    pole and the loop delay. The integrator's time constant scales the input
    path and the feedback path alike, so it drops out of both the limit cycle
    and HD3.
    """
    unity = 2 * math.pi * gbw

    def f1(s):
        return 1 / (s * (1 + s / unity))

    def f1g(s):
        return f1(s) * np.exp(-s * delay) / (1 + s * tau_g)

    return f1, f1g


def limit_cycle_frequency(f1g, low=1e3, high=1e10):
    """Frequency in Hz at which F1 G first reaches -180 degrees.

    With an ideal comparator the describing function is real, so the limit
    cycle sits where the linear part's phase is -180 degrees.
    """
    omega = np.logspace(math.log10(2 * math.pi * low), math.log10(2 * math.pi * high), 40001)
    phase = np.unwrap(np.angle(f1g(1j * omega)))
    below = np.nonzero(phase <= -math.pi)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError("the loop's phase does not cross -180 degrees in the searched band")

    # Neighbouring grid points differ by 0.04 %, so a straight line between them is exact enough
    index = below[0]
    fraction = (phase[index - 1] + math.pi) / (phase[index - 1] - phase[index])
    omega_0 = omega[index - 1] + fraction * (omega[index] - omega[index - 1])
    return omega_0 / (2 * math.pi)


def hd3_dbc(vm, tone_hz, f0_hz, f1, harmonic_real, compensated=True, harmonics=4000,
            points=512):
    """HD3 of the first-order loop by describing functions, in dB below the fundamental.

    Follows the thesis (Design of a Switching xDSL Line Driver, section 3.3.1):
    the duty-cycle relation v F1(mu) - (2 DC - 1) F1(mu) G(mu) =
    (2 / pi) sum sin(2 pi n DC) / n Re(F1 G(n omega_k)), with DC = (v + 1) / 2,
    is summed numerically instead of through Bernoulli polynomials, so G may hold
    a delay. harmonic_real(n, omega_k) returns Re(F1 G(j n omega_k)); vm is the
    tone amplitude as a fraction of the comparator's output swing. With
    compensated, the carrier follows f_k = (1 - v^2 / 2) f0.
    """
    if not 0 < vm < 1:
        raise MeasurementError(f"the tone amplitude {vm:.6g} must lie between 0 and 1 of the swing")
    theta = 2 * math.pi * (np.arange(points) + 0.5) / points
    level = vm * np.cos(theta)
    omega_k = 2 * math.pi * f0_hz * np.ones_like(level)
    if compensated:
        omega_k = omega_k * (1 - level ** 2 / 2)

    n = np.arange(1, harmonics + 1)
    real = harmonic_real(n[None, :], omega_k[:, None])
    series = (2 / math.pi) * np.sum(np.sin(math.pi * n[None, :] * (level[:, None] + 1)) / n
                                    * real, axis=1)

    first = 2 * np.mean(series * np.cos(theta))
    third = 2 * np.mean(series * np.cos(3 * theta))
    fundamental = vm * f1(1j * 2 * math.pi * tone_hz) - first
    if abs(fundamental) == 0 or third == 0:
        raise MeasurementError("the describing-function HD3 is undefined for these parameters")
    return 20 * math.log10(abs(third) / abs(fundamental))


def lc_transfer(frequency):
    """SW to load of one side of the bench filter, the line returned at its midpoint."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    shunt = LOAD_OHM_PER_SIDE / (1 + s * LOAD_OHM_PER_SIDE * FILTER_CAP)
    return shunt / (shunt + s * INDUCTOR + INDUCTOR_OHM)


def prediction(tau_g, delay, gbw, vm, tone_hz=100e3):
    """Idle frequency in Hz and HD3 at the load in dBc from the model's parameters."""
    f1, f1g = first_order_loop(tau_g, delay, gbw)
    f0 = limit_cycle_frequency(f1g)
    hd3_sw = hd3_dbc(vm, tone_hz, f0, f1, lambda n, w: np.real(f1g(1j * n * w)), compensated=False)
    filter_db = 20 * math.log10(abs(lc_transfer(3 * tone_hz)) / abs(lc_transfer(tone_hz)))
    return f0, hd3_sw + filter_db
