# =============================================================================
# test_synth_agree.py  Tests of the whole-loop per-cycle figures
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES   = Path(__file__).resolve().parent / "cases" / "synth_agree"
sys.path.insert(0, str(SCRIPTS))

from synth_agree import (LoopFailed, compare, cycle_figures, main, read_begin,  # noqa: E402
                         read_cycles, write_cycles)
from waveform import WaveformError, read_table  # noqa: E402

VDD     = 1.2
TREF    = 62.5e-9
F_OUT   = 200e6            # 12.5 times the reference, a small test loop
RATIOS  = [12, 13, 12, 13, 12, 13]
STEP    = 20e-12
FIRST   = 100e-9           # first periodic reference edge
LEAD    = 2e-9             # fb ahead of the reference in cycle 1
ICP     = 40e-6
IOFF    = 2e-6
EDGE    = 20e-12


# -----------------------------------------------------------------------------
# Synthetic loop
# -----------------------------------------------------------------------------

def pulses(t, rises, width, high=VDD):
    """Rail-to-rail pulses of the given width with EDGE-long ramps."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((t - rise - width) / EDGE + 0.5, 0, 1)
        v += high * (up - down)
    return v


def loop_table(lead=LEAD, ratios=RATIOS, pump_sign=1.0, logged=None,
               clk_high=VDD, bump_cycles=0.0):
    """Reference edges every TREF from FIRST, after two start edges, and fb
    edges that follow the ratios at a VCO of exactly twice F_OUT. The pump
    gives ICP while fb leads and the offset sink takes IOFF. bump_cycles
    adds VCO phase over the third cycle."""
    t = np.arange(0.0, FIRST + (len(ratios) + 1) * TREF + 20e-9, STEP)
    refs = FIRST + TREF * np.arange(len(ratios) + 1)
    fbs = FIRST - lead + np.concatenate(([0.0], np.cumsum(ratios))) / F_OUT

    phase = 2 * F_OUT * t
    phase += bump_cycles * np.clip((t - refs[2]) / TREF, 0, 1)
    vco = np.sin(2 * np.pi * phase)

    pump = np.full_like(t, -IOFF)
    for ref, fb in zip(refs, fbs):
        inside = (t >= min(ref, fb)) & (t < max(ref, fb))
        pump[inside] += pump_sign * ICP * np.sign(ref - fb)

    # the modulator gives each ratio one division ahead of its use, 0.25 ns
    # after the fb edge that starts the division before it
    ratio = np.full_like(t, float((logged or ratios)[0]))
    for k, value in enumerate((logged or ratios)[1:]):
        ratio[t >= fbs[k] + 0.25e-9] = value

    start = [FIRST - 40e-9, FIRST - 25e-9]
    return {
        "time": t,
        "vco": vco,
        "refc": pulses(t, np.concatenate((start, refs)), 5e-9),
        "fb": pulses(t, fbs, 10e-9),
        "clk": pulses(t, np.arange(1e-9, t[-1], 4 / F_OUT), 2 / F_OUT, clk_high),
        "i_pump": pump,
        "ratio": ratio,
        "fine": np.full_like(t, 0.59),
        "tune": np.full_like(t, 0.63),
        "cp": np.full_like(t, 0.6),
        "c2": np.full_like(t, 0.595),
        "i_loop": np.full_like(t, 3.2e-3),
        "i_lo": np.full_like(t, 17.4e-3),
    }


def figures(table):
    return cycle_figures(table, VDD, F_OUT, TREF, len(RATIOS))


def expected_leads(lead=LEAD):
    """fb ahead of the reference at each periodic edge."""
    drift = np.cumsum([0] + RATIOS[:-1]) / F_OUT - TREF * np.arange(len(RATIOS))
    return lead - drift


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_phase_error_is_fb_less_reference():
    result = figures(loop_table())
    leads = expected_leads()
    assert leads[0] == pytest.approx(2e-9) and leads[1] == pytest.approx(4.5e-9)
    assert result["phase_ps"] == pytest.approx(-1e12 * leads, abs=1.0)


def test_charge_counts_pump_and_offset_sink():
    result = figures(loop_table())
    expected = 1e15 * (ICP * expected_leads() - IOFF * TREF)
    assert expected[0] == pytest.approx(-45.0) and expected[1] == pytest.approx(55.0)
    assert result["charge_fc"] == pytest.approx(expected, abs=0.5)


def test_lagging_fb_gives_positive_phase_and_sinking_pump():
    result = figures(loop_table(lead=-1e-9, ratios=[12, 12, 13, 13, 12, 13]))
    assert result["phase_ps"][0] == pytest.approx(1000.0, abs=1.0)
    assert result["charge_fc"][0] == pytest.approx(1e15 * (-ICP * 1e-9 - IOFF * TREF), abs=0.5)


def test_ratios_state_current_and_frequency():
    result = figures(loop_table())
    assert result["ratio"].tolist() == RATIOS
    assert result["state"] == pytest.approx({"fine": 0.59, "tune": 0.63, "cp": 0.6, "c2": 0.595})
    assert result["loop_ma"] == pytest.approx(3.2)
    assert result["macro_ma"] == pytest.approx(17.4)
    assert abs(result["freq_error_khz"]) < 1.0


def test_constant_vco_has_no_phase_residual():
    assert figures(loop_table())["vco_ps"] == pytest.approx(np.zeros(6), abs=0.05)


def test_vco_phase_bump_lands_in_its_cycle():
    bump = 0.01
    result = figures(loop_table(bump_cycles=bump))
    cumulative = np.array([0, 0, 0, bump, bump, bump, bump])
    slope = np.polyfit(np.arange(7), cumulative, 1)[0]
    expected = 1e12 * (np.diff(cumulative) - slope) / (2 * F_OUT)
    assert expected[2] == pytest.approx(1e12 * bump * 6 / 7 / (2 * F_OUT), rel=0.2)
    assert result["vco_ps"] == pytest.approx(expected, abs=0.05)
    assert int(np.argmax(result["vco_ps"])) == 2


# -----------------------------------------------------------------------------
# A loop that does not work
# -----------------------------------------------------------------------------

def test_pump_of_wrong_sign_fails():
    with pytest.raises(LoopFailed, match="wrong sign"):
        figures(loop_table(pump_sign=-1.0))


def test_divider_off_the_modulator_fails():
    logged = list(RATIOS)
    logged[3] = 14
    with pytest.raises(LoopFailed, match="divides by"):
        figures(loop_table(logged=logged))


def test_divider_without_the_load_latency_fails():
    # each ratio used in the division that its own edge starts
    with pytest.raises(LoopFailed, match="divides by"):
        figures(loop_table(logged=[13] + RATIOS))


def test_pump_current_still_moving_fails():
    table = loop_table()
    # the pulse current grows by 3% over the window, as a slow bias would
    pulsing = table["i_pump"] > 0
    table["i_pump"][pulsing] *= 1 + 0.03 * (table["time"][pulsing] - FIRST) / (6 * TREF)
    with pytest.raises(LoopFailed, match="not settled"):
        figures(table)


def test_clock_short_of_the_rail_fails():
    with pytest.raises(LoopFailed, match="clk swings"):
        figures(loop_table(clk_high=0.7))


def test_missing_column_fails():
    table = loop_table()
    del table["i_pump"]
    with pytest.raises(WaveformError, match="i_pump"):
        figures(table)


def test_garbled_table_fails():
    with pytest.raises(WaveformError):
        read_table(CASES / "garbled.txt")


def test_command_line_fails_without_figures(tmp_path, capsys):
    status = main([str(CASES / "garbled.txt"), "--out", str(tmp_path / "cycles.txt"),
                   "--vdd", "1.2"])
    assert status == 1
    assert "=" not in capsys.readouterr().out
    assert not (tmp_path / "cycles.txt").exists()


# -----------------------------------------------------------------------------
# Per-cycle tables and their comparison
# -----------------------------------------------------------------------------

def test_cycle_table_round_trip(tmp_path):
    result = figures(loop_table())
    path = tmp_path / "cycles.txt"
    write_cycles(path, result, F_OUT, "typical")
    table = read_cycles(path)
    assert table["cycle"].tolist() == [1, 2, 3, 4, 5, 6]
    assert table["ratio"].tolist() == RATIOS
    assert table["phase_ps"] == pytest.approx(result["phase_ps"], abs=1e-3)


def test_compare_finds_each_column_worst_cycle():
    ours = read_cycles(CASES / "transistors.txt")
    theirs = read_cycles(CASES / "model.txt")
    result = compare(ours, theirs, {"charge_fc": 2.5, "phase_ps": 12.0, "vco_ps": 1.0})
    assert result["charge_fc"] == (pytest.approx(3.0), 2, False)
    assert result["phase_ps"] == (pytest.approx(11.0), 4, True)
    assert result["vco_ps"] == (pytest.approx(2.0), 4, False)


def test_compare_is_the_same_in_both_orders():
    ours = read_cycles(CASES / "transistors.txt")
    theirs = read_cycles(CASES / "model.txt")
    tolerances = {"charge_fc": 5.0, "phase_ps": 5.0, "vco_ps": 5.0}
    assert compare(ours, theirs, tolerances) == compare(theirs, ours, tolerances)


def test_compare_refuses_other_ratios_and_missing_columns():
    ours = read_cycles(CASES / "transistors.txt")
    theirs = read_cycles(CASES / "model.txt")
    other = dict(theirs, ratio=theirs["ratio"] + 1)
    with pytest.raises(WaveformError, match="ratios"):
        compare(ours, other, {"charge_fc": 1.0})
    with pytest.raises(WaveformError, match="no column"):
        compare(ours, theirs, {"gain": 1.0})


def test_cycle_table_without_columns_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("cycle ratio charge_fc\n1 152 3.0\n")
    with pytest.raises(WaveformError, match="lacks a column"):
        read_cycles(path)


# -----------------------------------------------------------------------------
# Start state for the model
# -----------------------------------------------------------------------------

def test_begin_counts_output_cycles_to_the_first_fb_edge(tmp_path):
    result = figures(loop_table())
    # half a period before FIRST to the fb edge LEAD before it
    assert result["begin"]["to_fb"] == pytest.approx(F_OUT * (TREF / 2 - LEAD), abs=1e-3)
    assert result["begin"]["tune"] == pytest.approx(0.63)
    path = tmp_path / "cycles.txt"
    write_cycles(path, result, F_OUT, "typical")
    assert read_begin(path) == pytest.approx(result["begin"], abs=1e-8)


def test_pump_busy_at_the_start_fails():
    table = loop_table()
    table["i_pump"][np.abs(table["time"] - (FIRST - TREF / 2)) < 1e-9] = ICP
    with pytest.raises(LoopFailed, match="not idle"):
        figures(table)


def test_missing_or_garbled_start_fails(tmp_path):
    path = tmp_path / "cycles.txt"
    write_cycles(path, figures(loop_table()), F_OUT, "typical")
    text = path.read_text()
    path.write_text(text.replace("# begin to_fb", "# begin to_fb_x"))
    with pytest.raises(WaveformError, match="garbled"):
        read_begin(path)
    path.write_text("\n".join(line for line in text.split("\n") if "begin cp" not in line))
    with pytest.raises(WaveformError, match="cp"):
        read_begin(path)
    path.write_text(text.replace("# begin c2 ", "# begin c2 x"))
    with pytest.raises(WaveformError):
        read_begin(path)
