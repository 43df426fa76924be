# =============================================================================
# test_synth_agree_bench.py  Tests of the whole-loop bench's pump start
# =============================================================================

import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES   = Path(__file__).resolve().parent / "cases" / "synth_agree_bench"
sys.path.insert(0, str(SCRIPTS))

from range_search import SimulationFailed  # noqa: E402
from synth_agree_bench import PUMP_NODES, ROOT, loop_deck, pump_start, with_start  # noqa: E402

HEADER = "* corner\n.param vdd=1.2\n"


def test_pump_state_becomes_the_loop_start():
    figures, start = pump_start((CASES / "pump.log").read_text())
    assert figures["pump_plateau_ua"] == pytest.approx(39.494)
    assert figures["pump_plateau_move_pct"] == pytest.approx(0.025)
    assert len(start) == len(PUMP_NODES) + 1
    assert start["cp_lock_v"] == pytest.approx(-0.001)
    assert start["rise_vbp"] == pytest.approx(0.1105)
    assert start["rise_ib"] == pytest.approx(-0.227)
    assert start["rise_cz"] == pytest.approx(0.0128)


def test_pump_state_takes_the_last_value():
    text = (CASES / "pump.log").read_text() + "pump_rise_vbp = 1.2e-01\n"
    assert pump_start(text)[1]["rise_vbp"] == pytest.approx(0.12)


def test_missing_or_garbled_pump_state_fails():
    for name in ("pump_missing.log", "pump_garbled.log"):
        with pytest.raises(SimulationFailed):
            pump_start((CASES / name).read_text())


def test_loop_deck_takes_the_pump_start():
    values = {"cp_lock_v": -0.001, "rise_vbp": 0.1105, "rise_dum": -0.009}
    text = with_start(loop_deck(HEADER, "cells.spice"), values)
    assert "let cp_lock_v = -0.001" in text
    assert ".param rise_vbp = 0.1105" in text
    assert ".param rise_dum = -0.009" in text
    assert "v(xdut.xcp.vbp)={fine_ic+cp_raise+rise_vbp}" in text
    assert "$ROOT" not in text and str(ROOT) in text


def test_every_pump_node_has_its_start():
    text = loop_deck(HEADER, "cells.spice")
    for node in PUMP_NODES:
        assert f"+rise_{node}}}" in text
    assert with_start(text, {f"rise_{node}": 0.05 for node in PUMP_NODES}).count("= 0.05") == len(PUMP_NODES)


def test_loop_deck_without_the_parameter_fails():
    with pytest.raises(SimulationFailed):
        with_start(loop_deck(HEADER, "cells.spice"), {"vbn_ic": 0.7})


def test_pump_deck_prints_every_start_figure():
    text = loop_deck(HEADER, "cells.spice", "synth_agree_pump.sp")
    for name in ("pump_cp_rise_v", "pump_rise_ib", "pump_rise_$node", "pump_plateau_move_pct"):
        assert f'echo "{name} = ' in text
    listed = text.split("foreach node ")[1].split("\n")[0].split()
    assert ["ib", *listed] == list(PUMP_NODES)
