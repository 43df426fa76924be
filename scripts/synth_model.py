#!/usr/bin/env python3
# =============================================================================
# synth_model.py  Loop model from block runs at one corner
# =============================================================================

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from lo_figures import NotDividing, lo_figures
from model_caps import ExtractionFailed, read_figures, read_rows, run
import range_search
from range_search import SimulationFailed, deck, lo_body
from synth_lock import Curve, Gear, LockError, LockRun, LockSetup
from synth_loop import (TERMS, Filter, Loop, LoopError, Sources, crossover, integrated_error_deg, loglog,
                        modulator_dbc, noise_terms, pump_density, pump_duty, spur_dbc, total_dbc, worst_margin)
from waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parent.parent

WORKERS       = 4
F_REF         = 16e6
N_MID         = 2442e6 / F_REF
FINE_POINTS   = (0.3, 0.6, 0.9)        # vfine, vtune at 0.6 V
COARSE_POINTS = (0.2, 0.6, 1.0)        # vtune, vfine at 0.6 V
HELD_OUT      = (0.45, 0.75)           # vfine, predicted and then run
FINE_OUTER    = {0.3: 0.1, 0.9: 1.0}   # a third run in these points' decks, for the lock's swing
FINE_STEP     = 0.05                   # each point runs at v - step and v + step
COARSE_STEP   = 0.025
BAND_CODES    = (0, 15)
STOP_NS       = 18                     # the lo deck's main run, shortened
WINDOW_NS     = 8
REFERENCE_DBC = -150.0                 # 16 MHz reference floor, an assumption
SEARCH_MARGIN = 6e6                    # one count on each compared code and 2 MHz of rounding
CHANNELS      = (2412e6, 2442e6, 2484e6)
LOCK_STOPS    = (100e-6, 250e-6, 600e-6)   # a run that has not locked in one goes again to the next
LOCK_TAIL     = 20e-6                  # settled run the lock time must leave before the stop
OFFSETS       = (50e3, 1e6)
NOISE_FREQS   = (1, 10, 100, 1000, 10000)   # kHz, the block decks' noise points
GATE_FREQS    = (1e3, 1e4, 1e5, 1e6, 1e7)
PUMP_SWEEP    = 11                     # rows of the pump deck's sweep, 0 to 1 V
SEQUENCER     = ROOT / "rtl" / "raglo_synth_ctl.sv"

BLOCKS = {"pump": "synth_pump", "pfd": "synth_pfd", "filter": "synth_filter", "slow": "synth_coarse"}


