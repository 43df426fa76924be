#!/usr/bin/env python3
# =============================================================================
# range_search.py  Band code search and tuning range on transistors
# =============================================================================
#
# The code is found as raglo_trim finds it, at 27 C and 1.2 V on the corner's
# process, and then held at the corner's own temperature and supply. Only that
# code's tuning range is reported.

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lo_figures import NotDividing, lo_figures
from waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parent.parent

TARGET_MHZ  = 2442.0
SEARCH_TEMP = 27.0
SEARCH_VDD  = 1.2
TUNING      = (0.2, 0.6, 1.0)
STOP_NS     = 30
WINDOW_NS   = 12


class SimulationFailed(Exception):
    pass


# -----------------------------------------------------------------------------
# Code selection
# -----------------------------------------------------------------------------

def nearest(codes, frequency):
    """The code nearest TARGET_MHZ. A tie goes to the higher code, the lower
    frequency, as in raglo_trim, because the upper half-span is the larger."""
    return min(codes, key=lambda code: (abs(frequency(code) - TARGET_MHZ), -code))


def select_code(frequency):
    """Successive approximation toward TARGET_MHZ, then the nearer of the
    found code and its neighbour. frequency(code) gives MHz at 0.6 V; code 15
    is the lowest frequency."""
    code = 0
    for bit in (8, 4, 2, 1):
        if frequency(code | bit) > TARGET_MHZ:
            code |= bit
    neighbour = code + 1 if frequency(code) > TARGET_MHZ else code - 1
    if not 0 <= neighbour <= 15:
        return code
    return nearest((code, neighbour), frequency)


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
        code = select_code(frequency)
        print(f"code = {code}")
        with ThreadPoolExecutor(max_workers=len(TUNING)) as pool:
            runs = {vtune: pool.submit(simulate, folder / f"held_{vtune:g}V", deck(header, netlist, body, code, vtune))
                    for vtune in TUNING}
            held = {vtune: run.result() for vtune, run in runs.items()}
    except NotDividing as error:
        print(f"range_search: {error.reason}; the range is not printed", file=sys.stderr)
        return 0
    except (SimulationFailed, WaveformError) as error:
        print(f"range_search: {error}", file=sys.stderr)
        return 1

    print(f"f_high_mhz = {held[0.2]['f_out_mhz']:.2f}")
    print(f"f_mid_mhz = {held[0.6]['f_out_mhz']:.2f}")
    print(f"f_low_mhz = {held[1.0]['f_out_mhz']:.2f}")
    print(f"swing_i_mvpp = {min(run['swing_i_mvpp'] for run in held.values()):.1f}")
    print(f"swing_q_mvpp = {min(run['swing_q_mvpp'] for run in held.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
