#!/usr/bin/env python3
# =============================================================================
# synth_loop.py  Small-signal loop: margin, noise sum, spur
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
F_REF     = 16e6


class LoopError(Exception):
    pass


@dataclass
class Filter:
    c1: float
    r2: float
    c2: float
    r3: float
    c3: float

    def admittance(self, s):
        """Nodal admittance matrices of cp, the R2-C2 node and vfine, one
        per frequency, shape (len(s), 3, 3)."""
        s = np.atleast_1d(s)
        g2, g3 = 1 / self.r2, 1 / self.r3
        y = np.zeros((len(s), 3, 3), dtype=complex)
        y[:, 0, 0] = s * self.c1 + g2 + g3
        y[:, 0, 1] = y[:, 1, 0] = -g2
        y[:, 0, 2] = y[:, 2, 0] = -g3
        y[:, 1, 1] = g2 + s * self.c2
        y[:, 2, 2] = g3 + s * self.c3
        return y

    def vfine(self, s, injection):
        """vfine for node currents injection (cp, R2-C2 node, vfine)."""
        y = self.admittance(s)
        rhs = np.broadcast_to(np.asarray(injection, dtype=complex), (y.shape[0], 3))
        return np.linalg.solve(y, rhs[..., None])[:, 2, 0]

    def transimpedance(self, s):
        """vfine over the pump current."""
        return self.vfine(s, (1, 0, 0))

    def resistor_gain(self, s, which):
        """vfine over a noise voltage in series with R2 or R3."""
        if which == "r2":
            return self.vfine(s, (1 / self.r2, -1 / self.r2, 0))
        if which == "r3":
            return self.vfine(s, (1 / self.r3, 0, -1 / self.r3))
        raise LoopError(f"no resistor {which}")

    def total_pf(self):
        return (self.c1 + self.c2 + self.c3) * 1e12


@dataclass
class Loop:
    """Magnitudes only: kf and kc in Hz/V at the output, icp in A. Both
    tuning slopes are negative in the macro and the pump's polarity turns
    that round, so the loop is taken as the usual negative feedback."""
    filt: Filter
    icp: float
    kf: float
    kc: float
    f_int: float
    n: float

    def vco(self, s):
        """Output phase in rad over vfine, with the slow path adding
        Kc w_int / s through vtune."""
        return 2 * np.pi * (self.kf + self.kc * 2 * np.pi * self.f_int / s) / s

    def open_loop(self, f):
        s = 2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
        return self.icp / (2 * np.pi) * self.filt.transimpedance(s) * self.vco(s) / self.n

    def slow_zero_hz(self):
        return self.f_int * self.kc / self.kf


