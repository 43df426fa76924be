#!/usr/bin/env python3
# =============================================================================
# synth_lock.py  Cycle-by-cycle lock of the loop after the search
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np

F_REF        = 16e6
FRAC_BITS    = 16
LOCK_RUN     = 64          # good reference cycles in a row
LOCK_WINDOW  = 4e-9        # largest phase error of a good cycle
LOCK_SYNC    = 2           # reference cycles from the detector to the lock output
SETTLE_HZ    = 10e3
AVERAGE      = 16          # reference cycles in each frequency reading
SUBSTEP      = 4e-9        # longest step of the phase integral


class LockError(Exception):
    pass


# -----------------------------------------------------------------------------
# Modulator
# -----------------------------------------------------------------------------

class Mash:
    """Third-order MASH on 16 bits with a dither of 4 LSBs into stage 2,
    from a 15-bit de Bruijn sequence inverted on every other pass, as in
    raglo_sdm. Each call to next() gives the ratio of one division."""

    SEED       = 1
    DITHER     = 4
    DITHER_MAX = 0xFFFF - 3

    def __init__(self, n_int, n_frac, dither=True):
        if not 0 <= n_frac < 1 << FRAC_BITS:
            raise LockError(f"n_frac {n_frac} is outside 16 bits")
        self.n_int, self.n_frac, self.dither = n_int, n_frac, dither
        self.lfsr, self.invert = self.SEED, 0
        self.residue = [0, 0, 0]
        self.carry = [[0, 0], [0, 0], [0, 0]]     # [newer, older]
        self.ratio = n_int

    def next(self):
        ratio = self.ratio
        r1, r2, r3 = self.residue
        bit = (self.lfsr & 1) ^ self.invert
        step_in = self.DITHER if (self.dither and bit and r1 <= self.DITHER_MAX) else 0
        sum1 = r1 + self.n_frac
        sum2 = r2 + r1 + step_in
        sum3 = r3 + r2
        c1, c2, c3 = self.carry
        step = c1[1] + c2[0] - c2[1] + (sum3 >> 16) - 2 * c3[0] + c3[1]

        feedback = (self.lfsr & 1) ^ ((self.lfsr >> 1) & 1) ^ int((self.lfsr >> 1) == 0)
        if self.lfsr == self.SEED:
            self.invert ^= 1
        self.lfsr = (self.lfsr >> 1) | (feedback << 14)
        self.residue = [sum1 & 0xFFFF, sum2 & 0xFFFF, sum3 & 0xFFFF]
        self.carry = [[sum1 >> 16, c1[0]], [sum2 >> 16, c2[0]], [sum3 >> 16, c3[0]]]
        self.ratio = self.n_int + step
        return ratio


def channel(f_out, f_ref=F_REF):
    """n_int and n_frac of an output frequency, which must be exact."""
    ratio = f_out / f_ref
    n_int = math.floor(ratio)
    n_frac = round((ratio - n_int) * (1 << FRAC_BITS))
    if abs(n_int + n_frac / (1 << FRAC_BITS) - ratio) > 1e-12:
        raise LockError(f"{f_out / 1e6:g} MHz is no exact ratio of the reference")
    return n_int, n_frac


# -----------------------------------------------------------------------------
# Tuning curves
# -----------------------------------------------------------------------------

class Curve:
    """Output frequency against a tuning voltage, a cubic Hermite spline
    through (v, f, df/dv) points, straight beyond the end points."""

    def __init__(self, points):
        points = sorted(points)
        if len(points) < 2:
            raise LockError("a tuning curve needs two points at least")
        self.v = np.array([p[0] for p in points], dtype=float)
        self.f = np.array([p[1] for p in points], dtype=float)
        self.k = np.array([p[2] for p in points], dtype=float)
        if np.any(np.diff(self.v) <= 0):
            raise LockError("tuning points repeat a voltage")

    def __call__(self, v):
        v = np.asarray(v, dtype=float)
        i = np.clip(np.searchsorted(self.v, v) - 1, 0, len(self.v) - 2)
        h = self.v[i + 1] - self.v[i]
        t = (v - self.v[i]) / h
        inside = ((2 * t ** 3 - 3 * t ** 2 + 1) * self.f[i] + (t ** 3 - 2 * t ** 2 + t) * h * self.k[i]
                  + (-2 * t ** 3 + 3 * t ** 2) * self.f[i + 1] + (t ** 3 - t ** 2) * h * self.k[i + 1])
        below = self.f[0] + self.k[0] * (v - self.v[0])
        above = self.f[-1] + self.k[-1] * (v - self.v[-1])
        return np.where(v < self.v[0], below, np.where(v > self.v[-1], above, inside))

    def slope(self, v):
        v = np.asarray(v, dtype=float)
        i = np.clip(np.searchsorted(self.v, v) - 1, 0, len(self.v) - 2)
        h = self.v[i + 1] - self.v[i]
        t = (v - self.v[i]) / h
        inside = ((6 * t ** 2 - 6 * t) * self.f[i] / h + (3 * t ** 2 - 4 * t + 1) * self.k[i]
                  + (-6 * t ** 2 + 6 * t) * self.f[i + 1] / h + (3 * t ** 2 - 2 * t) * self.k[i + 1])
        return np.where(v < self.v[0], self.k[0], np.where(v > self.v[-1], self.k[-1], inside))


