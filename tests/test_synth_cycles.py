# =============================================================================
# test_synth_cycles.py  Tests of the loop model's per-cycle run
# =============================================================================

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from synth_agree import read_begin  # noqa: E402
from synth_cycles import (CycleRun, CyclesFailed, Parameters, anchor_from_log, charge, main,  # noqa: E402
                          model_cycles, parameters, tolerances)
from synth_lock import Curve, LockRun, LockSetup, Mash  # noqa: E402

CASES  = Path(__file__).resolve().parent / "cases" / "synth_cycles"
PERIOD = 62.5e-9
FILTER = (6.26e-12, 46.9e3, 211.2e-12, 114.9e3, 2.2e-12)
F_INT  = 152 * 16e6          # a whole ratio, so that fb keeps its lead
UP, DN, IDLE, OVERLAP = 42e-6, 38e-6, -2e-6, 2e-9


def flat_setup():
    """A loop whose frequency does not move with its tuning nodes."""
    flat = Curve([(0.3, 0.0, -1.0), (0.9, 0.0, -1.0)])
    return LockSetup(filt=FILTER, up=UP, dn=DN, idle=IDLE, overlap=OVERLAP, fine=flat, coarse=flat, vset=0.6,
                     f_int=100.0, slow_cap=100e-12, slow_source=5e-9, slow_sink=-5e-9)


def begin_at(lead, f=F_INT):
    """Idle state half a period before the first reference edge, with fb
    lead ahead of it."""
    return {"cp": 0.6, "c2": 0.6, "fine": 0.6, "tune": 0.6, "to_fb": f * (PERIOD / 2 - lead)}


def flat_cycles(lead, f=F_INT, count=6):
    params = Parameters(flat_setup(), OVERLAP, OVERLAP, 0.0)
    return model_cycles(params, begin_at(lead, f), [152] * count, (0.6, 0.6, f), f_channel=f)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_leading_fb_sources_its_lead_and_overlap():
    result = flat_cycles(3e-9)
    # up for the lead and the overlap, dn for the overlap, the sink all period
    expected = 1e15 * (UP * 5e-9 - DN * 2e-9 + IDLE * PERIOD)
    assert expected == pytest.approx(9.0)
    assert result["charge_fc"] == pytest.approx([expected] * 6, abs=0.01)
    assert result["phase_ps"] == pytest.approx([-3000.0] * 6, abs=0.1)
    assert result["vco_ps"] == pytest.approx([0.0] * 6, abs=0.01)


def test_lagging_fb_sinks_its_lag_and_overlap():
    result = flat_cycles(-3e-9)
    expected = 1e15 * (UP * 2e-9 - DN * 5e-9 + IDLE * PERIOD)
    assert expected == pytest.approx(-231.0)
    assert result["charge_fc"] == pytest.approx([expected] * 6, abs=0.01)
    assert result["phase_ps"] == pytest.approx([3000.0] * 6, abs=0.1)


def test_frequency_offset_drifts_the_phase_but_not_the_increments():
    f = F_INT + 1e6
    params = Parameters(flat_setup(), OVERLAP, OVERLAP, 0.0)
    result = model_cycles(params, begin_at(3e-9, f), [152] * 6, (0.6, 0.6, f), f_channel=F_INT)
    drift = 152 / f - PERIOD
    assert drift * 1e12 == pytest.approx(-25.7, abs=0.1)
    assert np.diff(result["phase_ps"]) == pytest.approx([drift * 1e12] * 5, abs=0.05)
    assert result["vco_ps"] == pytest.approx([0.0] * 6, abs=0.01)


def test_vco_increment_follows_a_charge_on_the_fine_node():
    fine = Curve([(0.3, 15e6, -50e6), (0.6, 0.0, -50e6), (0.9, -15e6, -50e6)])
    setup = flat_setup()
    setup.fine = fine
    params = Parameters(setup, OVERLAP, OVERLAP, 0.0)
    result = model_cycles(params, begin_at(3e-9), [152] * 6, (0.6, 0.6, F_INT), f_channel=F_INT)
    # each cycle's net charge raises vfine and slows the VCO, so the later
    # increments fall below the ramp and the earlier rise above it
    assert result["vco_ps"][0] > 0 > result["vco_ps"][-1]
    assert abs(np.sum(result["vco_ps"])) < 1e-3 + 0.1 * np.max(np.abs(result["vco_ps"]))


