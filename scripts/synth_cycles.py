#!/usr/bin/env python3
# =============================================================================
# synth_cycles.py  Loop model cycle by cycle from a given state
# =============================================================================

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from model_caps import ExtractionFailed, read_rows
from synth_agree import COLUMNS, compare, read_begin, read_cycles
from synth_lock import F_REF, Curve, LockError, LockRun, LockSetup
from synth_model import (COARSE_POINTS, COARSE_STEP, FINE_POINTS, FINE_STEP, PUMP_SWEEP, BenchFailed, figures,
                         fit_filter, hermite_points)
from waveform import WaveformError

F_CHANNEL = 2442e6

# -----------------------------------------------------------------------------
# Tolerances
# -----------------------------------------------------------------------------
#
# Each tolerance adds the model's stated errors that reach the figure.
#
# Pump charge of a cycle (fC):
#   overlap  the model gives both switches the mean of their two reset
#            overlaps, which moves each cycle's charge by Icp |t_up - t_dn|
#   front    the front end's output edge moves by up to FRONT_SHIFT with the
#            ratio, which the model's divider does not carry
#   slope    the tuning slopes hold within SLOPE_ACCURACY (held-out points);
#            over a frequency move of up to OFFSET_MAX from the model's anchor
#            the phase drifts by that share, up to the last cycle's edge
#   current  the overlap is each switch's measured charge at zero error, so
#            only the charge of the lead itself rests on the static current,
#            held within CURRENT_ACCURACY (the pump's match bound), over the
#            static lead and two output periods of the modulator's phase
#
# VCO phase increment less the ramp (ps at the VCO):
#   A charge error dQ moves vfine by at most dQ / (C1 + C3) within a cycle,
#   which advances the VCO by Kf dQ / (C1 + C3) T / f_channel in time. That
#   is taken for the charge tolerance, and for the largest lead's charge
#   times the slope and filter accuracies (SLOPE_ACCURACY + FIT_ACCURACY).

FRONT_SHIFT      = 14e-12      # s, mmd_front bench
SLOPE_ACCURACY   = 0.023       # held-out slopes against their runs, typical
FIT_ACCURACY     = 0.008       # filter fit's largest impedance error, typical
CURRENT_ACCURACY = 0.02        # pump up/dn match bound over vfine 0.3 to 0.9 V
OFFSET_MAX       = 18e6        # Hz, the open run's offset bound
PHASE_SPAN       = 2           # output periods of the modulator's phase excursion


class CyclesFailed(Exception):
    pass


# -----------------------------------------------------------------------------
# Parameters from the block runs
# -----------------------------------------------------------------------------

@dataclass
class Parameters:
    setup: LockSetup
    overlap_up: float
    overlap_dn: float
    filter_fit_pct: float


def parameters(runs):
    """The cycle engine's parameters from the block and macro runs, read as
    synth_model reads them. runs holds each block deck's output by name and
    the frequencies (MHz) of each tuning point's pair of runs."""
    try:
        outputs = runs["outputs"]
        pump = figures(outputs["pump"], ["pump_up_ua", "pump_dn_ua", "pump_idle_ua"])
        pfd = figures(outputs["pfd"], ["pfd_up_overlap_ns", "pfd_dn_overlap_ns"])
        filt = figures(outputs["filter"], ["filter_vset_mv", "filter_ac_rows"])
        rows = read_rows(outputs["filter"], "filter_ac", int(filt["filter_ac_rows"]), 7)
        slow = figures(outputs["slow"], ["slow_f_int_hz", "slow_cap_pf", "slow_source_na", "slow_sink_na"])
        sweep = np.array(read_rows(outputs["pump"], "pump_sweep", PUMP_SWEEP, 4))
        fine = {v: tuple(runs["fine"][f"{v:g}"]) for v in FINE_POINTS}
        coarse = {v: tuple(runs["coarse"][f"{v:g}"]) for v in COARSE_POINTS}
    except (KeyError, TypeError) as error:
        raise CyclesFailed(f"the model's runs lack {error}") from None
    if not np.all(np.isfinite(sweep)):
        raise CyclesFailed("a pump sweep row holds a value that is not a finite number")
    if any(len(pair) != 2 for pair in [*fine.values(), *coarse.values()]):
        raise CyclesFailed("a tuning point has not two runs")

    network, fit_pct = fit_filter(rows)
    fine_curve = Curve(hermite_points(fine, FINE_STEP))
    coarse_curve = Curve(hermite_points(coarse, COARSE_STEP))
    if np.any(fine_curve.k >= 0) or np.any(coarse_curve.k >= 0):
        raise CyclesFailed("a tuning slope is not negative, so the loop's polarity would be wrong")
    up_ns, dn_ns = pfd["pfd_up_overlap_ns"], pfd["pfd_dn_overlap_ns"]
    setup = LockSetup(filt=(network.c1, network.r2, network.c2, network.r3, network.c3),
                      up=pump["pump_up_ua"] * 1e-6, dn=pump["pump_dn_ua"] * 1e-6, idle=pump["pump_idle_ua"] * 1e-6,
                      overlap=(up_ns + dn_ns) / 2 * 1e-9, fine=fine_curve, coarse=coarse_curve,
                      vset=filt["filter_vset_mv"] * 1e-3, f_int=slow["slow_f_int_hz"],
                      slow_cap=slow["slow_cap_pf"] * 1e-12, slow_source=slow["slow_source_na"] * 1e-9,
                      slow_sink=slow["slow_sink_na"] * 1e-9,
                      pump_curve=(sweep[:, 0], sweep[:, 1] * 1e-6, sweep[:, 2] * 1e-6, sweep[:, 3] * 1e-6))
    return Parameters(setup, up_ns * 1e-9, dn_ns * 1e-9, fit_pct)