# -----------------------------------------------------------------------------
# Filter state equations
# -----------------------------------------------------------------------------

class FilterStates:
    """cp, the R2-C2 node and vfine, with the pump current into cp held
    between events. Solved in the network's modes, one of which is the
    total charge (eigenvalue zero)."""

    def __init__(self, c1, r2, c2, r3, c3):
        cap = np.diag([c1, c2, c3])
        g2, g3 = 1 / r2, 1 / r3
        cond = np.array([[g2 + g3, -g2, -g3], [-g2, g2, 0.0], [-g3, 0.0, g3]])
        a = -np.linalg.solve(cap, cond)
        self.rates, self.modes = np.linalg.eig(a)
        self.rates, self.modes = self.rates.real, self.modes.real
        self.inverse = np.linalg.inv(self.modes)
        self.drive = self.inverse @ np.array([1 / c1, 0.0, 0.0])
        self.zero = np.abs(self.rates) < 1e-6 * np.max(np.abs(self.rates))
        if np.count_nonzero(self.zero) != 1:
            raise LockError("the filter network must have exactly one mode of zero rate")

    def states(self, x0, current, dt):
        """Node voltages after each time in dt (s), shape (3, len(dt))."""
        dt = np.atleast_1d(dt)
        z0 = self.inverse @ x0
        rates = np.where(self.zero, 1.0, self.rates)[:, None]
        grow = np.exp(np.outer(np.where(self.zero, 0.0, self.rates), dt))
        forced = np.where(self.zero[:, None], dt[None, :], (grow - 1) / rates)
        z = grow * z0[:, None] + forced * (self.drive * current)[:, None]
        return self.modes @ z


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------

@dataclass
class Gear:
    """The loop's wide gear, high from the loop's closing for a count of
    reference cycles: the slow path's fast gear, and the pump and filter
    of the gear-high runs where they are given."""
    cycles: int
    f_int: float             # gm / C in the fast gear (Hz)
    source: float            # largest currents into vtune (A), + and -
    sink: float
    filt: tuple = None       # c1, r2, c2, r3, c3 while gear is high; none: the locked filter
    up: float = None         # pump currents while gear is high (A); none: the locked pump
    dn: float = None
    idle: float = None
    pump_curve: tuple = None
    step: tuple = None       # charge (C) into cp, the R2-C2 node and vfine as gear falls
    delay: float = 0.0       # from the reference edge that ends the count to gear's fall (s)


@dataclass
class LockSetup:
    filt: tuple              # c1, r2, c2, r3, c3
    up: float                # pump currents (A), both positive
    dn: float
    idle: float              # current into the filter with both off (A)
    overlap: float           # reset overlap (s)
    fine: Curve              # output frequency against vfine, vtune at vset
    coarse: Curve            # output frequency against vtune, vfine at vset
    vset: float
    f_int: float             # slow path's gm / C (Hz)
    slow_cap: float          # its capacitance (F)
    slow_source: float       # its largest currents into vtune (A), + and -
    slow_sink: float
    pump_curve: tuple = None  # cp voltages, then up, dn and idle currents there
    gear: Gear = None         # none: the locked gear throughout


@dataclass
class LockResult:
    lock_time: float         # None when the run ends unsettled
    settle_time: float
    lock_high: float
    ref_times: np.ndarray
    errors: np.ndarray       # fb edge less ref edge, per pair (s)
    frequency: np.ndarray    # averaged output frequency at each ref edge (Hz)
    vfine: np.ndarray
    vtune: np.ndarray