def test_charge_of_segments():
    segments = [(0.0, 1e-9, 1e-6), (1e-9, 3e-9, -2e-6)]
    assert charge(segments, 0.5e-9, 2e-9) == pytest.approx(0.5e-15 - 2e-15)
    assert charge(segments, 5e-9, 6e-9) == 0.0


def test_start_at_vset_repeats_the_lock_engine():
    setup = flat_setup()
    setup.fine = Curve([(0.3, 15e6, -40e6), (0.6, 0.0, -50e6), (0.9, -14e6, -35e6)])
    setup.coarse = Curve([(0.2, 100e6, -260e6), (0.6, 0.0, -248e6), (1.0, -90e6, -220e6)])
    residual = 300e3
    lock = LockRun(setup, 2442e6, residual).run(20.5 * PERIOD)

    mash = Mash(152, 40960)
    first = mash.next()
    ratios = [mash.next() for _ in range(19)]
    begin = {"cp": 0.6, "c2": 0.6, "fine": 0.6, "tune": 0.6, "to_fb": first}
    engine = CycleRun(setup, (0.6, 0.6, 2442e6 + residual), ratios)
    refs, fbs, _, _ = engine.cycles(begin, 19, first_ref=PERIOD)
    pairs = 18
    assert fbs[:pairs] - refs[:pairs] == pytest.approx(lock.errors[:pairs], abs=1e-15)


# -----------------------------------------------------------------------------
# Parameters and tolerances
# -----------------------------------------------------------------------------

def runs():
    return json.loads((CASES / "runs.json").read_text())


def test_parameters_from_the_block_runs():
    params = parameters(runs())
    setup = params.setup
    assert setup.up == pytest.approx(43.179e-6, rel=1e-4)
    assert setup.idle == pytest.approx(-1.7743e-6, rel=1e-4)
    assert setup.overlap == pytest.approx(2.3571e-9, rel=1e-4)
    assert setup.slow_sink == pytest.approx(-5.2855e-9, rel=1e-4)
    assert float(setup.fine.slope(0.6)) == pytest.approx(-50e6, rel=1e-6)
    assert float(setup.coarse.slope(0.6)) == pytest.approx(-248e6, rel=1e-6)
    assert setup.vset == pytest.approx(0.60086, rel=1e-4)


@pytest.mark.parametrize("breach", ["pfd", "fine", "sweep"])
def test_missing_block_figure_fails(breach):
    found = runs()
    if breach == "pfd":
        found["outputs"]["pfd"] = "pfd_up_overlap_ns = 2.3\n"
    elif breach == "fine":
        del found["fine"]["0.9"]
    else:
        found["outputs"]["pump"] = found["outputs"]["pump"].replace("pump_sweep_7 = 0.7", "pump_sweep_7 = x")
    with pytest.raises(Exception):
        parameters(found)


def test_rising_tuning_curve_fails():
    found = runs()
    found["fine"]["0.6"] = [2446.6, 2451.6]
    with pytest.raises(CyclesFailed, match="not negative"):
        parameters(found)


def test_tolerances_add_their_terms():
    setup = flat_setup()
    setup.fine = Curve([(0.3, 15e6, -50e6), (0.6, 0.0, -50e6), (0.9, -15e6, -50e6)])
    params = Parameters(setup, 2.0e-9, 2.1e-9, 0.0)
    terms, charge_tol, vco_tol = tolerances(params, 6, f_channel=2442e6)
    icp = 40e-6
    assert terms["overlap"] == pytest.approx(1e15 * icp * 0.1e-9)
    assert terms["front"] == pytest.approx(1e15 * icp * 14e-12)
    assert terms["slope"] == pytest.approx(1e15 * icp * 0.023 * 18e6 / 2442e6 * 5.5 * PERIOD)
    lead = 2e-6 / icp * PERIOD + 2 / 2442e6
    assert terms["current"] == pytest.approx(1e15 * 0.02 * icp * lead)
    assert charge_tol == pytest.approx(sum(terms.values()))
    per_coulomb = 50e6 / (FILTER[0] + FILTER[4]) * PERIOD / 2442e6
    expected = 1e12 * per_coulomb * (charge_tol * 1e-15 + 0.031 * icp * lead)
    assert vco_tol == pytest.approx(expected)
    assert 1e12 * per_coulomb * 1e-15 == pytest.approx(0.1513, abs=1e-4)


