#!/usr/bin/env python3
# =============================================================================
# synth_agree.py  Per-cycle figures of the whole loop from lock
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from waveform import WaveformError, column, crossings, read_table, time_mean

COLUMNS       = ("charge_fc", "phase_ps", "vco_ps")
EDGE_SLACK    = 1e-12                  # s, reference period against its nominal
RATIO_SLACK   = 0.05                   # divider input periods, measured against whole
SWING_SHARE   = 0.1                    # of the supply, each rail of a full-swing node
PUMP_UA       = (20.0, 60.0)
LEAD_MIN      = 0.5e-9                 # s; shorter leads carry too little charge to judge
SMOOTH        = 2e-9                   # s; about ten VCO periods of ripple on the tuning nodes
RATIO_READ    = 1e-9                   # s before an fb edge; the modulator answers 0.25 ns after it
PLATEAU_SKIP  = 0.4e-9                 # s after a switch's edge before its current is read
PLATEAU_DRIFT = 0.01                   # cp's ripple moves the current by about 0.3%
IDLE_UA       = 5.0                    # uA; the offset sink and leakage alone, well below a switch's current
BEGIN_KEYS    = ("cp", "c2", "fine", "tune", "to_fb")


class LoopFailed(Exception):
    """The circuit does not do its whole job, so no figure is printed."""


# -----------------------------------------------------------------------------
# Signal helpers
# -----------------------------------------------------------------------------

def integral(t, v, t_from, t_to):
    """Integral of v from t_from to t_to, trapezoids, ends interpolated."""
    if not t[0] <= t_from < t_to <= t[-1]:
        raise WaveformError(f"integral from {t_from:.6g} s to {t_to:.6g} s "
                            f"leaves the record")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    return float(np.interp(t_to, t, area) - np.interp(t_from, t, area))


def phase_at(edges, times):
    """VCO cycles counted from its first rising crossing, at each time."""
    times = np.asarray(times, dtype=float)
    if times.min() < edges[0] or times.max() > edges[-1]:
        raise WaveformError("a phase is asked outside the VCO's crossings")
    return np.interp(times, edges, np.arange(len(edges), dtype=float))


def nearest(edges, times, reach):
    """The edge nearest each time, which must lie within reach of it."""
    found = []
    for time in times:
        if len(edges) == 0:
            raise WaveformError("no feedback edge")
        index = int(np.argmin(np.abs(edges - time)))
        if abs(edges[index] - time) > reach:
            raise WaveformError(f"no feedback edge within {reach:.3g} s "
                                f"of the reference edge at {time:.6g} s")
        found.append(edges[index])
    return np.array(found)


def sample(t, v, time):
    return float(np.interp(time, t, v))


