import math

import numpy as np
from scipy.optimize import brentq

DRIVES = ("square", "sine", "bbm", "mbb")
DRIVE_NAMES = {"square": "square wave", "sine": "sinusoidal",
               "bbm": "break-before-make", "mbb": "make-before-break"}

F_LO = 1.40042e9
F_RF = 1.57542e9
F_IF = F_RF - F_LO
A_LO = 0.15
R_SOURCE = 50.0
C_PIN = 300e-15

POINTS = 1 << 16


def phase(points=POINTS):
    # midpoints, so that no sample sits on a square-wave edge
    return 2 * math.pi * (np.arange(points) + 0.5) / points


def overdrive(drive, theta, r=0.0):
    """Gate overdrive v_lo - V_th over A_LO for the drives of Table I."""
    if drive not in DRIVES:
        raise ValueError(f"unknown drive {drive!r}; the drives are {', '.join(DRIVES)}")
    if not 0 <= r < 1 and drive == "bbm":
        raise ValueError(f"break-before-make needs 0 <= r < 1, not {r}")
    if r < 0:
        raise ValueError(f"r must not be negative, not {r}")
    if drive == "square":
        return np.sign(np.cos(theta))
    if drive == "sine":
        return np.cos(theta)
    if drive == "bbm":
        return np.cos(theta) - r
    return np.cos(theta) + r


def linear_switch(drive, r=0.0, points=POINTS):
    """Conductances of the LO and inverse-LO switches, zero below V_th and linear above, in units of k A_LO."""
    theta = phase(points)
    on = np.maximum(overdrive(drive, theta, r), 0.0)
    off = np.maximum(overdrive(drive, theta + math.pi, r), 0.0)
    return on, off


def mixing_function(g, g_inverse):
    """m(t) of eq. (10); zero where both switches are off."""
    total = g + g_inverse
    m = np.zeros_like(total)
    np.divide(g - g_inverse, total, out=m, where=total > 0)
    return m


def thevenin_conductance(g, g_inverse):
    return (g + g_inverse) / 2


def harmonic(samples, n=1):
    """Complex Fourier coefficient of a periodic sequence at n times its fundamental."""
    return np.fft.fft(samples)[n] / len(samples)


def table1_numeric(drive, r=0.0, points=POINTS):
    g, g_inverse = linear_switch(drive, r, points)
    return abs(harmonic(mixing_function(g, g_inverse)))


def table1_closed(drive, r=0.0):
    if drive in ("square", "sine"):
        return 2 / math.pi
    if drive == "bbm":
        return 2 / math.pi * math.sqrt(1 - r * r)
    if drive == "mbb":
        if r == 0:
            return 2 / math.pi
        if r <= 1:
            return (math.asin(r) / r + math.sqrt(1 - r * r)) / math.pi
        return 1 / (2 * r)
    raise ValueError(f"unknown drive {drive!r}")


def gain_factor(g, g_inverse):
    """A |M'(f_LO)| of eqs. (12) to (14): the fundamental of g_T m over the mean of g_T."""
    g_t = thevenin_conductance(g, g_inverse)
    return abs(harmonic((g - g_inverse) / 2)) / np.mean(g_t)


def gain_factor_numeric(drive, r=0.0, points=POINTS):
    return gain_factor(*linear_switch(drive, r, points))


def eq17_exact(r):
    root = math.sqrt(1 - r * r)
    return (math.acos(r) - r * root) / (2 * (root - r * math.acos(r)))


def eq17_linear(r):
    return (1 - math.pi / 4) * r + math.pi / 4


def ratio(g, g_inverse, c_pin=C_PIN, f_lo=F_LO):
    """Eq. (25). Each IF pin carries c_pin to ground, so the differential load of Fig. 8(b) is c_pin / 2."""
    return np.mean(thevenin_conductance(g, g_inverse)) / (2 * 2 * math.pi * f_lo * c_pin / 2)


def pin_capacitance(g, g_inverse, rho, f_lo=F_LO):
    """The c_pin that puts a pair of switch waveforms at the ratio rho of eq. (25)."""
    return np.mean(thevenin_conductance(g, g_inverse)) / (rho * 2 * math.pi * f_lo)


def lowpass(g, g_inverse, c_pin, f_lo=F_LO, f_if=F_IF):
    pole = np.mean(thevenin_conductance(g, g_inverse)) / (c_pin / 2)
    return 1 / abs(1 + 1j * 2 * math.pi * f_if / pole)


def peak_conductance(drive, r=0.0):
    """g_on, the largest switch conductance over an LO period, in units of k A_LO."""
    return float(overdrive(drive, 0.0, r))


def divided_mixing(g, g_inverse, g_load):
    """m(t) of eq. (10) as seen across a load g_load from each IF pin to VSS, with C_L = 0.

    Each pin is a divider of g + g_inverse against g_load, so m(t) falls near every switching
    edge where the switches are weak and is zero while both switches are off.
    """
    if not g_load > 0:
        raise ValueError(f"the load conductance must be positive, not {g_load}")
    return (g - g_inverse) / (g + g_inverse + g_load)


def divider_loss_db(drive, r, on_ratio, points=POINTS):
    """How far the divider of a load R_L = on_ratio / g_on lowers |M(f_LO)| below Table I, in dB."""
    g, g_inverse = linear_switch(drive, r, points)
    divided = abs(harmonic(divided_mixing(g, g_inverse, peak_conductance(drive, r) / on_ratio)))
    return 20 * math.log10(abs(harmonic(mixing_function(g, g_inverse))) / divided)


