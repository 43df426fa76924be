#!/usr/bin/env python3
# =============================================================================
# tank_fine.py  Fine tuning slope, range and band reach
# =============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lo_figures import NotDividing
from range_search import SimulationFailed, deck, lo_body, simulate
from waveform import WaveformError

FINE_POINTS  = (0.3, 0.5, 0.6, 0.7, 0.9)     # vfine at code 8, vtune 0.6 V
SLOPE_POINTS = (0.5, 0.7)
REACH_CODES  = (0, 15)
WORKERS      = 3


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def fine_figures(fine, reach):
    """fine maps vfine (V) to the output frequency (MHz) at code 8, reach
    maps band code to the frequency at vfine = vtune = 0.6 V. The output
    falls as vfine rises, so the slope is given as a positive MHz/V."""
    missing = [v for v in FINE_POINTS if v not in fine] + [c for c in REACH_CODES if c not in reach]
    if missing:
        raise ValueError(f"no frequency at {missing}")
    low, high = SLOPE_POINTS
    return {"fine_kvco_mhz_v": (fine[low] - fine[high]) / (high - low),
            "fine_up_mhz":     fine[0.3] - fine[0.6],
            "fine_down_mhz":   fine[0.6] - fine[0.9],
            "reach_high_mhz":  reach[0],
            "reach_low_mhz":   reach[15]}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    body = lo_body()

    runs = [(8, vfine) for vfine in FINE_POINTS] + [(code, 0.6) for code in REACH_CODES]

    def frequency(run):
        code, vfine = run
        text = deck(header, netlist, body, code, 0.6, vfine=vfine)
        return simulate(folder / f"code{code}_vfine{vfine:g}V", text)["f_out_mhz"]

    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            found = dict(zip(runs, pool.map(frequency, runs)))
    except NotDividing as error:
        print(f"tank_fine: {error.reason}; no figure is printed", file=sys.stderr)
        return 0
    except (SimulationFailed, WaveformError) as error:
        print(f"tank_fine: {error}", file=sys.stderr)
        return 1

    for (code, vfine), f_out in found.items():
        print(f"f_code{code}_vfine{round(vfine * 10)}_mhz = {f_out:.2f}")
    figures = fine_figures({vfine: found[(8, vfine)] for vfine in FINE_POINTS},
                           {code: found[(code, 0.6)] for code in REACH_CODES})
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