class BenchFailed(Exception):
    pass


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def block_deck(name, header, netlist):
    """A block deck of benches/ with the corner's header and the cells."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().split("\n")
    body = re.sub(r"(?m)^\.end\s*$", "", "\n".join(lines[1:]))
    return "\n".join([lines[0], header, f'.include "{netlist}"', body, ".end", ""])


def lo_deck(header, netlist, body, code, vfine, vtune):
    """The lo deck at a band code and tuning voltages, with its main run
    cut to STOP_NS."""
    text = deck(header, netlist, body, code, vtune, vfine=vfine)
    text, runs = re.subn(rf"(?m)^tran 1p {range_search.STOP_NS}n 0 2p$", f"tran 1p {STOP_NS}n 0 2p", text)
    if runs != 1:
        raise SimulationFailed(f"the lo deck holds {runs} main runs, not one")
    return text


def runs_deck(header, netlist, body, code, settings):
    """The lo deck at each (vfine, vtune) of settings in turn, with a reset
    between, writing lo.txt, lo_b.txt and so on. The kick's level found in
    the first short run serves them all."""
    text = lo_deck(header, netlist, body, code, *settings[0])
    main = re.search(rf"(?ms)^tran 1p {STOP_NS}n 0 2p$.*?^wrdata lo\.txt .*?$", text)
    if not main:
        raise SimulationFailed("the lo deck's main run and its wrdata line were not found")
    again = []
    for index, (vfine, vtune) in enumerate(settings[1:]):
        again += [f"alterparam vfine_v = {vfine}", f"alterparam vtune_v = {vtune}", "reset",
                  main.group(0).replace("wrdata lo.txt", f"wrdata {table_name(index + 1)}")]
    head, tail = text.rsplit(".endc", 1)
    return head + "\n".join(again) + "\n.endc" + tail


def table_name(index):
    return "lo.txt" if index == 0 else f"lo_{'bcdefgh'[index - 1]}.txt"


def pnoise_deck(header, netlist):
    """The pnoise deck, with the gate returns' FM noise (Hz^2/Hz at the
    VCO) taken from 1 kHz to 10 MHz for the spectrum's shape."""
    lines = (ROOT / "benches" / "pnoise.sp").read_text().split("\n")
    body = re.sub(r"(?m)^\.end\s*$", "", "\n".join(lines[1:]))
    extra = []
    for freq in GATE_FREQS:
        extra += [f"noise v(gate_fm) vtsrc lin 1 {freq:g} {freq:g} 1",
                  "let shape = (1e6*onoise_spectrum)^2",
                  f'echo "gate_fm_{freq:g} = $&shape"']
    head, tail = body.rsplit(".endc", 1)
    return "\n".join([lines[0], header, f'.include "{netlist}"', head + "\n".join(extra), ".endc" + tail, ".end", ""])


def frequencies(folder, text, tables):
    """Output frequencies (MHz) of a lo deck's runs, one per table."""
    folder.mkdir(parents=True, exist_ok=True)
    run(folder, "run", text)
    found = []
    for name in tables:
        table = read_table(folder / name)
        found.append(lo_figures(table, "lo_i", "lo_q", "vco", "idd", table["time"][-1] - WINDOW_NS * 1e-9)["f_out_mhz"])
    return tuple(found)


# -----------------------------------------------------------------------------
# Block parameters
# -----------------------------------------------------------------------------

def figures(text, names):
    """Figures by name from a run's output, each a finite number."""
    found = read_figures(text, names)
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise BenchFailed(f"figures {', '.join(bad)} are not finite numbers")
    return found


def fit_filter(rows):
    """C1, R2, C2, R3 and C3 from rows of (f, cp, R2-C2 node, vfine), each
    node a complex response to 1 A into cp. The R2-C2 and R3-C3 time
    constants come from the node ratios, then the capacitances from the
    admittance at cp by least squares. Returns the filter and the largest
    impedance error in percent."""
    if len(rows) < 6:
        raise BenchFailed(f"{len(rows)} filter rows, need 6")
    if not np.all(np.isfinite(rows)):
        raise BenchFailed("a filter row holds a value that is not a finite number")
    f = np.array([row[0] for row in rows])
    cp = np.array([complex(row[1], row[2]) for row in rows])
    c2 = np.array([complex(row[3], row[4]) for row in rows])
    fine = np.array([complex(row[5], row[6]) for row in rows])
    if np.any(cp == 0) or np.any(c2 == 0) or np.any(fine == 0):
        raise BenchFailed("a filter node reads zero")
    w = 2 * np.pi * f

    def time_constant(node):
        tau = ((cp / node) - 1).imag / w
        useful = (w * tau > 0.1) & (w * tau < 10)
        if np.count_nonzero(useful) < 2:
            raise BenchFailed("the filter's response holds no corner between its rows")
        return float(np.median(tau[useful]))

    tau2, tau3 = time_constant(c2), time_constant(fine)
    a = np.stack([np.ones_like(w), 1 / (1 + 1j * w * tau2), 1 / (1 + 1j * w * tau3)], axis=1)
    b = (1 / cp) / (1j * w)
    caps, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]), rcond=None)
    if np.any(caps <= 0):
        raise BenchFailed(f"the filter fit gives a capacitance of zero or less: {caps}")
    filt = Filter(c1=caps[0], r2=tau2 / caps[1], c2=caps[1], r3=tau3 / caps[2], c3=caps[2])
    model = filt.transimpedance(1j * w) * (1 + 1j * w * tau3)
    error = float(np.max(np.abs(model - cp) / np.abs(cp))) * 100
    return filt, error


