#!/usr/bin/env python3
# =============================================================================
# range_search.py  Band code search and tuning range on transistors
# =============================================================================
#
# The codes are found as raglo_trim finds them, at 27 C and 1.2 V on the
# corner's process, and then held at the corner's own temperature and supply.
# Where a window's count can fall either side of a decision, every code that
# the search can keep is held, and the band figures are the worst of them.

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lo_figures import NotDividing, lo_figures
from waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parent.parent

SEARCH_TEMP = 27.0
SEARCH_VDD  = 1.2
TUNING      = (0.2, 0.6, 1.0)
STOP_NS     = 30
WINDOW_NS   = 12


class SimulationFailed(Exception):
    pass


# -----------------------------------------------------------------------------
# Code selection, as raglo_trim makes it
# -----------------------------------------------------------------------------

REFERENCE_MHZ = 16.0
FEEDBACK_DIV  = 32
WINDOW_CYCLES = 128
TARGET_COUNT  = 610
MHZ_PER_COUNT = REFERENCE_MHZ * FEEDBACK_DIV / WINDOW_CYCLES


def counts(f_mhz):
    """The counts that one window can return at f_mhz. fb_div's phase against
    the window moves the count to either integer next to f_mhz / 4 MHz."""
    if not isinstance(f_mhz, (int, float)) or not math.isfinite(f_mhz) or f_mhz <= 0:
        raise SimulationFailed(f"no usable output frequency for a count: {f_mhz!r}")
    exact = f_mhz / MHZ_PER_COUNT
    return sorted({math.floor(exact), math.ceil(exact)})


def kept_codes(frequency):
    """Every code that raglo_trim can keep, over every count that each window
    can return. frequency(code) gives MHz at 0.6 V, 27 C and 1.2 V; code 15 is
    the lowest frequency. The steps follow the search sequencer: four
    successive-approximation windows from code 8, one on the neighbour toward
    the target, then the nearer count to 610, equal distances to the higher
    code."""
    kept = set()

    def window(code, trial, last):
        for count in counts(frequency(code)):
            above = count > TARGET_COUNT
            if trial > 1:
                bits = code if above else code & ~trial
                window(bits | trial >> 1, trial >> 1, None)
            elif trial == 1:
                if above and code == 15:
                    kept.add(code)
                else:
                    window((code + 1 if above else code - 1) & 15, 0, (code, count))
            else:
                last_code, last_count = last
                distance = abs(count - TARGET_COUNT)
                last_distance = abs(last_count - TARGET_COUNT)
                if distance < last_distance or (distance == last_distance and code > last_code):
                    kept.add(code)
                else:
                    kept.add(last_code)

    window(8, 8, None)
    return sorted(kept)


def band_edges(held):
    """The band figures over every kept code: held[code][vtune] holds the
    run's figures. The top is the lowest f at 0.2 V, the bottom the highest f
    at 1.0 V, and each swing the smallest of any run."""
    if not held or any(set(runs) != set(TUNING) for runs in held.values()):
        raise SimulationFailed("a kept code lacks a run at one of the tuning voltages")
    runs = [run for code_runs in held.values() for run in code_runs.values()]
    return {
        "f_high_mhz":   min(code_runs[0.2]["f_out_mhz"] for code_runs in held.values()),
        "f_low_mhz":    max(code_runs[1.0]["f_out_mhz"] for code_runs in held.values()),
        "swing_i_mvpp": min(run["swing_i_mvpp"] for run in runs),
        "swing_q_mvpp": min(run["swing_q_mvpp"] for run in runs),
    }


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def header_at(header, temp, vdd):
    """The corner's header at another temperature and supply."""
    text, temps = re.subn(r"(?m)^\.temp .*$", f".temp {temp:g}", header)
    text, supplies = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise SimulationFailed(f"the header holds {temps} .temp and {supplies} .param vdd lines, not one of each")
    return text


def lo_body():
    """The lo deck without its title line and .end, for decks built around it."""
    lines = (ROOT / "benches" / "lo.sp").read_text().split("\n")[1:]
    return re.sub(r"(?m)^\.end\s*$", "", "\n".join(lines))


def deck(header, netlist, body, code, vtune, vfine=0.6):
    """The lo deck at a band code and tuning voltages. Only its main run is
    set to STOP_NS; the short first run that finds the kick's level stays."""
    body, runs = re.subn(r"(?m)^tran 1p 30n 0 2p$", f"tran 1p {STOP_NS}n 0 2p", body)
    if runs != 1:
        raise SimulationFailed(f"the lo deck holds {runs} main runs, not one")
    return "\n".join([f"* run at code {code}, tuning {vtune} V, fine tuning {vfine} V", header,
                      f'.include "{netlist}"', body, f".param code = {code}",
                      f".param vtune_v = {vtune}", f".param vfine_v = {vfine}", ".end", ""])


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    # The lo deck and its fixture include files below $ROOT, as signoff's decks do.
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "ROOT": str(ROOT)})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    trouble = re.findall(r"(?mi)^.*(?:error|timestep too small|aborted).*$", done.stdout + done.stderr)
    if done.returncode or trouble:
        raise SimulationFailed(f"ngspice failed in {folder}: {(trouble or ['exit code %d' % done.returncode])[0]}")
    table = read_table(folder / "lo.txt")
    stop = table["time"][-1]
    return lo_figures(table, "lo_i", "lo_q", "vco", "idd", stop - WINDOW_NS * 1e-9)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    body = lo_body()

    search_header = header_at(header, SEARCH_TEMP, SEARCH_VDD)
    found = {}

    def frequency(code):
        if code not in found:
            text = deck(search_header, netlist, body, code, 0.6)
            found[code] = simulate(folder / f"search_code{code}", text)["f_out_mhz"]
            print(f"search_code{code}_mhz = {found[code]:.2f}")
        return found[code]

    try:
        codes = kept_codes(frequency)
        print(f"kept_code_min = {codes[0]}")
        print(f"kept_code_max = {codes[-1]}")
        with ThreadPoolExecutor(max_workers=len(TUNING)) as pool:
            runs = {(code, vtune): pool.submit(simulate, folder / f"held_code{code}_{vtune:g}V",
                                               deck(header, netlist, body, code, vtune))
                    for code in codes for vtune in TUNING}
            held = {code: {vtune: runs[code, vtune].result() for vtune in TUNING} for code in codes}
        edges = band_edges(held)
    except NotDividing as error:
        print(f"range_search: {error.reason}; the range is not printed", file=sys.stderr)
        return 0
    except (SimulationFailed, WaveformError) as error:
        print(f"range_search: {error}", file=sys.stderr)
        return 1

    for code in codes:
        for vtune, label in zip(TUNING, ("high", "mid", "low")):
            print(f"code{code}_{label}_mhz = {held[code][vtune]['f_out_mhz']:.2f}")
    print(f"f_high_mhz = {edges['f_high_mhz']:.2f}")
    print(f"f_low_mhz = {edges['f_low_mhz']:.2f}")
    print(f"swing_i_mvpp = {edges['swing_i_mvpp']:.1f}")
    print(f"swing_q_mvpp = {edges['swing_q_mvpp']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
