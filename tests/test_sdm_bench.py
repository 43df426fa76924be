# =============================================================================
# test_sdm_bench.py  Tests of the modulator bench's figures
# =============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES   = Path(__file__).resolve().parent / "cases" / "sdm_bench"
sys.path.insert(0, str(SCRIPTS))

from logic_bench import BenchError  # noqa: E402
from sdm_bench import (CYCLES, figures, mean_error_lsb, noise_slope_db, read_record,  # noqa: E402
                       step_range)


def pattern(n_int, steps):
    """65536 ratios that repeat steps above n_int."""
    return n_int + np.resize(np.array(steps, dtype=np.int64), CYCLES)


def shaped(order, seed=7):
    """Ratios around 150 whose error is white noise through (1 - z^-1)^order."""
    noise = np.random.default_rng(seed).integers(0, 2, CYCLES + order).astype(np.int64)
    for _ in range(order):
        noise = noise[1:] - noise[:-1]
    return 150 + noise


# -----------------------------------------------------------------------------
# Mean
# -----------------------------------------------------------------------------

def test_mean_exact():
    assert mean_error_lsb(150, 49152, pattern(150, [1, 1, 1, 0])) == 0
    assert mean_error_lsb(155, 16384, pattern(155, [0, 1, 0, 0])) == 0


def test_mean_one_count_over():
    ratios = pattern(150, [1, 1, 1, 0])
    ratios[1000] += 1
    assert mean_error_lsb(150, 49152, ratios) == 1


def test_mean_fraction_swapped():
    # 0.25 where 0.75 is asked for
    assert mean_error_lsb(150, 49152, pattern(150, [0, 1, 0, 0])) == -32768


def test_mean_needs_65536():
    with pytest.raises(BenchError):
        mean_error_lsb(150, 49152, pattern(150, [1, 1, 1, 0])[:-1])


# -----------------------------------------------------------------------------
# Range and slope
# -----------------------------------------------------------------------------

def test_step_range():
    assert step_range(152, pattern(152, [-3, 0, 4, 1])) == (-3, 4)
    assert step_range(152, pattern(152, [2, -1])) == (-1, 2)


@pytest.mark.parametrize("order, slope", [(1, 20.0), (2, 40.0), (3, 60.0)])
def test_slope_known_shaping(order, slope):
    assert noise_slope_db(150, 0, shaped(order)) == pytest.approx(slope, abs=1.5)


def test_slope_needs_noise():
    with pytest.raises(BenchError):
        noise_slope_db(150, 0, pattern(150, [0]))


# -----------------------------------------------------------------------------
# Worst of three channels, in both orders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("orders", [(1, 2, 3), (3, 2, 1), (2, 3, 1)])
def test_figures_pick_extremes(orders):
    records = [(label, 150, 0, shaped(order, seed=order)) for label, order in zip(("a", "b", "c"), orders)]
    values = figures(records)
    assert values["noise_slope_min_db"] == pytest.approx(20.0, abs=1.5)
    assert values["noise_slope_max_db"] == pytest.approx(60.0, abs=1.5)
    assert values["step_min"] == min(int(ratios.min()) - 150 for _, _, _, ratios in records)
    assert values["step_max"] == max(int(ratios.max()) - 150 for _, _, _, ratios in records)


@pytest.mark.parametrize("first, second", [([-3, 1, 0, 0], [4, -1, 0, 0]), ([4, -1, 0, 0], [-3, 1, 0, 0])])
def test_figures_range_both_orders(first, second):
    noise = shaped(3) - 150
    records = [("a", 150, 0, 150 + noise + np.resize(first, CYCLES)),
               ("b", 150, 0, 150 + noise + np.resize(second, CYCLES))]
    values = figures(records)
    assert values["step_min"] == int((noise + np.resize([-3, 1, 0, 0], CYCLES)).min())
    assert values["step_max"] == int((noise + np.resize([4, -1, 0, 0], CYCLES)).max())


def test_figures_need_records():
    with pytest.raises(BenchError):
        figures([])


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def write(path, header, values):
    path.write_text("".join(f"{line}\n" for line in [header, *values]))
    return path


def test_record_read(tmp_path):
    values = [str(value) for value in pattern(150, [1, 1, 1, 0])]
    n_int, n_frac, ratios = read_record(write(tmp_path / "sdm_low.txt", "channel 150 49152", values))
    assert (n_int, n_frac, len(ratios), int(ratios[3])) == (150, 49152, CYCLES, 150)


@pytest.mark.parametrize("header, change", [
    ("channel 150 49152", lambda values: values[:-1]),                  # one short
    ("channel 150 49152", lambda values: values[:5] + ["15O"] + values[6:]),
    ("channel 150 49152", lambda values: values[:5] + ["-1"] + values[6:]),
    ("channel 150", lambda values: values),                             # header garbled
    ("150 49152", lambda values: values),
])
def test_record_garbled(tmp_path, header, change):
    values = [str(value) for value in pattern(150, [1, 1, 1, 0])]
    with pytest.raises(BenchError):
        read_record(write(tmp_path / "sdm_low.txt", header, change(values)))


def test_record_missing(tmp_path):
    with pytest.raises(BenchError):
        read_record(tmp_path / "sdm_low.txt")


# -----------------------------------------------------------------------------
# Whole runs
# -----------------------------------------------------------------------------

def run(root, work):
    command = [sys.executable, str(SCRIPTS / "sdm_bench.py"), "--root", str(root)]
    return subprocess.run(command, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(work)})


def test_run_garbled_record_fails(tmp_path):
    root = tmp_path / "root"
    (root / "rtl").mkdir(parents=True)
    (root / "benches").mkdir()
    shutil.copy(CASES / "raglo_sdm.sv", root / "rtl")
    shutil.copy(CASES / "sdm_tb.sv", root / "benches")
    shutil.copy(CASES / "sdm_reset_tb.sv", root / "benches")
    work = tmp_path / "work"
    work.mkdir()
    result = run(root, work)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sdm_middle.txt, line 102" in result.stderr


def test_run_missing_sources_fails(tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    result = run(tmp_path, work)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing rtl/raglo_sdm.sv" in result.stderr
