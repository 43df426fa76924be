#!/usr/bin/env python3
# =============================================================================
# model_bench.py  Model against the whole circuit, compared and held out
# =============================================================================
#
# The model's table comes from block runs alone (model_caps.py); the whole
# circuit runs the lo testbench at each point. Every ngspice run, block or
# circuit, takes one of three workers.

import sys
from concurrent.futures import ThreadPoolExecutor

from lo_figures import NotDividing
from model_caps import (ExtractionFailed, bench_setting, collect_blocks, read_figures, run_icarus, submit_blocks,
                        write_table)
from range_search import SimulationFailed, deck, lo_body, simulate
from waveform import WaveformError

COMPARED = [(code, vtune) for code in (0, 7, 15) for vtune in (0.2, 0.6, 1.0)]
HELD_OUT = [(code, vtune) for code in (3, 11) for vtune in (0.4, 0.8)]
WORKERS  = 3


def worst_error(pairs):
    """Largest model error in percent of the circuit's frequency, with its
    sign, over (model, circuit) pairs."""
    if not pairs:
        raise ValueError("no points to compare")
    errors = [(model - circuit) / circuit * 100.0 for model, circuit in pairs]
    return max(errors, key=abs)


def name(code, vtune):
    return f"code{code}_v{round(vtune * 10)}"


def main():
    folder, header, netlist, corner = bench_setting()
    body = lo_body()
    table_path = folder / "model_table.txt"
    points = COMPARED + HELD_OUT

    def circuit(point):
        code, vtune = point
        text = deck(header, netlist, body, code, vtune)
        return simulate(folder / f"circuit_code{code}_{vtune:g}V", text)["f_out_mhz"]

    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        blocks = submit_blocks(folder / "blocks", header, netlist, points, pool)
        runs = {point: pool.submit(circuit, point) for point in points}
        write_table(table_path, corner, collect_blocks(blocks))
        model = read_figures(run_icarus(folder, "model_tb", ["rtl/raglo_model.sv", "benches/model_tb.sv"], table_path),
                             [f"model_{name(*point)}_mhz" for point in points])
        measured = {point: run.result() for point, run in runs.items()}
    except NotDividing as error:
        print(f"model_bench: {error.reason}; the error is not printed", file=sys.stderr)
        return 0
    except (ExtractionFailed, SimulationFailed, WaveformError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    finally:
        # a failed run drops the circuit runs still queued
        pool.shutdown(wait=True, cancel_futures=True)

    pairs = {}
    for point in points:
        pairs[point] = (model[f"model_{name(*point)}_mhz"], measured[point])
        print(f"model_{name(*point)}_mhz = {pairs[point][0]:.2f}")
        print(f"circuit_{name(*point)}_mhz = {pairs[point][1]:.2f}")

    compared = worst_error([pairs[point] for point in COMPARED])
    held_out = worst_error([pairs[point] for point in HELD_OUT])
    print(f"error_pct = {abs(compared):.3f}")
    print(f"signed_error_pct = {compared:.3f}")
    print(f"heldout_error_pct = {abs(held_out):.3f}")
    print(f"signed_heldout_error_pct = {held_out:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