def bbm_divider_loss(r, on_ratio):
    """Relative fall of |M(f_LO)| for break-before-make across R_L = on_ratio / g_on, first order in 1/on_ratio.

    Most of it comes from the edges of the dead zone, where g R_L passes through one.
    """
    if not 0 <= r < 1:
        raise ValueError(f"break-before-make needs 0 <= r < 1, not {r}")
    if not on_ratio > 1:
        raise ValueError(f"g_on R_L must be well above one, not {on_ratio}")
    edge = math.acos(r)
    root = math.sqrt(1 - r * r)
    return (1 - r) / (on_ratio * root) * (edge + r / root * math.log(2 * on_ratio * root * root / (1 - r)))


def divider_bound_db(on_ratio):
    """The limit of bbm_divider_loss as r approaches one, ln(4 g_on R_L) / (2 g_on R_L), in dB."""
    if not on_ratio > 1:
        raise ValueError(f"g_on R_L must be well above one, not {on_ratio}")
    return -20 * math.log10(1 - math.log(4 * on_ratio) / (2 * on_ratio))


def small_limit(drive, r=0.0):
    """Core gain for a ratio of eq. (25) far above one: the C_L = 0 result of Table I."""
    return table1_closed(drive, r)


def large_limit(drive, r, g, g_inverse, c_pin, f_lo=F_LO, f_if=F_IF):
    """Core gain for a ratio far below one: A |M'| through the low-pass of eq. (16)."""
    if drive == "bbm":
        factor = eq17_exact(r)
    elif drive == "square":
        factor = 2 / math.pi
    elif drive == "sine":
        factor = math.pi / 4
    else:
        factor = gain_factor(g, g_inverse)
    return factor * lowpass(g, g_inverse, c_pin, f_lo, f_if)


def core_gain(g, g_inverse, c_pin, r_source=R_SOURCE, f_lo=F_LO, f_rf=F_RF, g_load=0.0):
    """Periodic steady state of the quad with ideal switches, by eq. (19) with the source resistance kept.

    g and g_inverse are the conductances of M1 and M4, and of M2 and M3, sampled at the midpoints
    of one LO period.  Each IF pin carries c_pin and g_load to VSS.  The antiphase source leaves
    v(IFN) = -v(IFP), so one state describes the quad.  The RF source is taken as exp(j w_RF t),
    and both the IF difference and the RF pin difference are exp(j w_RF t) times a function of
    period T_LO, whose Fourier coefficients at -1 and 0 are the IF and RF tones.  Returns the IF
    over RF pin amplitude ratio.
    """
    g = np.asarray(g, dtype=float)
    g_inverse = np.asarray(g_inverse, dtype=float)
    if g.shape != g_inverse.shape or g.ndim != 1 or len(g) < 16:
        raise ValueError("the two switch conductances must be equal-length sequences over one LO period")
    if np.any(g < 0) or np.any(g_inverse < 0) or not np.all(np.isfinite(g + g_inverse)):
        raise ValueError("switch conductances must be finite and not negative")
    if not np.any(g + g_inverse > 0):
        raise ValueError("the switches are never on")
    if not (math.isfinite(g_load) and g_load >= 0):
        raise ValueError(f"the load conductance must be finite and not negative, not {g_load}")

    total = g + g_inverse
    difference = g - g_inverse
    share = 1 + r_source * total
    decay = (total + 4 * r_source * g * g_inverse) / share / c_pin + g_load / c_pin
    drive = difference / share / c_pin

    step = 1 / f_lo / len(g)
    rate = decay + 2j * math.pi * f_rf
    factor = np.exp(-rate * step)
    source = drive * (1 - factor) / rate

    def sweep(start):
        values = np.empty(len(g) + 1, dtype=complex)
        values[0] = start
        value = start
        for index in range(len(g)):
            value = value * factor[index] + source[index]
            values[index + 1] = value
        return values

    free = sweep(0j)
    start = free[-1] / (1 - np.prod(factor))
    state = sweep(start)
    state = (state[:-1] + state[1:]) / 2

    theta = phase(len(g))
    if_tone = np.mean(state * np.exp(1j * theta))
    rf_pin = (1 + r_source * difference * state) / share
    rf_tone = np.mean(rf_pin)
    return abs(if_tone) / abs(rf_tone)


def regime_bounds(g, g_inverse, tolerance_db=0.1, low=1e-4, high=1e4):
    """Ratios of eq. (25) beyond which each limit is within tolerance_db of the exact gain.

    Returns (below, above): the low-pass result of eq. (16) holds for ratios under `below`, the
    C_L = 0 result of Table I (|M| from the transform of m) for ratios over `above`.  Either is
    None where that limit is not reached inside [low, high].
    """
    transform = abs(harmonic(mixing_function(g, g_inverse)))
    factor = gain_factor(g, g_inverse)

    def error_db(rho, limit):
        c_pin = pin_capacitance(g, g_inverse, rho)
        exact = core_gain(g, g_inverse, c_pin, r_source=0.0)
        reference = transform if limit == "small" else factor * lowpass(g, g_inverse, c_pin)
        return abs(20 * math.log10(exact / reference)) - tolerance_db

    def edge(limit, inside, outside):
        if error_db(inside, limit) > 0:
            return None
        if error_db(outside, limit) <= 0:
            return outside
        return math.exp(brentq(lambda x: error_db(math.exp(x), limit),
                               math.log(inside), math.log(outside), xtol=1e-3))

    return edge("large", low, high), edge("small", high, low)
