#!/usr/bin/env python3
# =============================================================================
# sdm_bench.py  Mean, range and noise slope of the modulator's ratios
# =============================================================================

import argparse
import os
import re
import sys
import tempfile
from contextlib import nullcontext
from pathlib import Path

import numpy as np

from logic_bench import BenchError, figure, run_bench, simulate

ROOT = Path(__file__).resolve().parent.parent

CYCLES   = 65536
CHANNELS = ("low", "middle", "high")
SOURCES  = ("rtl/raglo_sdm.sv", "benches/sdm_tb.sv")
RESET    = ("rtl/raglo_sdm.sv", "benches/sdm_reset_tb.sv")

# Welch estimate: Hann segments of 4096 cycles with half overlap. The noise
# is averaged over the bins within 1.5 times either way of two offsets a
# decade apart, 80 and 800 kHz at a 16 MHz reference, where the
# third-order shaping (2 sin(pi f / f_ref))^6 rises by 59.9 dB.
SEGMENT = 4096
OFFSETS = (0.005, 0.05)        # of f_ref
SPAN    = 1.5

HEADER = re.compile(r"channel (\d+) (\d+)\s*$")
VALUE  = re.compile(r"\d+\s*$")


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def read_record(path):
    """n_int, n_frac and the ratios of one record written by sdm_tb."""
    if not path.is_file():
        raise BenchError(f"missing record {path.name}")
    lines = path.read_text().splitlines()
    if not lines or not HEADER.match(lines[0]):
        raise BenchError(f"{path.name}: no channel line")
    n_int, n_frac = (int(value) for value in HEADER.match(lines[0]).groups())
    ratios = []
    for number, line in enumerate(lines[1:], start=2):
        if not VALUE.match(line):
            raise BenchError(f"{path.name}, line {number}: unread ratio {line.strip()!r}")
        ratios.append(int(line))
    if len(ratios) != CYCLES:
        raise BenchError(f"{path.name}: {len(ratios)} ratios, need {CYCLES}")
    return n_int, n_frac, np.array(ratios, dtype=np.int64)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def mean_error_lsb(n_int, n_frac, ratios):
    """Sum of the ratios less its exact value, which is the mean's error in
    units of 1 / 65536 when there are 65536 of them."""
    if len(ratios) != CYCLES:
        raise BenchError(f"{len(ratios)} ratios, need {CYCLES}")
    return int(ratios.sum()) - (n_int * CYCLES + n_frac)


def step_range(n_int, ratios):
    steps = ratios - n_int
    return int(steps.min()), int(steps.max())


def band_power(sequence, offset):
    """Mean Welch density of sequence over the bins around offset (of the
    sample rate)."""
    window = np.hanning(SEGMENT)
    starts = range(0, len(sequence) - SEGMENT + 1, SEGMENT // 2)
    if not starts:
        raise BenchError(f"{len(sequence)} samples, need at least {SEGMENT}")
    power = np.zeros(SEGMENT // 2 + 1)
    for start in starts:
        segment = sequence[start:start + SEGMENT]
        power += np.abs(np.fft.rfft((segment - segment.mean()) * window)) ** 2
    frequency = np.fft.rfftfreq(SEGMENT)
    bins = (frequency > offset / SPAN) & (frequency < offset * SPAN)
    value = power[bins].mean()
    if not value > 0.0:
        raise BenchError(f"no noise near {offset} of the reference")
    return value


def noise_slope_db(n_int, n_frac, ratios):
    """Rise of the quantisation error's density over the decade OFFSETS."""
    error = ratios - (n_int + n_frac / CYCLES)
    low, high = (band_power(error, offset) for offset in OFFSETS)
    return 10.0 * np.log10(high / low) / np.log10(OFFSETS[1] / OFFSETS[0])


def figures(records):
    """Figures from (label, n_int, n_frac, ratios) records."""
    if not records:
        raise BenchError("no records")
    values = {}
    slopes = []
    lowest, highest = [], []
    for label, n_int, n_frac, ratios in records:
        values[f"mean_error_{label}_lsb"] = mean_error_lsb(n_int, n_frac, ratios)
        low, high = step_range(n_int, ratios)
        lowest.append(low)
        highest.append(high)
        slope = noise_slope_db(n_int, n_frac, ratios)
        values[f"noise_slope_{label}_db"] = slope
        slopes.append(slope)
    values["step_min"] = min(lowest)
    values["step_max"] = max(highest)
    values["noise_slope_min_db"] = min(slopes)
    values["noise_slope_max_db"] = max(slopes)
    return values


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the modulator's testbench and reset test in Icarus.")
    parser.add_argument("--root", type=Path, default=ROOT, help="folder holding rtl/ and benches/")
    args = parser.parse_args(argv)
    root = args.root.resolve()

    work = os.environ.get("SIGNOFF_DIR")
    with nullcontext(work) if work else tempfile.TemporaryDirectory(prefix="sdm_bench_") as folder:
        folder = Path(folder)
        try:
            for label in CHANNELS:
                (folder / f"sdm_{label}.txt").unlink(missing_ok=True)
            failures = figure(simulate(root, folder, "sdm_tb", SOURCES), "failures")
            unknown = run_bench(root, folder, "sdm_reset_tb", RESET, "unknown_outputs")
            values = figures([(label, *read_record(folder / f"sdm_{label}.txt")) for label in CHANNELS])
        except BenchError as error:
            print(f"sdm_bench: {error}", file=sys.stderr)
            return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    for label in CHANNELS:
        print(f"mean_error_{label}_lsb = {values[f'mean_error_{label}_lsb']}")
    print(f"step_min = {values['step_min']}")
    print(f"step_max = {values['step_max']}")
    for label in CHANNELS:
        print(f"noise_slope_{label}_db = {values[f'noise_slope_{label}_db']:.2f}")
    print(f"noise_slope_min_db = {values['noise_slope_min_db']:.2f}")
    print(f"noise_slope_max_db = {values['noise_slope_max_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