class LockRun:
    def __init__(self, setup, f_target, residual, dither=True, f_ref=F_REF):
        self.setup = setup
        self.period = 1 / f_ref
        self.f_target = f_target
        n_int, n_frac = channel(f_target, f_ref)
        self.mash = Mash(n_int, n_frac, dither)
        wide = setup.gear
        self.filters = {False: FilterStates(*setup.filt)}
        self.filters[True] = FilterStates(*wide.filt) if wide is not None and wide.filt else self.filters[False]
        self.pumps = {False: (setup.up, setup.dn, setup.idle, setup.pump_curve)}
        if wide is not None and wide.up is not None:
            self.pumps[True] = (wide.up, wide.dn, wide.idle, wide.pump_curve)
        else:
            self.pumps[True] = self.pumps[False]
        self.f_start = f_target + residual
        self.fine0 = float(setup.fine(setup.vset))
        self.coarse0 = float(setup.coarse(setup.vset))
        self.shift(fast=setup.gear is not None and setup.gear.cycles > 0)

    def frequency(self, vfine, vtune):
        return (self.f_start + self.setup.fine(vfine) - self.fine0
                + self.setup.coarse(vtune) - self.coarse0)

    def shift(self, fast):
        """Put the slow path, the pump and the filter in the wide or the
        locked gear."""
        setup = self.setup
        if fast:
            f_int, self.source, self.sink = setup.gear.f_int, setup.gear.source, setup.gear.sink
        else:
            f_int, self.source, self.sink = setup.f_int, setup.slow_source, setup.slow_sink
        self.fast = fast
        self.filter = self.filters[fast]
        self.pump_set = self.pumps[fast]
        self.gm = 2 * math.pi * f_int * setup.slow_cap

    def fall_step(self):
        """Node steps (V) of cp, the R2-C2 node and vfine from the charge
        that the gear's switches inject as they open."""
        step = self.setup.gear.step
        if step is None:
            return np.zeros(3)
        c1, _, c2, _, c3 = self.setup.filt
        return np.asarray(step, dtype=float) / np.array([c1, c2, c3])

    def slow_rate(self, vfine):
        """dvtune/dt of the integrator in its present gear, steered by
        vfine - vset, limited smoothly to its largest currents."""
        delta = np.asarray(vfine) - self.setup.vset
        source, sink = self.source, -self.sink
        current = np.where(delta >= 0, source * np.tanh(self.gm * delta / source),
                           sink * np.tanh(self.gm * delta / sink))
        return current / self.setup.slow_cap

    def pump(self, pfd_up, pfd_dn, cp):
        """Current into the filter at the cp voltage. The pfd's up drives
        the pump's dn: a lagging VCO lowers vfine, which raises its
        frequency."""
        up, dn, idle, curve = self.pump_set
        if curve is not None:
            levels, ups, dns, idles = curve
            up, dn, idle = (float(np.interp(cp, levels, values)) for values in (ups, dns, idles))
        return idle + up * pfd_dn - dn * pfd_up

    def advance(self, x, vtune, theta, current, span, target):
        """Step over span (s) at a fixed pump current. Returns the time of
        the first crossing of target by the phase (or None) and the state
        there, or at the end of span."""
        steps = max(2, math.ceil(span / SUBSTEP))
        dt = np.linspace(0.0, span, 2 * steps + 1)
        nodes = self.filter.states(x, current, dt)
        rate = self.slow_rate(nodes[2])
        tune = vtune + np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(dt))))
        f = self.frequency(nodes[2], tune)
        h = span / steps
        gain = h / 6 * (f[0:-1:2] + 4 * f[1::2] + f[2::2])
        phase = theta + np.concatenate(([0.0], np.cumsum(gain)))
        if phase[-1] < target:
            return None, nodes[:, -1], float(tune[-1]), float(phase[-1])

        j = int(np.searchsorted(phase, target)) - 1
        start = dt[2 * j]
        x_start, tune_start, phase_start = nodes[:, 2 * j], tune[2 * j], phase[j]
        tau = (target - phase_start) / f[2 * j]
        for _ in range(4):
            points = self.filter.states(x_start, current, np.array([0.0, tau / 2, tau]))
            ends = self.frequency(points[2], tune_start)
            reached = phase_start + tau / 6 * (ends[0] + 4 * ends[1] + ends[2])
            tau -= (reached - target) / ends[2]
        x_edge = self.filter.states(x_start, current, np.array([tau]))[:, 0]
        tune_edge = tune_start + float(self.slow_rate(x_start[2])) * tau
        return start + tau, x_edge, float(tune_edge), target

    def run(self, stop):
        setup = self.setup
        x = np.full(3, setup.vset)
        vtune = setup.vset
        theta = 0.0
        t = 0.0
        pfd_up = pfd_dn = False
        reset_at = None
        fall_at = None
        next_ref = self.period
        target = float(self.mash.next())
        ref_times, fb_times, phases, fines, tunes = [], [], [], [], []

        while t < stop:
            end = min(next_ref, reset_at if reset_at is not None else math.inf,
                      fall_at if fall_at is not None else math.inf, stop)
            current = self.pump(pfd_up, pfd_dn, x[0])
            edge, x, vtune, theta = self.advance(x, vtune, theta, current, end - t, target)
            if edge is not None:
                t += edge
                fb_times.append(t)
                target += self.mash.next()
                if not pfd_dn:
                    pfd_dn = True
                    if pfd_up:
                        reset_at = t + setup.overlap
                continue
            t = end
            if reset_at is not None and t >= reset_at:
                pfd_up = pfd_dn = False
                reset_at = None
            if fall_at is not None and t >= fall_at:
                self.shift(fast=False)
                x = x + self.fall_step()
                fall_at = None
            if t >= next_ref:
                ref_times.append(t)
                phases.append(theta)
                fines.append(x[2])
                tunes.append(vtune)
                next_ref += self.period
                if self.fast and fall_at is None and len(ref_times) == setup.gear.cycles:
                    if setup.gear.delay > 0:
                        fall_at = t + setup.gear.delay
                    else:
                        self.shift(fast=False)
                        x = x + self.fall_step()
                if not pfd_up:
                    pfd_up = True
                    if pfd_dn:
                        reset_at = t + setup.overlap

        return self.judge(np.array(ref_times), np.array(fb_times), np.array(phases), np.array(fines),
                          np.array(tunes), stop)

    def judge(self, ref_times, fb_times, phases, fines, tunes, stop):
        pairs = min(len(ref_times), len(fb_times))
        errors = fb_times[:pairs] - ref_times[:pairs]
        good = lock_detector(ref_times, fb_times)
        frequency = averaged_frequency(phases, self.period)
        settle = settle_time(ref_times, frequency, self.f_target)
        high = lock_output_time(ref_times, good)
        if high is not None and self.setup.gear is not None:
            release = gear_release(ref_times, self.setup.gear.cycles)
            high = None if release is None else max(high, release)
        result = LockResult(None, settle, high, ref_times, errors, frequency, fines, tunes)
        if settle is None or high is None:
            return result
        result.lock_time = max(settle, high)
        return result


