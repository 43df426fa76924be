# =============================================================================
# test_synth_logic_bench.py  Tests of the loop logic bench script
# =============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES   = Path(__file__).resolve().parent / "cases" / "synth_logic_bench"

MODULES = ("raglo_trim", "raglo_sdm", "mmd_back", "raglo_synth_ctl", "raglo_synth_logic")
BENCHES = ("synth_logic_tb", "mmd_tb", "synth_reset_tb")


def stand_in(folder, **replaced):
    (folder / "rtl").mkdir()
    (folder / "benches").mkdir()
    for module in MODULES:
        shutil.copy(CASES / f"{module}.sv", folder / "rtl" / f"{module}.sv")
    for top in BENCHES:
        shutil.copy(CASES / replaced.get(top, f"{top}.sv"), folder / "benches" / f"{top}.sv")
    return folder


def run(root, work):
    command = [sys.executable, str(SCRIPTS / "synth_logic_bench.py"), "--root", str(root)]
    return subprocess.run(command, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(work)})


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "work"
    folder.mkdir()
    return folder


def test_run_known_answer(tmp_path, work):
    result = run(stand_in(tmp_path), work)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 2", "mmd_failures = 1", "unknown_outputs = 3"]
    assert "FAIL  stand-in" in result.stderr


@pytest.mark.parametrize("replaced", [
    {"synth_logic_tb": "synth_logic_tb_silent.sv"},
    {"synth_reset_tb": "synth_reset_tb_fatal.sv"},
])
def test_run_fails(tmp_path, work, replaced):
    result = run(stand_in(tmp_path, **replaced), work)
    assert result.returncode != 0
    assert result.stdout == ""


def test_run_missing_source(tmp_path, work):
    root = stand_in(tmp_path)
    (root / "rtl" / "mmd_back.sv").unlink()
    result = run(root, work)
    assert result.returncode != 0
    assert "missing rtl/mmd_back.sv" in result.stderr
