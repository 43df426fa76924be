#!/usr/bin/env python3
# =============================================================================
# tuning_curves.py  Model tuning curves of every band code
# =============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from model_caps import (ExtractionFailed, bench_setting, collect_blocks, read_figures, run_icarus, submit_blocks,
                        write_table)

CODES   = range(16)
TUNING  = (0.2, 0.4, 0.6, 0.8, 1.0)
WORKERS = 3


def tenths(vtune):
    return round(vtune * 10)


def main():
    folder, header, netlist, corner = bench_setting()
    table = folder / "model_table.txt"
    points = [(code, vtune) for code in CODES for vtune in TUNING]

    # one thread for each ngspice run
    os.environ["OMP_NUM_THREADS"] = "1"

    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            write_table(table, corner, collect_blocks(submit_blocks(folder / "blocks", header, netlist, points, pool)))
        names = [f"model_code{code}_v{tenths(vtune)}_mhz" for code, vtune in points]
        model = read_figures(run_icarus(folder, "model_tb", ["rtl/raglo_model.sv", "benches/model_tb.sv"], table),
                             names)
    except ExtractionFailed as error:
        print(f"tuning_curves: {error}", file=sys.stderr)
        return 1

    for code, vtune in points:
        print(f"f_code{code}_v{tenths(vtune)}_mhz = {model[f'model_code{code}_v{tenths(vtune)}_mhz']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
