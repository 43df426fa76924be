#!/usr/bin/env python3
# =============================================================================
# trim_bench.py  Band search on the model of the bench's corner
# =============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor

from model_caps import (ExtractionFailed, bench_setting, collect_blocks, read_figures, run_icarus, submit_blocks,
                        write_table)

CODES   = range(16)
TUNING  = 0.6
WORKERS = 3


def main():
    folder, header, netlist, corner = bench_setting()
    table = folder / "model_table.txt"

    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            blocks = submit_blocks(folder / "blocks", header, netlist, [(code, TUNING) for code in CODES], pool)
            write_table(table, corner, collect_blocks(blocks))
        model = read_figures(run_icarus(folder, "model_tb", ["rtl/raglo_model.sv", "benches/model_tb.sv"], table),
                             [f"model_code{code}_v6_mhz" for code in CODES])
        search = read_figures(run_icarus(folder, "trim_tb",
                                         ["rtl/raglo_model.sv", "rtl/raglo_trim.sv", "benches/trim_tb.sv"], table),
                              ["search_cycles", "code", "fail", "f_kept_mhz", "error_mhz"])
    except ExtractionFailed as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1

    for code in CODES:
        print(f"f_code{code}_mhz = {model[f'model_code{code}_v6_mhz']:.2f}")
    print(f"code = {search['code']:.0f}")
    print(f"fail = {search['fail']:.0f}")
    print(f"search_cycles = {search['search_cycles']:.0f}")
    print(f"f_kept_mhz = {search['f_kept_mhz']:.2f}")
    print(f"error_mhz = {search['error_mhz']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