# -----------------------------------------------------------------------------
# Lock detector and frequency
# -----------------------------------------------------------------------------

def lock_detector(ref_times, fb_times, window=LOCK_WINDOW):
    """Per reference edge, whether its cycle was good. Edges pair as they
    come, a reference edge with the next feedback edge or the other way
    round. A pair wider than window, or a second edge of one kind before
    its partner (counts two apart), is a miss, which clears the pairing as
    raglo_synth_ctl does. A cycle is good when no miss came since the
    previous reference edge."""
    good = np.zeros(len(ref_times), dtype=bool)
    events = sorted([(t, 0) for t in ref_times] + [(t, 1) for t in fb_times])
    pending = None
    miss = False
    refs = 0
    for time, kind in events:
        if pending is None:
            pending = (time, kind)
        elif pending[1] != kind:
            if time - pending[0] > window:
                miss = True
            pending = None
        else:
            miss = True
            pending = None
        if kind == 0:
            good[refs] = not miss
            refs += 1
            miss = False
    return good


def lock_output_time(ref_times, good, run=LOCK_RUN, sync=LOCK_SYNC):
    """Time from which the lock output stays high to the end, or None: it
    rises sync reference edges after run good cycles in a row and falls
    on a bad one."""
    streak = 0
    rise = None
    for index, ok in enumerate(good):
        streak = streak + 1 if ok else 0
        if not ok:
            rise = None
        elif streak >= run and rise is None:
            rise = index + sync
    if rise is None or rise >= len(ref_times):
        return None
    return float(ref_times[rise])


def gear_release(ref_times, cycles):
    """Time of the first reference edge at which the lock output may rise,
    or None: gear falls on edge `cycles` after the closing, and lock takes
    it on the next edge."""
    if cycles < 0:
        raise LockError(f"a gear of {cycles} cycles")
    if cycles >= len(ref_times):
        return None
    return float(ref_times[cycles])


def averaged_frequency(phases, period, average=AVERAGE):
    """Output frequency over the last `average` reference cycles, at each
    reference edge; NaN until there are enough."""
    frequency = np.full(len(phases), np.nan)
    if len(phases) > average:
        frequency[average:] = (phases[average:] - phases[:-average]) / (average * period)
    return frequency


def settle_time(ref_times, frequency, target, tolerance=SETTLE_HZ):
    """First reference edge from which every reading is within tolerance,
    or None if the last one is not."""
    outside = ~(np.abs(frequency - target) <= tolerance)
    if outside[-1]:
        return None
    last = np.nonzero(outside)[0]
    index = 0 if last.size == 0 else last[-1] + 1
    return float(ref_times[index])