def test_anchor_from_the_loop_log():
    text = 'vset_v              =  5.904894e-01\ntune_open = 6.21e-01 from= 1e-08\nf_open_mhz = 2449.1\n'
    assert anchor_from_log(text) == pytest.approx((0.5904894, 0.621, 2449.1e6))
    with pytest.raises(CyclesFailed, match="f_open_mhz"):
        anchor_from_log(text.replace("f_open_mhz", "f_closed"))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def write_table(path, model, begin):
    lines = ["# transistors"] + [f"# begin {name} {value:.9f}" for name, value in begin.items()]
    lines.append("cycle ratio charge_fc phase_ps vco_ps")
    for k in range(len(model["cycle"])):
        lines.append(f"{k + 1} {int(model['ratio'][k])} {model['charge_fc'][k]:.4f} "
                     f"{model['phase_ps'][k]:.4f} {model['vco_ps'][k]:.4f}")
    path.write_text("\n".join(lines) + "\n")


def loop_log(path):
    path.write_text("vset_v = 0.6009\ntune_open = 0.6009\nf_open_mhz = 2449.0\n")


def test_model_against_its_own_table_agrees(tmp_path, capsys):
    params = parameters(runs())
    begin = {"cp": 0.601, "c2": 0.6009, "fine": 0.6009, "tune": 0.63, "to_fb": 18.4}
    ratios = [153, 152, 151, 155, 150, 154]
    model = model_cycles(params, begin, ratios, (0.6009, 0.6009, 2449.0e6))
    write_table(tmp_path / "cycles.txt", model, begin)
    assert read_begin(tmp_path / "cycles.txt") == pytest.approx(begin)
    loop_log(tmp_path / "loop.log")
    status = main(["--runs", str(CASES / "runs.json"), "--cycles", str(tmp_path / "cycles.txt"),
                   "--loop-log", str(tmp_path / "loop.log")])
    out = capsys.readouterr().out
    assert status == 0
    assert "charge_deviation_fc = 0.0000" in out
    assert "agrees with" in out


def test_shifted_table_departs(tmp_path, capsys):
    params = parameters(runs())
    begin = {"cp": 0.601, "c2": 0.6009, "fine": 0.6009, "tune": 0.63, "to_fb": 18.4}
    model = model_cycles(params, begin, [153, 152, 151, 155, 150, 154], (0.6009, 0.6009, 2449.0e6))
    model["charge_fc"] = model["charge_fc"] * 2
    write_table(tmp_path / "cycles.txt", model, begin)
    loop_log(tmp_path / "loop.log")
    main(["--runs", str(CASES / "runs.json"), "--cycles", str(tmp_path / "cycles.txt"),
          "--loop-log", str(tmp_path / "loop.log")])
    assert "departs from" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_begin"])
def test_missing_or_garbled_table_fails(tmp_path, capsys, damage):
    path = tmp_path / "cycles.txt"
    if damage == "garbled":
        path.write_text("# begin cp 0.6\ncycle ratio charge_fc phase_ps vco_ps\n1 152 x 2 3\n")
    elif damage == "no_begin":
        path.write_text("cycle ratio charge_fc phase_ps vco_ps\n1 152 1 2 3\n")
    loop_log(tmp_path / "loop.log")
    status = main(["--runs", str(CASES / "runs.json"), "--cycles", str(path), "--loop-log", str(tmp_path / "loop.log")])
    assert status == 1
    assert "synth_cycles:" in capsys.readouterr().out
