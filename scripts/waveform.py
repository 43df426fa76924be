# =============================================================================
# waveform.py  Measurements on ngspice transient tables
# =============================================================================

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np


class WaveformError(ValueError):
    pass


class Cycles(NamedTuple):
    start: np.ndarray
    period: np.ndarray
    amplitude: np.ndarray


# -----------------------------------------------------------------------------
# Table input
# -----------------------------------------------------------------------------

def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    if not lines:
        raise WaveformError(f"{path}: empty file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: first column must be 'time'")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column name")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        # wrdata separates plots with blank lines
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, "
                                f"expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number "
                                f"in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: non-finite value")
        rows.append(values)

    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time is not increasing")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        known = ", ".join(table)
        raise WaveformError(f"no column {name!r} (columns: {known})")
    return table[name]


# -----------------------------------------------------------------------------
# Crossings, period and phase
# -----------------------------------------------------------------------------

def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError("time and signal must be 1-D and of equal length")
    if len(t) < 2:
        raise WaveformError("need at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("non-finite sample")
    return t, v


def crossings(t, v, level=0.0, edge="rise"):
    """Times where v crosses level in the given direction, interpolated."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # A sample exactly at the level counts as above it, so rising and
    # falling crossings strictly alternate.
    delta = v - level
    above = delta >= 0
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    fraction = -delta[index] / (delta[index + 1] - delta[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _rising_in(t, v, t_from, t_to):
    edges = crossings(t, v)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if len(edges) < 2:
        raise WaveformError(f"{len(edges)} rising crossings between "
                            f"{t_from:.6g} s and {t_to:.6g} s, need at least 2")
    return edges


def mean_period(t, v, t_from, t_to):
    edges = _rising_in(t, v, t_from, t_to)
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def mean_frequency(t, v, t_from, t_to):
    return 1.0 / mean_period(t, v, t_from, t_to)


def lag_deg(t, a, b, t_from, t_to):
    """Angle by which b lags a, in degrees within (-180, 180]."""
    edges_a = _rising_in(t, a, t_from, t_to)
    edges_b = crossings(t, b)
    period = (edges_a[-1] - edges_a[0]) / (len(edges_a) - 1)

    following = np.searchsorted(edges_b, edges_a, side="left")
    matched = following < len(edges_b)
    if not np.any(matched):
        raise WaveformError("no rising crossing of b after one of a")
    delay = edges_b[following[matched]] - edges_a[matched]

    # Average as unit vectors. A lag near 0 or 180 degrees can put single
    # cycles on both sides of the wrap, and a plain mean would then land
    # halfway between.
    angle = 2.0 * np.pi * delay / period
    mean = math.degrees(math.atan2(np.mean(np.sin(angle)),
                                   np.mean(np.cos(angle))))
    return 180.0 if mean <= -180.0 else mean


# -----------------------------------------------------------------------------
# Cycle amplitude and settling
# -----------------------------------------------------------------------------

def cycle_amplitudes(t, v):
    """Peak-to-peak amplitude of every cycle between rising zero crossings."""
    t, v = _check(t, v)
    edges = crossings(t, v)
    first = np.searchsorted(t, edges[:-1], side="left")
    last = np.searchsorted(t, edges[1:], side="right")

    # The crossings themselves sit at zero, so zero bounds both peaks.
    amplitude = np.array([np.max(v[lo:hi], initial=0.0)
                          - np.min(v[lo:hi], initial=0.0)
                          for lo, hi in zip(first, last)])
    return Cycles(edges[:-1], np.diff(edges), amplitude)


def time_mean(t, v, t_from, t_to):
    """Time-weighted mean of v over the samples between t_from and t_to."""
    t, v = _check(t, v)
    inside = (t >= t_from) & (t <= t_to)
    t, v = t[inside], v[inside]
    if len(t) < 2 or t[-1] <= t[0]:
        raise WaveformError(f"fewer than 2 samples between "
                            f"{t_from:.6g} s and {t_to:.6g} s")
    area = np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t))
    return area / (t[-1] - t[0])


def moving_mean(t, v, width):
    """Mean of v over a window of the given width centred on each sample,
    cut short at the ends of the record."""
    t, v = _check(t, v)
    if width <= 0:
        raise ValueError("window width must be positive")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    low = np.clip(t - width / 2, t[0], t[-1])
    high = np.clip(t + width / 2, t[0], t[-1])
    return (np.interp(high, t, area) - np.interp(low, t, area)) / (high - low)


def settle_above(t, v, level):
    """Time from which v stays at or above level to the end of the record."""
    t, v = _check(t, v)
    if v[-1] < level:
        raise WaveformError(f"signal ends below {level:.6g}")
    rising = crossings(t, v, level=level)
    return rising[-1] if len(rising) else t[0]