# -----------------------------------------------------------------------------
# Cycle engine from a given state
# -----------------------------------------------------------------------------

class CycleRun(LockRun):
    """The lock engine started from a given state with a given ratio
    sequence. Its frequency is anchored at a measured point (vfine, vtune,
    f) of the same circuit, in place of the search's residual."""

    def __init__(self, setup, anchor, ratios, f_channel=F_CHANNEL, f_ref=F_REF):
        super().__init__(setup, f_channel, 0.0, f_ref=f_ref)
        fine, tune, frequency = anchor
        self.f_start = frequency - float(setup.fine(fine) - self.fine0) - float(setup.coarse(tune) - self.coarse0)
        self.ratios = [int(ratio) for ratio in ratios]
        if not self.ratios:
            raise CyclesFailed("no ratio is given")

    def cycles(self, begin, count, first_ref=None):
        """Run from begin (cp, c2, fine, tune in V, to_fb in output cycles
        to the first feedback edge), both pump switches idle, through count
        reference cycles. The first reference edge comes at first_ref
        (half a period by default). Returns the reference and feedback edge
        times, the output phase (cycles) at each reference edge and the
        pump current's segments (start, end, current)."""
        setup = self.setup
        first_ref = self.period / 2 if first_ref is None else first_ref
        x = np.array([begin["cp"], begin["c2"], begin["fine"]], dtype=float)
        vtune, theta, t = float(begin["tune"]), 0.0, 0.0
        pfd_up = pfd_dn = False
        reset_at = None
        next_ref = first_ref
        stop = first_ref + count * self.period + 1e-12
        target = float(begin["to_fb"])
        ratios = iter(self.ratios)
        ref_times, fb_times, phases, segments = [], [], [], []

        while t < stop:
            end = min(next_ref, reset_at if reset_at is not None else math.inf, stop)
            current = self.pump(pfd_up, pfd_dn, x[0])
            edge, x, vtune, theta = self.advance(x, vtune, theta, current, end - t, target)
            if edge is not None:
                segments.append((t, t + edge, current))
                t += edge
                fb_times.append(t)
                target += next(ratios, math.inf)
                if not pfd_dn:
                    pfd_dn = True
                    if pfd_up:
                        reset_at = t + setup.overlap
                continue
            segments.append((t, end, current))
            t = end
            if reset_at is not None and t >= reset_at:
                pfd_up = pfd_dn = False
                reset_at = None
            if t >= next_ref:
                ref_times.append(t)
                phases.append(theta)
                next_ref += self.period
                if not pfd_up:
                    pfd_up = True
                    if pfd_dn:
                        reset_at = t + setup.overlap
        return np.array(ref_times), np.array(fb_times), np.array(phases), segments


def charge(segments, t_from, t_to):
    """Charge (C) of piecewise constant current segments between two times."""
    total = 0.0
    for start, end, current in segments:
        total += current * max(0.0, min(end, t_to) - max(start, t_from))
    return total


def model_cycles(params, begin, ratios, anchor, f_channel=F_CHANNEL, f_ref=F_REF):
    """Per-cycle table of the model, in the columns of the transistor
    table: cycle, ratio, charge_fc, phase_ps and vco_ps."""
    count = len(ratios)
    engine = CycleRun(params.setup, anchor, ratios, f_channel, f_ref)
    refs, fbs, phases, segments = engine.cycles(begin, count)
    period = 1 / f_ref
    if len(refs) != count + 1:
        raise CyclesFailed(f"the model gave {len(refs)} reference edges, need {count + 1}")
    if len(fbs) < count:
        raise CyclesFailed(f"the model gave {len(fbs)} feedback edges in {count} cycles")
    phase_ps = 1e12 * (fbs[:count] - refs[:count])
    if np.max(np.abs(phase_ps)) * 1e-12 > period / 2:
        raise CyclesFailed("a model feedback edge lies more than half a period from its reference edge")
    charge_fc = np.array([1e15 * charge(segments, refs[k] - period / 2, refs[k + 1] - period / 2)
                          for k in range(count)])
    vco = 2 * phases
    slope = np.polyfit(np.arange(count + 1), vco, 1)[0]
    vco_ps = 1e12 * (np.diff(vco) - slope) / (2 * f_channel)
    return {"cycle": np.arange(1, count + 1, dtype=float), "ratio": np.array(ratios, dtype=float),
            "charge_fc": charge_fc, "phase_ps": phase_ps, "vco_ps": vco_ps}


