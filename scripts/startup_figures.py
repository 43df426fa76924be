#!/usr/bin/env python3
# =============================================================================
# startup_figures.py  Settling figures of the LO start-up bench
# =============================================================================

import argparse
import sys

import numpy as np

from waveform import (WaveformError, column, crossings, cycle_amplitudes,
                      mean_frequency, moving_mean, read_table, settle_above,
                      time_mean)

SETTLED_AMPLITUDE = 0.90    # fraction of the final cycle amplitude
PERIOD_TOLERANCE  = 0.01    # relative error of output period vs 2 VCO periods
FINAL_CYCLES      = 5       # cycles averaged for the final amplitude
MIN_SWING         = 0.05    # V peak-to-peak; below it an output is not running
TAIL_SETTLED      = 0.90    # fraction of the final tail current
TAIL_FINAL_SPAN   = 0.05    # record fraction averaged for the final tail
TAIL_AVERAGE      = 1e-9    # window that removes the tail's ripple at f_vco


# -----------------------------------------------------------------------------
# Output settling
# -----------------------------------------------------------------------------

def final_amplitude(cycles, label):
    if len(cycles.amplitude) < FINAL_CYCLES:
        raise WaveformError(f"{label}: {len(cycles.amplitude)} full cycles, "
                            f"need at least {FINAL_CYCLES}")
    return np.mean(cycles.amplitude[-FINAL_CYCLES:])


def output_settled(t, output, vco, label):
    """Start of the first output cycle from which on every cycle is settled,
    and the final peak-to-peak swing that it settled to."""
    out = cycle_amplitudes(t, output)
    osc = cycle_amplitudes(t, vco)
    out_final = final_amplitude(out, label)
    vco_final = final_amplitude(osc, "VCO")
    if out_final < MIN_SWING:
        raise WaveformError(f"{label}: final swing {out_final * 1e3:.3g} mVpp, "
                            f"under {MIN_SWING * 1e3:.0f}; it is not running")

    # VCO cycle running at the start of every output cycle
    index = np.searchsorted(osc.start, out.start, side="right") - 1
    index = np.clip(index, 0, None)
    covered = ((out.start >= osc.start[index])
               & (out.start < osc.start[index] + osc.period[index]))
    vco_period = np.where(covered, osc.period[index], np.nan)
    vco_amplitude = np.where(covered, osc.amplitude[index], 0.0)

    # Per-cycle conditions
    ratio = out.period / (2.0 * vco_period)
    amplitude_ok = out.amplitude >= SETTLED_AMPLITUDE * out_final
    period_ok = np.abs(ratio - 1.0) <= PERIOD_TOLERANCE
    vco_ok = vco_amplitude >= SETTLED_AMPLITUDE * vco_final
    settled = amplitude_ok & period_ok & vco_ok

    if not settled[-1]:
        reasons = []
        if not amplitude_ok[-1]:
            reasons.append(f"amplitude below {SETTLED_AMPLITUDE:.0%} "
                           f"of final")
        if not covered[-1]:
            reasons.append("no VCO cycle at its start")
        elif not period_ok[-1]:
            reasons.append(f"period is {2.0 * ratio[-1]:.4f} VCO periods, "
                           f"not 2")
        if not vco_ok[-1]:
            reasons.append(f"VCO amplitude below {SETTLED_AMPLITUDE:.0%} "
                           f"of final")
        raise WaveformError(f"{label}: last cycle not settled: "
                            + ", ".join(reasons))

    failing = np.nonzero(~settled)[0]
    first = failing[-1] + 1 if len(failing) else 0
    return out.start[first], out_final


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def startup_figures(table, en_time, i, q, vco, tail):
    """Figures of the start-up bench, in ns and MHz, by name."""
    t = column(table, "time")
    i_out = column(table, i)
    q_out = column(table, q)
    vco_out = column(table, vco)
    tail_current = column(table, tail)

    if not t[0] <= en_time < t[-1]:
        raise WaveformError(f"en time {en_time:.6g} s is outside the record")

    # Tail current
    span = TAIL_FINAL_SPAN * (t[-1] - t[0])
    tail_final = time_mean(t, tail_current, t[-1] - span, t[-1])
    if tail_final <= 0.0:
        raise WaveformError(f"tail current: final value {tail_final:.6g} A "
                            f"is not positive")
    # The tail of a running VCO carries a large ripple at f_vco and 2 f_vco,
    # most of all where it sits in triode, so it is judged as a running mean.
    tail_mean = moving_mean(t, tail_current, TAIL_AVERAGE)
    tail_time = settle_above(t, tail_mean, TAIL_SETTLED * tail_final)

    # Output frequency
    edges = crossings(t, i_out)
    if len(edges) < FINAL_CYCLES + 1:
        raise WaveformError(f"I output: {len(edges)} rising crossings, "
                            f"need {FINAL_CYCLES + 1}")
    frequency = mean_frequency(t, i_out, edges[-FINAL_CYCLES - 1], edges[-1])

    t90_i, swing_i = output_settled(t, i_out, vco_out, "I output")
    t90_q, swing_q = output_settled(t, q_out, vco_out, "Q output")
    times = {"t90_i_ns": t90_i, "t90_q_ns": t90_q, "t_tail90_ns": tail_time}
    figures = {}
    for name, time in times.items():
        if time < en_time:
            raise WaveformError(f"{name}: settled at {time:.6g} s, "
                                f"before en rises")
        figures[name] = float(time - en_time) * 1e9
    figures["tail_lead_ns"] = (min(figures["t90_i_ns"], figures["t90_q_ns"])
                               - figures["t_tail90_ns"])
    figures["f_out_mhz"] = float(frequency) * 1e-6

    # The swings that t90 was taken against
    figures["swing_i_mvpp"] = float(swing_i) * 1e3
    figures["swing_q_mvpp"] = float(swing_q) * 1e3
    return figures


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Settling times and output frequency of the start-up "
                    "bench, from an ngspice wrdata table.")
    parser.add_argument("file", help="wrdata table")
    parser.add_argument("--en-time", type=float, required=True,
                        metavar="SECONDS", help="time at which en rises")
    parser.add_argument("--i", required=True, metavar="COLUMN",
                        help="differential I output")
    parser.add_argument("--q", required=True, metavar="COLUMN",
                        help="differential Q output")
    parser.add_argument("--vco", required=True, metavar="COLUMN",
                        help="differential VCO output")
    parser.add_argument("--tail", required=True, metavar="COLUMN",
                        help="VCO tail current, or a quantity that follows it, positive")
    args = parser.parse_args(argv)

    try:
        table = read_table(args.file)
        figures = startup_figures(table, args.en_time, args.i, args.q,
                                  args.vco, args.tail)
    except WaveformError as error:
        print(f"startup_figures: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