def densities(figures, pattern, scale):
    """(f, density) points from figures named by pattern with {freq} in
    kHz, each an rms value times scale, as squares."""
    return [(freq * 1e3, (figures[pattern.format(freq=freq)] * scale) ** 2) for freq in NOISE_FREQS]


def band_step(code0, code8, code15):
    """The larger mean step (Hz) of the two halves of the band, from the
    output at codes 0, 8 and 15 with both tuning inputs at 0.6 V."""
    if not code0 > code8 > code15:
        raise BenchFailed(f"codes 0, 8 and 15 give {code0 / 1e6:.1f}, {code8 / 1e6:.1f} and {code15 / 1e6:.1f} MHz, "
                          "which do not fall in order")
    return max((code0 - code8) / 8, (code8 - code15) / 7)


def hermite_points(pairs, step):
    """(v, f, df/dv) at each point from its pair of runs at v - step and
    v + step, in Hz."""
    return [(v, (low + high) / 2 * 1e6, (high - low) / (2 * step) * 1e6) for v, (low, high) in pairs.items()]


def outer_points(runs, outer, step):
    """(v, f, df/dv) at the outer runs of the end points' decks, in Hz, with
    the slope of the chord to the nearer run of the pair."""
    points = []
    for v, far in outer.items():
        low, high, beyond = runs[v]
        near, f_near = (v - step, low) if far < v else (v + step, high)
        points.append((far, beyond * 1e6, (beyond - f_near) / (far - near) * 1e6))
    return points


def gear_cycles(text):
    """The sequencer's count of reference cycles in the fast gear, from
    its GEAR_WAIT localparam."""
    found = re.findall(r"(?m)^\s*localparam\s+logic\s*\[\d+:0\]\s*GEAR_WAIT\s*=\s*\d*'d(\d+)\s*;", text)
    if len(found) != 1:
        raise BenchFailed(f"the sequencer holds {len(found)} GEAR_WAIT counts, not one")
    return int(found[0])


def fast_gear(slow, cycles):
    """The slow path's fast gear from the slow block's figures."""
    if slow["slow_fast_f_int_hz"] <= slow["slow_f_int_hz"]:
        raise BenchFailed(f"the fast gear's f_int, {slow['slow_fast_f_int_hz']:.1f} Hz, is not above the "
                          f"locked gear's {slow['slow_f_int_hz']:.1f} Hz")
    return Gear(cycles=cycles, f_int=slow["slow_fast_f_int_hz"], source=slow["slow_fast_source_na"] * 1e-9,
                sink=slow["slow_fast_sink_na"] * 1e-9)


def wide_gear(gear, pump, filt, wide_filter, sweep):
    """The loop's wide gear: the slow path's fast gear with the pump's and
    the filter's gear-high figures. The pump must be wider and R2 and R3
    lower than in the locked gear. The charge of gear's fall goes into cp."""
    if pump["pump_wide_up_ua"] <= pump["pump_up_ua"] or pump["pump_wide_dn_ua"] <= pump["pump_dn_ua"]:
        raise BenchFailed(f"the wide gear's pump, {pump['pump_wide_up_ua']:.1f} / {pump['pump_wide_dn_ua']:.1f} uA, "
                          f"is not above the locked gear's {pump['pump_up_ua']:.1f} / {pump['pump_dn_ua']:.1f} uA")
    if wide_filter.r2 >= filt.r2 or wide_filter.r3 >= filt.r3:
        raise BenchFailed(f"the wide gear's R2 and R3, {wide_filter.r2 * 1e-3:.1f} and {wide_filter.r3 * 1e-3:.1f} "
                          f"kOhm, are not below the locked gear's {filt.r2 * 1e-3:.1f} and {filt.r3 * 1e-3:.1f}")
    curve = (sweep[:, 0], sweep[:, 1] * 1e-6, sweep[:, 2] * 1e-6, sweep[:, 3] * 1e-6)
    return replace(gear, filt=(wide_filter.c1, wide_filter.r2, wide_filter.c2, wide_filter.r3, wide_filter.c3),
                   up=pump["pump_wide_up_ua"] * 1e-6, dn=pump["pump_wide_dn_ua"] * 1e-6,
                   idle=pump["pump_wide_idle_ua"] * 1e-6, pump_curve=curve,
                   step=(pump["pump_fall_fc"] * 1e-15, 0.0, 0.0))