def smoothed(t, v, time):
    """Mean of v over SMOOTH around time, inside the record. The tuning
    nodes carry the VCO's ripple, which a single sample would alias."""
    start = min(max(time - SMOOTH / 2, t[0]), t[-1] - SMOOTH)
    return time_mean(t, v, start, start + SMOOTH)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def cycle_figures(table, vdd, f_channel, tref, cycles):
    """Per-cycle charge, phase error and VCO phase, the state at the first
    periodic reference edge, and the loop's current. Raises LoopFailed
    where the loop does not work."""
    t = column(table, "time")
    vmid = vdd / 2

    # full swing of the divider's CMOS nodes over the periodic cycles
    ref_edges = crossings(t, column(table, "refc"), vmid)
    if len(ref_edges) < cycles + 3:
        raise LoopFailed(f"{len(ref_edges)} reference edges, need {cycles + 3}")
    periodic = ref_edges[2:cycles + 3]
    spacing = np.diff(periodic)
    if np.max(np.abs(spacing - tref)) > EDGE_SLACK:
        raise LoopFailed("the reference edges are not periodic after the start")
    window = (t >= periodic[0] - tref / 2) & (t <= periodic[-1])
    for name in ("clk", "fb"):
        level = column(table, name)[window]
        if level.min() > SWING_SHARE * vdd or level.max() < (1 - SWING_SHARE) * vdd:
            raise LoopFailed(f"{name} swings {level.min():.3f} to "
                             f"{level.max():.3f} V, not rail to rail")

    vco_edges = crossings(t, column(table, "vco"))
    fb_edges = nearest(crossings(t, column(table, "fb"), vmid), periodic, tref / 2)

    # the divider divides by the modulator's ratio. mmd_back loads the ratio
    # given at one fb_div edge for the division after the next, so each
    # division's ratio is read just before its own first edge.
    ratio = column(table, "ratio")
    fb_phase = phase_at(vco_edges, fb_edges)
    measured = np.diff(fb_phase) / 2
    expected = np.array([round(sample(t, ratio, edge - RATIO_READ)) for edge in fb_edges[:-1]])
    if np.max(np.abs(measured - np.round(measured))) > RATIO_SLACK:
        raise LoopFailed("a feedback cycle is not a whole number of output periods")
    if np.any(np.round(measured) != expected):
        raise LoopFailed(f"the divider divides by {np.round(measured).astype(int).tolist()}, "
                         f"the modulator asks {expected.astype(int).tolist()}")

    # the pump raises vfine while fb leads and lowers it while fb lags
    pump = column(table, "i_pump")
    for ref, fb in zip(periodic, fb_edges):
        lead = ref - fb
        if abs(lead) < LEAD_MIN:
            continue
        charge = integral(t, pump, min(ref, fb), max(ref, fb))
        current_ua = 1e6 * charge / lead
        if not PUMP_UA[0] <= current_ua <= PUMP_UA[1]:
            raise LoopFailed(f"the pump gives {current_ua:.1f} uA for a lead of "
                             f"{1e9 * lead:.2f} ns, at the wrong sign or size")

    # the pump's state must not still move in the window: the current of the
    # single switch that the lead holds on, cycle by cycle
    plateaus = {True: [], False: []}
    for ref, fb in zip(periodic, fb_edges):
        first, second = min(ref, fb), max(ref, fb)
        if second - first < LEAD_MIN:
            continue
        plateaus[fb < ref].append(time_mean(t, pump, first + PLATEAU_SKIP, second - PLATEAU_SKIP / 2))
    for found in plateaus.values():
        if len(found) < 2:
            continue
        drift = (max(found) - min(found)) / abs(np.mean(found))
        if drift > PLATEAU_DRIFT:
            raise LoopFailed(f"the pump's pulse current moves by {100 * drift:.1f}% over the window "
                             f"({1e6 * found[0]:.2f} to {1e6 * found[-1]:.2f} uA), so the loop's start "
                             f"has not settled")

    charge_fc = np.array([1e15 * integral(t, pump, periodic[k] - tref / 2,
                                          periodic[k + 1] - tref / 2)
                          for k in range(cycles)])
    phase_ps = 1e12 * (fb_edges[:-1] - periodic[:-1])

    # VCO phase at the reference edges, less the fitted ramp
    ref_phase = phase_at(vco_edges, periodic)
    slope = np.polyfit(np.arange(cycles + 1), ref_phase, 1)[0]
    vco_ps = 1e12 * (np.diff(ref_phase) - slope) / (2 * f_channel)
    f_out = slope / tref / 2

    start, end = periodic[0], periodic[-1]
    state = {name: smoothed(t, column(table, name), start)
             for name in ("fine", "tune", "cp", "c2")}

    # start of the first charge window: both pump switches idle, and the
    # output cycles still to count before the first feedback edge
    origin = periodic[0] - tref / 2
    idle_ua = 1e6 * sample(t, pump, origin)
    if abs(idle_ua) > IDLE_UA:
        raise LoopFailed(f"the pump carries {idle_ua:.2f} uA half a period before the first "
                         f"periodic reference edge, so it is not idle there")
    begin = {name: smoothed(t, column(table, name), origin) for name in ("cp", "c2", "fine", "tune")}
    begin["to_fb"] = float(fb_phase[0] - phase_at(vco_edges, [origin])[0]) / 2
    if begin["to_fb"] <= 0:
        raise LoopFailed("the first feedback edge comes before the first charge window")
    return {
        "ratio": expected.astype(int),
        "charge_fc": charge_fc,
        "phase_ps": phase_ps,
        "vco_ps": vco_ps,
        "state": state,
        "begin": begin,
        "freq_error_khz": 1e-3 * (f_out - f_channel),
        "tune_move_uv": 1e6 * (smoothed(t, column(table, "tune"), end) - state["tune"]),
        "c2_move_uv": 1e6 * (smoothed(t, column(table, "c2"), end) - state["c2"]),
        "loop_ma": 1e3 * time_mean(t, column(table, "i_loop"), start, end),
        "macro_ma": 1e3 * time_mean(t, column(table, "i_lo"), start, end),
    }


# -----------------------------------------------------------------------------
# Per-cycle table
# -----------------------------------------------------------------------------

