# =============================================================================
# test_logic_bench.py  Tests of the logic bench script
# =============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES   = Path(__file__).resolve().parent / "cases" / "logic_bench"
sys.path.insert(0, str(SCRIPTS))

from logic_bench import BenchError, figure  # noqa: E402


# -----------------------------------------------------------------------------
# Figure lines
# -----------------------------------------------------------------------------

def test_figure_known_answer():
    text = "checks = 182\n  ok    nominal: kept code 12\nfailures = 3\n"
    assert figure(text, "failures") == 3
    assert figure("unknown_outputs = 12\n", "unknown_outputs") == 12


def test_figure_missing():
    with pytest.raises(BenchError):
        figure("checks = 182\n", "failures")


@pytest.mark.parametrize("line", ["failures = two", "failures = -1", "failures = 2.5",
                                  "failures = 3 of 9", "failures =", "failures=3"])
def test_figure_garbled(line):
    with pytest.raises(BenchError):
        figure(f"checks = 9\n{line}\n", "failures")


def test_figure_repeated():
    with pytest.raises(BenchError):
        figure("failures = 0\nfailures = 0\n", "failures")


# -----------------------------------------------------------------------------
# Whole runs on stand-in benches
# -----------------------------------------------------------------------------

def stand_in(folder, **replaced):
    """A project root of stand-in sources; replaced maps a bench's top to
    another stand-in file."""
    (folder / "rtl").mkdir()
    (folder / "benches").mkdir()
    shutil.copy(CASES / "raglo_model.sv", folder / "rtl" / "raglo_model.sv")
    shutil.copy(CASES / "raglo_trim.sv", folder / "rtl" / "raglo_trim.sv")
    for top in ("logic_tb", "reset_tb"):
        shutil.copy(CASES / replaced.get(top, f"{top}.sv"), folder / "benches" / f"{top}.sv")
    return folder


def run(root, work):
    command = [sys.executable, str(SCRIPTS / "logic_bench.py"), "--root", str(root)]
    return subprocess.run(command, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(work)})


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "work"
    folder.mkdir()
    return folder


def test_run_known_answer(tmp_path, work):
    result = run(stand_in(tmp_path), work)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 2", "unknown_outputs = 5"]
    assert "FAIL  stand-in" in result.stderr


@pytest.mark.parametrize("replaced", [
    {"logic_tb": "logic_tb_syntax.sv"},
    {"logic_tb": "logic_tb_silent.sv"},
    {"logic_tb": "logic_tb_garbled.sv"},
    {"reset_tb": "reset_tb_fatal.sv"},
])
def test_run_fails(tmp_path, work, replaced):
    result = run(stand_in(tmp_path, **replaced), work)
    assert result.returncode != 0
    assert result.stdout == ""


def test_run_failed_compile_names_the_bench(tmp_path, work):
    result = run(stand_in(tmp_path, logic_tb="logic_tb_syntax.sv"), work)
    assert "logic_tb: iverilog failed" in result.stderr


def test_run_missing_source(tmp_path, work):
    root = stand_in(tmp_path)
    (root / "rtl" / "raglo_trim.sv").unlink()
    result = run(root, work)
    assert result.returncode != 0
    assert "missing rtl/raglo_trim.sv" in result.stderr
