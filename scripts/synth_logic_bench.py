#!/usr/bin/env python3
# =============================================================================
# synth_logic_bench.py  Icarus runs of the loop logic's testbenches
# =============================================================================

import sys

from logic_bench import run_all

LOGIC = ("rtl/raglo_trim.sv", "rtl/raglo_sdm.sv", "rtl/mmd_back.sv", "rtl/raglo_synth_ctl.sv",
         "rtl/raglo_synth_logic.sv")

# top, sources below the root, figure printed by the bench, figure printed here
BENCHES = (
    ("synth_logic_tb", LOGIC + ("benches/mmd_tb.sv", "benches/synth_logic_tb.sv"), "failures", "failures"),
    ("mmd_tb", ("rtl/mmd_back.sv", "benches/mmd_tb.sv"), "failures", "mmd_failures"),
    ("synth_reset_tb", LOGIC + ("benches/synth_reset_tb.sv",), "unknown_outputs", "unknown_outputs"),
)


def main(argv=None):
    return run_all(BENCHES, "synth_logic_bench", "Run the loop logic's testbenches and reset test in Icarus.", argv)


if __name__ == "__main__":
    sys.exit(main())