def write_cycles(path, figures, f_channel, corner):
    """Lines starting with # hold the run and the state at the first
    periodic reference edge; then one row a cycle: cycle, ratio and the
    COLUMNS, separated by spaces."""
    state = figures["state"]
    lines = [
        f"# synth_agree per-cycle figures, transistors, corner {corner}",
        f"# f_channel_mhz {f_channel / 1e6:.6f}",
        "# state at the first periodic reference edge, V: "
        + " ".join(f"{name} {value:.6f}" for name, value in state.items()),
        f"# mean output frequency less the channel, kHz: {figures['freq_error_khz']:.3f}",
        "# begin: the state half a period before the first periodic reference edge, V,"
        " and the output cycles from there to the first feedback edge",
    ] + [f"# begin {name} {figures['begin'][name]:.9f}" for name in BEGIN_KEYS] + [
        "# charge_fc: pump charge from half a period before the cycle's reference"
        " edge to half a period before the next, positive into the filter",
        "# phase_ps: fb edge less reference edge",
        "# vco_ps: VCO phase advance over the cycle less the fitted ramp's,"
        " in time at the channel's VCO frequency",
        "cycle ratio " + " ".join(COLUMNS),
    ]
    for k in range(len(figures["ratio"])):
        values = " ".join(f"{figures[name][k]:.4f}" for name in COLUMNS)
        lines.append(f"{k + 1} {figures['ratio'][k]} {values}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_cycles(path):
    """A per-cycle table as {column: array}, with cycle and ratio."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    rows = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    if not rows:
        raise WaveformError(f"{path}: no header")
    names = rows[0]
    if names[:2] != ["cycle", "ratio"] or not set(COLUMNS) <= set(names):
        raise WaveformError(f"{path}: header {' '.join(names)!r} lacks a column")
    if len(rows) < 2:
        raise WaveformError(f"{path}: no cycles")
    table = {name: [] for name in names}
    for number, fields in enumerate(rows[1:], start=1):
        if len(fields) != len(names):
            raise WaveformError(f"{path}: row {number} has {len(fields)} fields, "
                                f"expected {len(names)}")
        try:
            for name, field in zip(names, fields):
                table[name].append(float(field))
        except ValueError:
            raise WaveformError(f"{path}: row {number} is not numbers") from None
    return {name: np.array(values) for name, values in table.items()}


def read_begin(path):
    """The start state of a per-cycle table, {name: value}; every name of
    BEGIN_KEYS must be there exactly once."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    begin = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[:2] == ["#", "begin"]:
            if len(fields) != 4 or fields[2] not in BEGIN_KEYS or fields[2] in begin:
                raise WaveformError(f"{path}: garbled start line {line!r}")
            try:
                begin[fields[2]] = float(fields[3])
            except ValueError:
                raise WaveformError(f"{path}: start line {line!r} is not a number") from None
    missing = [name for name in BEGIN_KEYS if name not in begin]
    if missing:
        raise WaveformError(f"{path}: no start value for {', '.join(missing)}")
    return begin


def compare(ours, theirs, tolerances):
    """Largest deviation of each toleranced column, as {column: (deviation,
    cycle, within)}. The tables must cover the same cycles and ratios."""
    if not np.array_equal(ours["cycle"], theirs["cycle"]):
        raise WaveformError("the tables cover different cycles")
    if not np.array_equal(ours["ratio"], theirs["ratio"]):
        raise WaveformError("the tables follow different ratios")
    result = {}
    for name, tolerance in tolerances.items():
        if name not in ours or name not in theirs:
            raise WaveformError(f"no column {name!r} in both tables")
        deviation = np.abs(ours[name] - theirs[name])
        worst = int(np.argmax(deviation))
        result[name] = (float(deviation[worst]), int(ours["cycle"][worst]),
                        bool(deviation[worst] <= tolerance))
    return result


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table of the closed run")
    parser.add_argument("--out", required=True, help="per-cycle table to write")
    parser.add_argument("--channel-mhz", type=float, default=2442.0)
    parser.add_argument("--tref", type=float, default=62.5e-9)
    parser.add_argument("--cycles", type=int, default=6)
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        figures = cycle_figures(read_table(args.table), vdd, 1e6 * args.channel_mhz,
                                args.tref, args.cycles)
    except (WaveformError, LoopFailed) as error:
        print(f"synth_agree: {error}")
        return 1

    write_cycles(args.out, figures, 1e6 * args.channel_mhz, corner)
    for k in range(args.cycles):
        print(f"cycle{k + 1}_ratio = {figures['ratio'][k]}")
        for name in COLUMNS:
            print(f"cycle{k + 1}_{name} = {figures[name][k]:.4f}")
    for name in COLUMNS:
        print(f"{name}_largest = {np.max(np.abs(figures[name])):.4f}")
    for name, value in figures["state"].items():
        print(f"lock_{name}_v = {value:.6f}")
    print(f"freq_error_khz = {figures['freq_error_khz']:.3f}")
    print(f"tune_move_uv = {figures['tune_move_uv']:.2f}")
    print(f"c2_move_uv = {figures['c2_move_uv']:.2f}")
    print(f"loop_current_ma = {figures['loop_ma']:.4f}")
    print(f"macro_current_ma = {figures['macro_ma']:.4f}")
    print("synth_agree: the logic's current is not simulated; it runs in d_cosim")
    return 0


if __name__ == "__main__":
    sys.exit(main())