# -----------------------------------------------------------------------------
# Tolerances
# -----------------------------------------------------------------------------

def tolerances(params, count, f_channel=F_CHANNEL, f_ref=F_REF):
    """Charge (fC) and VCO phase (ps) tolerances, from the terms above."""
    setup = params.setup
    period = 1 / f_ref
    icp = (setup.up + setup.dn) / 2
    lead = abs(setup.idle) / icp * period + PHASE_SPAN / f_channel
    terms = {
        "overlap": icp * abs(params.overlap_up - params.overlap_dn),
        "front": icp * FRONT_SHIFT,
        "slope": icp * SLOPE_ACCURACY * OFFSET_MAX / f_channel * (count - 0.5) * period,
        "current": CURRENT_ACCURACY * icp * lead,
    }
    charge_tol = sum(terms.values())
    c1, _, _, _, c3 = setup.filt
    kf = abs(float(setup.fine.slope(setup.vset)))
    per_coulomb = kf / (c1 + c3) * period / f_channel
    vco_tol = per_coulomb * (charge_tol + (SLOPE_ACCURACY + FIT_ACCURACY) * icp * lead)
    return {name: 1e15 * value for name, value in terms.items()}, 1e15 * charge_tol, 1e12 * vco_tol


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def anchor_from_log(text):
    """The open run's point: vfine and vtune both held at vset, and its
    output frequency (Hz)."""
    found = {}
    for name in ("vset_v", "tune_open", "f_open_mhz"):
        values = re.findall(rf"(?m)^{name}\s*=\s*\"?([-+0-9.eE]+)", text)
        if not values:
            raise CyclesFailed(f"the loop run printed no {name}")
        found[name] = float(values[-1])
    return found["vset_v"], found["tune_open"], found["f_open_mhz"] * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop model cycle by cycle against the transistor run")
    parser.add_argument("--runs", required=True, help="the model's block runs (JSON)")
    parser.add_argument("--cycles", required=True, help="the transistor run's per-cycle table")
    parser.add_argument("--loop-log", required=True, help="the transistor run's log, with its open run")
    parser.add_argument("--channel-mhz", type=float, default=F_CHANNEL / 1e6)
    args = parser.parse_args(argv)
    f_channel = args.channel_mhz * 1e6

    try:
        with open(args.runs) as handle:
            runs = json.load(handle)
        with open(args.loop_log, errors="replace") as handle:
            anchor = anchor_from_log(handle.read())
        params = parameters(runs)
        transistors = read_cycles(args.cycles)
        begin = read_begin(args.cycles)
        ratios = [int(ratio) for ratio in transistors["ratio"]]
        model = model_cycles(params, begin, ratios, anchor, f_channel)
        terms, charge_tol, vco_tol = tolerances(params, len(ratios), f_channel)
        worst = compare(transistors, model, {"charge_fc": charge_tol, "vco_ps": vco_tol, "phase_ps": math.inf})
    except (OSError, ValueError, CyclesFailed, BenchFailed, ExtractionFailed, LockError, WaveformError) as error:
        print(f"synth_cycles: {error}")
        return 1

    print(f"model_anchor_mhz = {anchor[2] / 1e6:.4f}")
    print(f"model_vset_v = {params.setup.vset:.6f}")
    print(f"model_overlap_ns = {params.setup.overlap * 1e9:.4f}")
    for k in range(len(ratios)):
        for name in COLUMNS:
            print(f"model_cycle{k + 1}_{name} = {model[name][k]:.4f}")
    for name in COLUMNS:
        print(f"model_{name}_largest = {np.max(np.abs(model[name])):.4f}")
    for name, value in terms.items():
        print(f"charge_term_{name}_fc = {value:.3f}")
    print(f"charge_tolerance_fc = {charge_tol:.3f}")
    print(f"vco_tolerance_ps = {vco_tol:.3f}")
    deviation, cycle, _ = worst["charge_fc"]
    print(f"charge_deviation_fc = {deviation:.4f}")
    print(f"charge_deviation_cycle = {cycle}")
    deviation, cycle, _ = worst["vco_ps"]
    print(f"vco_deviation_ps = {deviation:.4f}")
    print(f"vco_deviation_cycle = {cycle}")
    deviation, cycle, _ = worst["phase_ps"]
    print(f"phase_deviation_ps = {deviation:.4f}")
    print(f"phase_deviation_cycle = {cycle}")
    agree = worst["charge_fc"][2] and worst["vco_ps"][2]
    print(f"synth_cycles: the model {'agrees with' if agree else 'departs from'} the transistors "
          "within the tolerances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