def crossover(loop, low=1e3, high=1e8, points=20001):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open loop,
    at its first fall through unity."""
    f = np.logspace(math.log10(low), math.log10(high), points)
    gain = np.abs(loop.open_loop(f))
    below = np.nonzero(gain < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError(f"the loop gain does not fall through unity between {low:g} and {high:g} Hz")
    i = below[0]
    a, b = math.log(gain[i - 1]), math.log(gain[i])
    fraction = a / (a - b)
    fc = math.exp(math.log(f[i - 1]) + fraction * (math.log(f[i]) - math.log(f[i - 1])))
    for _ in range(3):
        here = abs(loop.open_loop(fc)[0])
        slope = (math.log(abs(loop.open_loop(fc * 1.001)[0])) - math.log(here)) / math.log(1.001)
        fc *= math.exp(-math.log(here) / slope)
    phase = math.degrees(np.angle(loop.open_loop(fc)[0]))
    return fc, 180.0 + phase


def worst_margin(ends):
    """The lower margin of {name: (fc, pm)}, as (name, fc, pm)."""
    if not ends:
        raise LoopError("no margins to compare")
    name = min(ends, key=lambda key: ends[key][1])
    return name, ends[name][0], ends[name][1]


# -----------------------------------------------------------------------------
# Noise sources, each as a one-sided density against frequency
# -----------------------------------------------------------------------------

def loglog(points):
    """Density against frequency through (f, value) points, straight on
    log-log axes between them and held at the end values outside."""
    if len(points) < 2:
        raise LoopError("a density needs two points at least")
    pairs = sorted(points)
    xs = np.log([f for f, _ in pairs])
    values = [value for _, value in pairs]
    if min(values) <= 0:
        raise LoopError(f"a density holds a value of zero or less: {values}")
    ys = np.log(values)

    def density(f):
        return np.exp(np.interp(np.log(np.asarray(f, dtype=float)), xs, ys))

    return density


def modulator_dbc(f, f_ref=F_REF):
    """MASH 1-1-1 quantisation noise at the output, before the loop."""
    lin = (2 * np.pi) ** 2 / (12 * f_ref) * (2 * np.sin(np.pi * np.asarray(f) / f_ref)) ** 4
    return 10 * np.log10(lin)


def pump_duty(up, dn, idle, overlap, period=1 / F_REF):
    """On-times of the pump's up and dn switches in lock (s), from their
    currents (A, both positive), the idle current into the filter (A) and
    the reset overlap. The one that must carry the idle current's charge
    stays on longer."""
    if up <= 0 or dn <= 0:
        raise LoopError(f"pump currents must be positive: up {up}, dn {dn}")
    net = -idle * period - (up - dn) * overlap
    if net >= 0:
        return overlap + net / up, overlap
    return overlap, overlap - net / dn


def pump_density(up_density, dn_density, idle_density, t_up, t_dn, period=1 / F_REF, f_high=1e7):
    """Time-averaged noise current density in lock (A^2/Hz). Each switch
    gates its state's excess over the idle density with a window of duty
    d: the window's mean passes d^2 of the excess at f, and its harmonics
    fold d (1 - d) of the excess at f_high, taken as the level of the
    bands around multiples of the reference."""
    def excess(density, f):
        return np.maximum(np.asarray(density(f)) - np.asarray(idle_density(f)), 0.0)

    def density(f):
        total = np.asarray(idle_density(f), dtype=float)
        for state, on in ((up_density, t_up), (dn_density, t_dn)):
            duty = on / period
            total = total + duty ** 2 * excess(state, f) + duty * (1 - duty) * excess(state, f_high)
        return total
    return density


@dataclass
class Sources:
    """One-sided densities: pump current A^2/Hz, slow path's output current
    A^2/Hz, vset V^2/Hz, macro and reference dBc/Hz."""
    pump: object
    slow: object
    vset: object
    macro_dbc: object
    reference_dbc: float
    temp_c: float
    slow_cap: float


TERMS = ("macro", "pump", "r2", "r3", "slow", "vset", "modulator", "reference")


def noise_terms(loop, sources, f):
    """Closed-loop phase noise of each source at the output, in dBc/Hz."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = 2j * np.pi * f
    w = 2 * np.pi * f
    g = loop.open_loop(f)
    through = np.abs(g / (1 + g)) ** 2
    error = np.abs(1 / (1 + g)) ** 2
    vco = np.abs(loop.vco(s)) ** 2
    four_kt = 4 * BOLTZMANN * (sources.temp_c + 273.15)
    slow_gain = (2 * np.pi * loop.kc) ** 2 / w ** 2

    s_phi = {
        "macro":     2 * 10 ** (np.asarray(sources.macro_dbc(f)) / 10) * error,
        "pump":      loop.n ** 2 * (2 * np.pi / loop.icp) ** 2 * sources.pump(f) * through,
        "r2":        vco * np.abs(loop.filt.resistor_gain(s, "r2")) ** 2 * four_kt * loop.filt.r2 * error,
        "r3":        vco * np.abs(loop.filt.resistor_gain(s, "r3")) ** 2 * four_kt * loop.filt.r3 * error,
        "slow":      slow_gain * sources.slow(f) / (w * sources.slow_cap) ** 2 * error,
        "vset":      slow_gain * (2 * np.pi * loop.f_int) ** 2 / w ** 2 * sources.vset(f) * error,
        "modulator": 2 * 10 ** (modulator_dbc(f) / 10) * through,
        "reference": loop.n ** 2 * 2 * 10 ** (sources.reference_dbc / 10) * through * np.ones_like(f),
    }
    # a source with no path, such as the slow path's without kc, is -inf
    with np.errstate(divide="ignore"):
        return {name: 10 * np.log10(value / 2) for name, value in s_phi.items()}


def total_dbc(terms):
    """Power sum of terms in dBc/Hz."""
    if not terms:
        raise LoopError("no noise terms to add")
    return 10 * np.log10(sum(10 ** (np.asarray(value) / 10) for value in terms.values()))


def integrate_deg(f, dbc):
    """rms phase in degrees of L(f) (dBc/Hz) over the grid f."""
    s_phi = 2 * 10 ** (np.asarray(dbc) / 10)
    x = np.log(f)
    y = s_phi * f
    area = float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))
    return math.degrees(math.sqrt(area))


def integrated_error_deg(loop, sources, low=1e3, high=1e7, points=4001):
    """rms phase error in degrees over low to high, from the sum of terms."""
    f = np.logspace(math.log10(low), math.log10(high), points)
    return integrate_deg(f, total_dbc(noise_terms(loop, sources, f)))


# -----------------------------------------------------------------------------
# Reference spur
# -----------------------------------------------------------------------------

def spur_dbc(loop, up, dn, t_up, t_dn, f_ref=F_REF):
    """Sideband at f_ref from the lock's current pulses, both ending
    together after the reset overlap. The fine path alone counts there."""
    w = 2 * np.pi * f_ref
    period = 1 / f_ref
    end = max(t_up, t_dn)

    def pulse(current, width):
        start = end - width
        return current * (np.exp(-1j * w * start) - np.exp(-1j * w * end)) / (1j * w)

    harmonic = 2 / period * (pulse(up, t_up) - pulse(dn, t_dn))
    ripple = abs(harmonic * loop.filt.transimpedance(1j * w)[0])
    beta = loop.kf * ripple / f_ref
    if beta <= 0:
        return -math.inf
    return 20 * math.log10(beta / 2)
