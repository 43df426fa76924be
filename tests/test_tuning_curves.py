# =============================================================================
# test_tuning_curves.py  Tests of the curves bench script
# =============================================================================

import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import tuning_curves  # noqa: E402
from model_caps import ExtractionFailed  # noqa: E402


def stand_in_frequency(code, tenths):
    return 2700.0 - 20.0 * code - 30.0 * (tenths - 2) / 2


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("OMP_NUM_THREADS", "1")

    def collect_blocks(points):
        return {"inductor": [(4.9e9, 0.4e-3, -46e-3)], "core": [(0.45, 730e-15, -5e-3)],
                "load": [(0.45, 64e-15, 0.2e-3)], "wire": 25e-15,
                "tank": {point: [(0.45, 300e-15, 0.5e-3)] for point in points}}

    monkeypatch.setattr(tuning_curves, "submit_blocks", lambda folder, header, netlist, points, pool: points)
    monkeypatch.setattr(tuning_curves, "collect_blocks", collect_blocks)
    return tmp_path


def model_output(skip=None):
    lines = [f"model_code{code}_v{tenths}_mhz = {stand_in_frequency(code, tenths):.3f}"
             for code in range(16) for tenths in (2, 4, 6, 8, 10) if (code, tenths) != skip]
    return "\n".join(lines) + "\n"


def test_known_answer(bench, monkeypatch, capsys):
    monkeypatch.setattr(tuning_curves, "run_icarus", lambda *arguments: model_output())
    assert tuning_curves.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 80
    assert "f_code0_v2_mhz = 2700.00" in printed
    assert "f_code15_v10_mhz = 2280.00" in printed
    assert "f_code2_v4_mhz = 2630.00" in printed
    assert "f_code4_v2_mhz = 2620.00" in printed
    table = (bench / "model_table.txt").read_text()
    assert "tank 15 1.0 0.450 300.000 0.500000" in table


def test_missing_model_point(bench, monkeypatch, capsys):
    monkeypatch.setattr(tuning_curves, "run_icarus", lambda *arguments: model_output(skip=(9, 8)))
    assert tuning_curves.main() == 1
    assert capsys.readouterr().out == ""


def test_failed_extraction(bench, monkeypatch, capsys):
    def collect_blocks(*arguments):
        raise ExtractionFailed("ngspice failed in tank")

    monkeypatch.setattr(tuning_curves, "collect_blocks", collect_blocks)
    assert tuning_curves.main() == 1
    assert "ngspice failed" in capsys.readouterr().err
