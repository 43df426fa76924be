#!/usr/bin/env python3
# =============================================================================
# model_bench.py  Model against the whole circuit at nine points
# =============================================================================
#
# The model's table comes from block runs alone (model_caps.py); the whole
# circuit runs the lo testbench at each point. Three circuit runs go at once,
# each on one thread, beside the block runs.

import re
import sys
from concurrent.futures import ThreadPoolExecutor

from lo_figures import NotDividing
from model_caps import ExtractionFailed, bench_setting, extract, read_figures, run_icarus, write_table
from range_search import ROOT, SimulationFailed, deck, simulate
from waveform import WaveformError

POINTS  = [(code, vtune) for code in (0, 7, 15) for vtune in (0.2, 0.6, 1.0)]
WORKERS = 3


def worst_error(pairs):
    """Largest model error in percent of the circuit's frequency, with its
    sign, over (model, circuit) pairs."""
    if not pairs:
        raise ValueError("no points to compare")
    errors = [(model - circuit) / circuit * 100.0 for model, circuit in pairs]
    return max(errors, key=abs)


def main():
    folder, header, netlist, corner = bench_setting()
    lines = (ROOT / "benches" / "lo.sp").read_text().split("\n")[1:]
    body = re.sub(r"(?m)^\.end\s*$", "", "\n".join(lines))
    table = folder / "model_table.txt"

    def circuit(point):
        code, vtune = point
        text = deck(header, netlist, body, code, vtune)
        return simulate(folder / f"circuit_code{code}_{vtune:g}V", text)["f_out_mhz"]

    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = [pool.submit(circuit, point) for point in POINTS]
            q, load, rows = extract(folder / "blocks", header, netlist, POINTS)
            write_table(table, corner, q, load, rows)
            model = read_figures(run_icarus(folder, "model_tb", ["rtl/raglo_model.sv", "benches/model_tb.sv"], table),
                                 [f"model_code{code}_v{round(vtune * 10)}_mhz" for code, vtune in POINTS])
            measured = [run.result() for run in runs]
    except NotDividing as error:
        print(f"model_bench: {error.reason}; the error is not printed", file=sys.stderr)
        return 0
    except (ExtractionFailed, SimulationFailed, WaveformError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    pairs = []
    for (code, vtune), f_circuit in zip(POINTS, measured):
        f_model = model[f"model_code{code}_v{round(vtune * 10)}_mhz"]
        pairs.append((f_model, f_circuit))
        tag = f"code{code}_v{round(vtune * 10)}"
        print(f"model_{tag}_mhz = {f_model:.2f}")
        print(f"circuit_{tag}_mhz = {f_circuit:.2f}")
    print(f"error_pct = {abs(worst_error(pairs)):.3f}")
    print(f"signed_error_pct = {worst_error(pairs):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
