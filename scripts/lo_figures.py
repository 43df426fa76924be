#!/usr/bin/env python3
# =============================================================================
# lo_figures.py  Frequency, quadrature, swing and current of the running LO
# =============================================================================

import argparse
import math
import sys

import numpy as np

from waveform import (WaveformError, column, crossings, cycle_amplitudes,
                      lag_deg, mean_period, read_table, time_mean)

LOCK_TOLERANCE = 0.001    # I period against two VCO periods
MIN_SWING      = 0.05     # V peak-to-peak; below it an output is not running
NAMES = ("idd_ma", "f_out_mhz", "f_vco_mhz", "quadrature_deg", "phase_error_deg",
         "imbalance_db", "swing_i_mvpp", "swing_q_mvpp")


class NotDividing(Exception):
    """The output does not run at half the VCO frequency. It carries the
    figures that need no divided output."""

    def __init__(self, reason, figures):
        super().__init__(reason)
        self.reason, self.figures = reason, figures


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def divide_ratio(t, i_out, vco, t_from, t_to):
    return mean_period(t, i_out, t_from, t_to) / mean_period(t, vco, t_from, t_to)


def mean_swing(t, v, t_from, t_to):
    cycles = cycle_amplitudes(t, v)
    inside = (cycles.start >= t_from) & (cycles.start + cycles.period <= t_to)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"{np.count_nonzero(inside)} whole cycles in the window, need 2")
    return float(np.mean(cycles.amplitude[inside]))


def supply_current(t, idd, i_out, t_from, t_to):
    """Mean supply current over whole output cycles in the window."""
    edges = crossings(t, i_out)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if len(edges) < 2:
        raise WaveformError("fewer than 2 output cycles for the supply current")
    return time_mean(t, idd, edges[0], edges[-1])


def lo_figures(table, i, q, vco, idd, t_from):
    """Figures by name. Frequency, phase and amplitude need a dividing output."""
    t = column(table, "time")
    i_out, q_out = column(table, i), column(table, q)
    vco_out, supply = column(table, vco), column(table, idd)
    t_to = t[-1]
    if not t[0] <= t_from < t_to:
        raise WaveformError(f"window start {t_from:.6g} s is outside the record")

    # A dead output has no cycles, so the window's plain mean stands in
    try:
        current = supply_current(t, supply, i_out, t_from, t_to)
    except WaveformError:
        current = time_mean(t, supply, t_from, t_to)
    figures = {"idd_ma": current * 1e3}

    try:
        ratio = divide_ratio(t, i_out, vco_out, t_from, t_to)
    except WaveformError as error:
        raise NotDividing(f"no divide ratio: {error}", figures) from None
    if abs(ratio / 2.0 - 1.0) > LOCK_TOLERANCE:
        raise NotDividing(f"I period is {ratio:.4f} VCO periods, not 2", figures)

    swing_i = mean_swing(t, i_out, t_from, t_to)
    swing_q = mean_swing(t, q_out, t_from, t_to)

    # A symmetric divider that never started leaves outputs at the level of
    # numerical noise, whose crossings can still fall at half the VCO rate.
    if min(swing_i, swing_q) < MIN_SWING:
        raise NotDividing(f"outputs swing {swing_i * 1e3:.3g} and {swing_q * 1e3:.3g} mVpp, "
                          f"under {MIN_SWING * 1e3:.0f}", figures)
    quadrature = lag_deg(t, i_out, q_out, t_from, t_to)
    figures.update({
        "f_out_mhz": 1e-6 / mean_period(t, i_out, t_from, t_to),
        "f_vco_mhz": 1e-6 / mean_period(t, vco_out, t_from, t_to),
        "quadrature_deg": quadrature,
        "phase_error_deg": quadrature - 90.0,
        "imbalance_db": 20.0 * math.log10(swing_q / swing_i),
        "swing_i_mvpp": swing_i * 1e3,
        "swing_q_mvpp": swing_q * 1e3,
    })
    return figures


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the running LO from an ngspice wrdata table.")
    parser.add_argument("file")
    parser.add_argument("--from", dest="t_from", type=float, required=True, metavar="SECONDS",
                        help="start of the measuring window; it ends with the record")
    parser.add_argument("--i", required=True, metavar="COLUMN", help="differential I output")
    parser.add_argument("--q", required=True, metavar="COLUMN", help="differential Q output")
    parser.add_argument("--vco", required=True, metavar="COLUMN", help="differential VCO output")
    parser.add_argument("--idd", required=True, metavar="COLUMN", help="supply current in A, positive")
    parser.add_argument("--print", dest="names", nargs="+", required=True, metavar="NAME",
                        help="figures to print")
    args = parser.parse_args(argv)
    unknown = [name for name in args.names if name not in NAMES]
    if unknown:
        parser.error(f"unknown figure {unknown[0]}; known: {', '.join(NAMES)}")

    try:
        figures = lo_figures(read_table(args.file), args.i, args.q, args.vco, args.idd, args.t_from)
    except WaveformError as error:
        print(f"lo_figures: {error}", file=sys.stderr)
        return 1
    except NotDividing as error:
        # The circuit did not divide: the figures that need it are left out,
        # so their rows fail, and the rest are printed.
        print(f"lo_figures: {error.reason}; frequency, phase and swing not printed", file=sys.stderr)
        figures = error.figures

    for name in args.names:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
