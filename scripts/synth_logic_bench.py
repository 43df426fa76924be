#!/usr/bin/env python3
# =============================================================================
# synth_logic_bench.py  Icarus runs of the loop logic's testbenches
# =============================================================================

import argparse
import os
import sys
import tempfile
from contextlib import nullcontext
from pathlib import Path

from logic_bench import BenchError, run_bench

ROOT = Path(__file__).resolve().parent.parent

LOGIC = ("rtl/raglo_trim.sv", "rtl/raglo_sdm.sv", "rtl/mmd_back.sv", "rtl/raglo_synth_ctl.sv",
         "rtl/raglo_synth_logic.sv")

# top, sources below the root, figure printed by the bench, figure printed here
BENCHES = (
    ("synth_logic_tb", LOGIC + ("benches/mmd_tb.sv", "benches/synth_logic_tb.sv"), "failures", "failures"),
    ("mmd_tb", ("rtl/mmd_back.sv", "benches/mmd_tb.sv"), "failures", "mmd_failures"),
    ("synth_reset_tb", LOGIC + ("benches/synth_reset_tb.sv",), "unknown_outputs", "unknown_outputs"),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the loop logic's testbenches and reset test in Icarus.")
    parser.add_argument("--root", type=Path, default=ROOT, help="folder holding rtl/ and benches/")
    args = parser.parse_args(argv)

    work = os.environ.get("SIGNOFF_DIR")
    with nullcontext(work) if work else tempfile.TemporaryDirectory(prefix="synth_logic_bench_") as folder:
        try:
            figures = [(shown, run_bench(args.root.resolve(), Path(folder), top, sources, name))
                       for top, sources, name, shown in BENCHES]
        except BenchError as error:
            print(f"synth_logic_bench: {error}", file=sys.stderr)
            return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