def pump_rows(text, name):
    """The pump deck's sweep rows of v, up, dn and idle (uA), 0 to 1 V."""
    sweep = np.array(read_rows(text, name, PUMP_SWEEP, 4))
    if not np.all(np.isfinite(sweep)):
        raise BenchFailed(f"a {name} row holds a value that is not a finite number")
    return sweep


def macro_density(terms, gate):
    """The macro's phase noise (dBc/Hz at the output) against offset, and
    the offset below which it stands 3 dB above the 1/f^2 line through its
    1 MHz value (None if not above 1 kHz). terms holds the pnoise deck's
    1 MHz terms in dBc/Hz; the gate returns' term follows the shape of
    gate, their FM density against frequency, and the others fall as 1/f^2."""
    white = 10 ** (terms["leeson"] / 10) + 10 ** (terms["band"] / 10)
    at_1m = 10 ** (terms["gate"] / 10)
    shape = loglog(list(gate.items()))
    reference = float(shape(1e6))

    def density(f):
        f = np.asarray(f, dtype=float)
        return 10 * np.log10((white + at_1m * shape(f) / reference) * (1e6 / f) ** 2)

    grid = np.logspace(3, 6, 301)
    excess = (white + at_1m * shape(grid) / reference) / (white + at_1m)
    above = np.nonzero(excess >= 2)[0]
    corner = float(grid[above[-1]]) if above.size else None
    return density, corner


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def show(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    body = lo_body()
    started = time.process_time()

    def tuning(name, settings):
        text = runs_deck(header, netlist, body, 8, settings)
        return frequencies(folder / name, text, [table_name(index) for index in range(len(settings))])

    def fine_settings(v):
        outer = [(FINE_OUTER[v], 0.6)] if v in FINE_OUTER else []
        return [(v - FINE_STEP, 0.6), (v + FINE_STEP, 0.6)] + outer

    def block(name):
        return run(folder / name, name, block_deck(BLOCKS[name], header, netlist))

    def band(code):
        return frequencies(folder / f"band_code{code}", lo_deck(header, netlist, body, code, 0.6, 0.6), ("lo.txt",))[0]

    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        fine_runs = {v: pool.submit(tuning, f"fine_{v:g}V", fine_settings(v)) for v in FINE_POINTS + HELD_OUT}
        coarse_runs = {v: pool.submit(tuning, f"coarse_{v:g}V", [(0.6, v - COARSE_STEP), (0.6, v + COARSE_STEP)])
                       for v in COARSE_POINTS}
        noise_run = pool.submit(run, folder / "pnoise", "pnoise", pnoise_deck(header, netlist))
        band_runs = {code: pool.submit(band, code) for code in BAND_CODES}
        block_runs = {name: pool.submit(block, name) for name in BLOCKS}

        outputs = {name: job.result() for name, job in block_runs.items()}
        fine = {v: job.result() for v, job in fine_runs.items()}
        coarse = {v: job.result() for v, job in coarse_runs.items()}
        bands = {code: job.result() for code, job in band_runs.items()}
        noise_text = noise_run.result()
        model = build(outputs, fine, coarse, bands, noise_text, temp)
    except NotDividing as error:
        print(f"synth_model: {error.reason}; no figure is printed", file=sys.stderr)
        return 0
    except (ExtractionFailed, SimulationFailed, WaveformError) as error:
        print(f"synth_model: {error}", file=sys.stderr)
        return 1
    except (BenchFailed, LoopError, LockError) as error:
        print(f"synth_model: {error}; no figure is printed", file=sys.stderr)
        return 0
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    try:
        report(model)
    except (BenchFailed, LoopError, LockError) as error:
        print(f"synth_model: {error}; the figures after it are not printed", file=sys.stderr)
        return 0
    children = os.times()
    show("model_cpu_min", (time.process_time() - started + children.children_user + children.children_system) / 60)
    return 0


# -----------------------------------------------------------------------------
# Parameters, then the model's figures
# -----------------------------------------------------------------------------

def build(outputs, fine, coarse, bands, noise_text, temp):
    """Every parameter of the model, by name, from the runs' outputs."""
    p = {"temp": temp}
    names = [f"pump_noise_{state}_{freq}k_pa" for state in ("up", "dn", "idle") for freq in NOISE_FREQS]
    pump = figures(outputs["pump"], ["pump_up_ua", "pump_dn_ua", "pump_mismatch_pct", "pump_idle_ua",
                                     "pump_offset_ua", "pump_leak_ua", "pump_wide_up_ua", "pump_wide_dn_ua",
                                     "pump_wide_idle_ua", "pump_fall_fc"] + names)
    pfd = figures(outputs["pfd"], ["pfd_up_overlap_ns", "pfd_dn_overlap_ns"])
    filt = figures(outputs["filter"], ["filter_vset_mv", "filter_ac_rows", "filter_wide_ac_rows"]
                   + [f"filter_vset_noise_{freq}k_nv" for freq in NOISE_FREQS])
    rows = read_rows(outputs["filter"], "filter_ac", int(filt["filter_ac_rows"]), 7)
    wide_rows = read_rows(outputs["filter"], "filter_wide_ac", int(filt["filter_wide_ac_rows"]), 7)
    slow = figures(outputs["slow"], ["slow_f_int_hz", "slow_cap_pf", "slow_source_na", "slow_sink_na",
                                     "slow_fast_f_int_hz", "slow_fast_source_na", "slow_fast_sink_na"]
                   + [f"coarse_noise_{freq}k_fa" for freq in NOISE_FREQS])
    macro = figures(noise_text, ["l1m_dbc", "l1m_leeson_dbc", "l1m_fm_gate_dbc", "l1m_fm_band_dbc"]
                    + [f"gate_fm_{freq:g}" for freq in GATE_FREQS])

    sweep = pump_rows(outputs["pump"], "pump_sweep")
    p["pump_curve"] = (sweep[:, 0], sweep[:, 1] * 1e-6, sweep[:, 2] * 1e-6, sweep[:, 3] * 1e-6)

    p["pump"] = pump
    p["up"], p["dn"] = pump["pump_up_ua"] * 1e-6, pump["pump_dn_ua"] * 1e-6
    p["idle"] = pump["pump_idle_ua"] * 1e-6
    p["overlap"] = (pfd["pfd_up_overlap_ns"] + pfd["pfd_dn_overlap_ns"]) / 2 * 1e-9
    p["pump_noise"] = {state: loglog(densities(pump, f"pump_noise_{state}_{{freq}}k_pa", 1e-12))
                       for state in ("up", "dn", "idle")}

    p["filter"], p["filter_fit_pct"] = fit_filter(rows)
    p["wide_filter"], p["wide_filter_fit_pct"] = fit_filter(wide_rows)
    p["vset"] = filt["filter_vset_mv"] * 1e-3
    p["vset_noise"] = loglog(densities(filt, "filter_vset_noise_{freq}k_nv", 1e-9))

    p["f_int"] = slow["slow_f_int_hz"]
    p["slow_cap"] = slow["slow_cap_pf"] * 1e-12
    p["slow_source"], p["slow_sink"] = slow["slow_source_na"] * 1e-9, slow["slow_sink_na"] * 1e-9
    p["slow_noise"] = loglog(densities(slow, "coarse_noise_{freq}k_fa", 1e-15))
    p["gear"] = wide_gear(fast_gear(slow, gear_cycles(SEQUENCER.read_text())), pump, p["filter"], p["wide_filter"],
                          pump_rows(outputs["pump"], "pump_wide_sweep"))

    p["fine"] = Curve(hermite_points({v: fine[v][:2] for v in FINE_POINTS}, FINE_STEP)
                      + outer_points(fine, FINE_OUTER, FINE_STEP))
    p["coarse"] = Curve(hermite_points(coarse, COARSE_STEP))
    p["held_out"] = {v: hermite_points({v: fine[v][:2]}, FINE_STEP)[0] for v in HELD_OUT}
    p["bands"] = bands
    p["band_step"] = band_step(bands[0] * 1e6, float(p["fine"](0.6)), bands[15] * 1e6)
    if np.any(p["fine"].k >= 0) or np.any(p["coarse"].k >= 0):
        raise BenchFailed("a tuning slope is not negative, so the loop's polarity would be wrong")

    terms = {"leeson": macro["l1m_leeson_dbc"], "gate": macro["l1m_fm_gate_dbc"], "band": macro["l1m_fm_band_dbc"]}
    p["macro"] = macro
    p["macro_dbc"], p["macro_corner"] = macro_density(terms, {freq: macro[f"gate_fm_{freq:g}"] for freq in GATE_FREQS})
    return p


def loop_at(p, kf, n=N_MID, wide=False):
    """The small-signal loop with the fine slope kf (Hz/V, magnitude) and
    the largest coarse slope of the measured points, which puts the slow
    path's zero highest; in the locked gear, or in the wide gear with its
    pump, filter and f_int."""
    kc = float(np.max(np.abs(p["coarse"].k)))
    if wide:
        gear = p["gear"]
        return Loop(Filter(*gear.filt), (gear.up + gear.dn) / 2, kf, kc, gear.f_int, n)
    return Loop(p["filter"], (p["up"] + p["dn"]) / 2, kf, kc, p["f_int"], n)


def report(p):
    pump, macro = p["pump"], p["macro"]

    # parameters
    show("pump_up_ua", pump["pump_up_ua"])
    show("pump_dn_ua", pump["pump_dn_ua"])
    show("pump_mismatch_pct", pump["pump_mismatch_pct"], 3)
    show("pump_offset_ua", pump["pump_offset_ua"], 3)
    show("pump_leak_pa", pump["pump_leak_ua"] * 1e6, 3)
    for state in ("up", "dn", "idle"):
        for freq in (10, 100, 1000):
            show(f"pump_noise_{state}_{freq}k_pa", pump[f"pump_noise_{state}_{freq}k_pa"])
    show("pfd_overlap_ns", p["overlap"] * 1e9, 3)
    filt = p["filter"]
    show("filter_c1_pf", filt.c1 * 1e12)
    show("filter_r2_kohm", filt.r2 * 1e-3)
    show("filter_c2_pf", filt.c2 * 1e12)
    show("filter_r3_kohm", filt.r3 * 1e-3)
    show("filter_c3_pf", filt.c3 * 1e12)
    show("filter_fit_error_pct", p["filter_fit_pct"], 3)
    show("vset_mv", p["vset"] * 1e3)
    show("slow_f_int_hz", p["f_int"])
    show("slow_cap_pf", p["slow_cap"] * 1e12)
    gear = p["gear"]
    show("gear_f_int_hz", gear.f_int)
    show("gear_source_na", gear.source * 1e9)
    show("gear_sink_na", gear.sink * 1e9)
    show("gear_cycles", gear.cycles, 0)
    show("gear_pump_up_ua", gear.up * 1e6)
    show("gear_pump_dn_ua", gear.dn * 1e6)
    show("gear_pump_idle_ua", gear.idle * 1e6, 3)
    show("gear_pump_ratio", (gear.up + gear.dn) / (p["up"] + p["dn"]), 3)
    show("gear_idle_ratio", gear.idle / p["idle"], 3)
    show("gear_fall_fc", gear.step[0] * 1e15)
    for name, value in zip(("c1_pf", "r2_kohm", "c2_pf", "r3_kohm", "c3_pf"), gear.filt):
        show(f"gear_filter_{name}", value * (1e12 if name.endswith("pf") else 1e-3))
    show("gear_filter_fit_error_pct", p["wide_filter_fit_pct"], 3)
    for freq in (1, 100):
        show(f"slow_noise_{freq}k_fa", math.sqrt(p["slow_noise"](freq * 1e3)) * 1e15)
    for v in FINE_OUTER.values():
        show(f"fine_f_v{round(v * 100)}_mhz", p["fine"](v) / 1e6)
    for v in FINE_POINTS:
        tag = round(v * 100)
        show(f"fine_f_v{tag}_mhz", p["fine"](v) / 1e6)
        show(f"fine_kvco_v{tag}_mhz_v", p["fine"].slope(v) / 1e6)
    for v in COARSE_POINTS:
        tag = round(v * 100)
        show(f"coarse_f_v{tag}_mhz", p["coarse"](v) / 1e6)
        show(f"coarse_kvco_v{tag}_mhz_v", p["coarse"].slope(v) / 1e6)
    show("band_code0_mhz", p["bands"][0])
    show("band_code15_mhz", p["bands"][15])
    show("band_step_mhz", p["band_step"] / 1e6)
    show("macro_1m_dbc", macro["l1m_dbc"])
    for offset in OFFSETS:
        show(f"macro_{offset / 1e3:g}k_dbc", float(p["macro_dbc"](offset)))
    if p["macro_corner"] is not None:
        show("macro_corner_khz", p["macro_corner"] / 1e3)
    show("modulator_1m_dbc", float(modulator_dbc(1e6)))

    # bandwidth and margin at both ends of the fine spread
    ends = {}
    for v in (0.3, 0.6, 0.9):
        tag = round(v * 100)
        loop = loop_at(p, abs(float(p["fine"].slope(v))))
        ends[v] = crossover(loop)
        show(f"bw_v{tag}_khz", ends[v][0] / 1e3)
        show(f"pm_v{tag}_deg", ends[v][1])
        show(f"slow_zero_v{tag}_khz", loop.slow_zero_hz() / 1e3, 3)
    _, _, worst = worst_margin({v: ends[v] for v in (0.3, 0.9)})
    show("phase_margin_deg", worst)

    # the same in the fast gear
    geared = {}
    for v in (0.3, 0.6, 0.9):
        tag = round(v * 100)
        geared[v] = crossover(loop_at(p, abs(float(p["fine"].slope(v))), wide=True))
        show(f"gear_bw_v{tag}_khz", geared[v][0] / 1e3)
        show(f"gear_pm_v{tag}_deg", geared[v][1])
    show("gear_margin_deg", worst_margin(geared)[2])

    # held-out points: interpolated slope against the extra run's
    for v in HELD_OUT:
        tag = round(v * 100)
        predicted = abs(float(p["fine"].slope(v)))
        measured = abs(p["held_out"][v][2])
        fc_model, pm_model = crossover(loop_at(p, predicted))
        fc_run, pm_run = crossover(loop_at(p, measured))
        show(f"heldout_v{tag}_kvco_model_mhz_v", predicted / 1e6)
        show(f"heldout_v{tag}_kvco_run_mhz_v", measured / 1e6)
        show(f"heldout_v{tag}_kvco_diff_pct", (predicted - measured) / measured * 100)
        show(f"heldout_v{tag}_bw_model_khz", fc_model / 1e3)
        show(f"heldout_v{tag}_bw_run_khz", fc_run / 1e3)
        show(f"heldout_v{tag}_bw_diff_khz", (fc_model - fc_run) / 1e3)
        show(f"heldout_v{tag}_pm_model_deg", pm_model)
        show(f"heldout_v{tag}_pm_run_deg", pm_run)
        show(f"heldout_v{tag}_pm_diff_deg", pm_model - pm_run)

    # noise at vset's fine slope
    loop = loop_at(p, abs(float(p["fine"].slope(p["vset"]))))
    t_up, t_dn = pump_duty(p["up"], p["dn"], p["idle"], p["overlap"])
    noise = p["pump_noise"]
    sources = Sources(pump=pump_density(noise["up"], noise["dn"], noise["idle"], t_up, t_dn),
                      slow=p["slow_noise"], vset=p["vset_noise"], macro_dbc=p["macro_dbc"],
                      reference_dbc=REFERENCE_DBC, temp_c=p["temp"], slow_cap=p["slow_cap"])
    for offset in OFFSETS:
        label = "50k" if offset == 50e3 else "1m"
        terms = noise_terms(loop, sources, offset)
        for name in TERMS:
            show(f"noise_{label}_{name}_dbc", float(terms[name][0]))
        show(f"noise_{label}_dbc", float(total_dbc(terms)[0]))
    show("integrated_error_deg", integrated_error_deg(loop, sources), 3)

    # spur from the lock's pulses
    show("lock_up_on_ns", t_up * 1e9, 3)
    show("lock_dn_on_ns", t_dn * 1e9, 3)
    show("spur_dbc", spur_dbc(loop, p["up"], p["dn"], t_up, t_dn))

    # lock after the search, from the largest residual either way
    setup = LockSetup(filt=(filt.c1, filt.r2, filt.c2, filt.r3, filt.c3), up=p["up"], dn=p["dn"], idle=p["idle"],
                      overlap=p["overlap"], fine=p["fine"], coarse=p["coarse"], vset=p["vset"], f_int=p["f_int"],
                      slow_cap=p["slow_cap"], slow_source=p["slow_source"], slow_sink=p["slow_sink"],
                      pump_curve=p["pump_curve"], gear=p["gear"])
    residual = p["band_step"] / 2 + SEARCH_MARGIN
    show("residual_mhz", residual / 1e6)
    worst_lock = {}
    for f_out in CHANNELS:
        times = []
        for sign, word in ((1, "above"), (-1, "below")):
            label = f"lock_{f_out / 1e6:.0f}_{word}"
            for stop in LOCK_STOPS:
                result = LockRun(setup, f_out, sign * residual).run(stop)
                if result.lock_time is not None and result.lock_time <= stop - LOCK_TAIL:
                    break
            else:
                print(f"synth_model: {label} does not settle and lock within {stop * 1e6:g} us "
                      f"less {LOCK_TAIL * 1e6:g} us", file=sys.stderr)
                times = None
                break
            show(f"{label}_us", result.lock_time * 1e6)
            show(f"{label}_vfine_peak_v", float(np.max(np.abs(result.vfine - p["vset"]))), 3)
            times.append(result.lock_time)
        if times is not None:
            worst_lock[f_out] = max(times)
            show(f"lock_{f_out / 1e6:.0f}_us", worst_lock[f_out] * 1e6)
    if all(f_out in worst_lock for f_out in (2412e6, 2484e6)):
        show("lock_time_us", max(worst_lock[2412e6], worst_lock[2484e6]) * 1e6)


if __name__ == "__main__":
    sys.exit(main())
