# =============================================================================
# test_synth_lock.py  Tests of the cycle-by-cycle lock model
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from synth_lock import (Curve, FilterStates, Gear, LockError, LockRun, LockSetup, Mash, channel,  # noqa: E402
                        gear_release, lock_detector, lock_output_time, settle_time)

PERIOD = 62.5e-9
FILTER = (6.21e-12, 46.9e3, 211.2e-12, 114e3, 2.17e-12)


# -----------------------------------------------------------------------------
# Modulator
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("n_frac", [49152, 40960, 16384, 30000])
@pytest.mark.parametrize("dither", [True, False])
def test_mash_mean_is_exact_over_two_to_the_sixteen(n_frac, dither):
    mash = Mash(150, n_frac, dither)
    ratios = np.array([mash.next() for _ in range(65536 + 3)])
    # the first three divisions fill the pipeline after a restart
    assert int(np.sum(ratios[3:] - 150)) == n_frac
    assert ratios[3:].min() - 150 >= -3
    assert ratios[3:].max() - 150 <= 4


def test_mash_without_fraction_holds_the_integer():
    mash = Mash(152, 0, dither=False)
    assert {mash.next() for _ in range(1000)} == {152}


def test_dither_changes_the_sequence():
    plain, dithered = Mash(152, 40960, False), Mash(152, 40960, True)
    assert [plain.next() for _ in range(200)] != [dithered.next() for _ in range(200)]


@pytest.mark.parametrize("f_out, expected", [(2412e6, (150, 49152)), (2442e6, (152, 40960)),
                                             (2484e6, (155, 16384))])
def test_channel_words(f_out, expected):
    assert channel(f_out) == expected


def test_inexact_channel_fails():
    with pytest.raises(LockError):
        channel(2442.0001e6)


# -----------------------------------------------------------------------------
# Tuning curve and filter
# -----------------------------------------------------------------------------

def test_curve_meets_its_points_and_slopes():
    curve = Curve([(0.9, 2428e6, -45e6), (0.3, 2456e6, -26e6), (0.6, 2442e6, -50e6)])
    assert curve(0.6) == pytest.approx(2442e6)
    assert curve(0.3) == pytest.approx(2456e6)
    assert curve.slope(0.6) == pytest.approx(-50e6)
    assert curve.slope(0.9) == pytest.approx(-45e6)
    assert curve(1.0) == pytest.approx(2428e6 - 4.5e6)


def test_curve_of_one_point_fails():
    with pytest.raises(LockError):
        Curve([(0.6, 2442e6, -50e6)])


def test_filter_keeps_the_pumped_charge():
    states = FilterStates(*FILTER)
    c1, _, c2, _, c3 = FILTER
    x0 = np.array([0.6, 0.6, 0.6])
    x = states.states(x0, 40e-6, np.array([3e-9]))[:, 0]
    charge = c1 * (x[0] - 0.6) + c2 * (x[1] - 0.6) + c3 * (x[2] - 0.6)
    assert charge == pytest.approx(40e-6 * 3e-9, rel=1e-9)
    assert x[0] - 0.6 == pytest.approx(40e-6 * 3e-9 / c1, rel=0.02)
    settled = states.states(x, 0.0, np.array([1e-3]))[:, 0]
    assert np.allclose(settled, 0.6 + 40e-6 * 3e-9 / sum((c1, c2, c3)), atol=1e-9)


# -----------------------------------------------------------------------------
# Lock detector and frequency
# -----------------------------------------------------------------------------

def edges(count, skew):
    ref = PERIOD * np.arange(1, count + 1)
    return ref, ref + skew


def test_detector_passes_close_edges_either_side():
    for skew in (1e-9, -3.9e-9):
        ref, fb = edges(100, skew)
        assert lock_detector(ref, fb)[1:].all()


def test_detector_fails_a_wide_pair_either_side():
    for skew in (5e-9, -5e-9):
        ref, fb = edges(100, 0.0)
        fb[40] += skew
        good = lock_detector(ref, fb)
        assert not good[40:42].all()
        assert good[45:].all()


def test_detector_fails_counts_two_apart():
    ref = PERIOD * np.arange(1, 101)
    fb = np.sort(np.concatenate([ref[:50], ref[49:52] + 1e-10, ref[52:]]))
    assert not lock_detector(ref, fb)[50:53].all()


def test_lock_output_after_sixty_four_good_cycles():
    ref = PERIOD * np.arange(1, 201)
    good = np.ones(200, dtype=bool)
    good[:10] = False
    # the 64th good cycle is index 73, then two reference cycles of synchroniser
    assert lock_output_time(ref, good) == pytest.approx(ref[75])
    good[150] = False
    assert lock_output_time(ref, good) is None


def test_lock_output_needs_a_full_run():
    ref = PERIOD * np.arange(1, 71)
    good = np.ones(70, dtype=bool)
    good[10] = False
    assert lock_output_time(ref, good) is None


def test_settle_time_is_the_first_edge_that_stays_inside():
    ref = PERIOD * np.arange(1, 9)
    frequency = 2442e6 + np.array([np.nan, 50e3, -20e3, 5e3, 12e3, -9e3, 3e3, 0.0])
    assert settle_time(ref, frequency, 2442e6) == pytest.approx(ref[5])
    frequency[-1] = 2442e6 - 11e3
    assert settle_time(ref, frequency, 2442e6) is None


# -----------------------------------------------------------------------------
# Whole lock
# -----------------------------------------------------------------------------

def setup():
    fine = Curve([(0.3, 2442e6 + 15e6, -50e6), (0.9, 2442e6 - 15e6, -50e6)])
    coarse = Curve([(0.2, 2442e6 + 100e6, -250e6), (1.0, 2442e6 - 100e6, -250e6)])
    return LockSetup(filt=FILTER, up=43e-6, dn=43e-6, idle=-1.8e-6, overlap=2.4e-9, fine=fine, coarse=coarse,
                     vset=0.6, f_int=114.0, slow_cap=100e-12, slow_source=4.5e-9, slow_sink=-5.3e-9)


@pytest.mark.parametrize("residual", [3e6, -3e6])
def test_small_residual_locks_with_vfine_on_the_right_side(residual):
    result = LockRun(setup(), 2442e6, residual).run(60e-6)
    assert result.lock_time is not None and result.lock_time < 45e-6
    assert result.lock_high < result.lock_time
    # too fast at vset needs vfine up, since the frequency falls as it rises
    assert np.sign(result.vfine[-1] - 0.6) == np.sign(residual)
    assert result.vfine[-1] - 0.6 == pytest.approx(residual / 50e6, rel=0.25)
    # in lock fb leads by the offset sink's charge, 1.8 uA x 62.5 ns / 43 uA
    assert np.median(result.errors[-50:]) == pytest.approx(-1.8e-6 * PERIOD / 43e-6, rel=0.1)


def test_pump_follows_its_curve_at_the_cp_voltage():
    flat = setup()
    curved = setup()
    levels = np.array([0.1, 0.6, 1.1])
    curved.pump_curve = (levels, np.array([30e-6, 43e-6, 43e-6]), np.array([20e-6, 43e-6, 43e-6]),
                         np.full(3, -1.8e-6))
    run_flat, run_curved = LockRun(flat, 2442e6, 0.0), LockRun(curved, 2442e6, 0.0)
    assert run_curved.pump(True, True, 0.6) == pytest.approx(run_flat.pump(True, True, 0.6))
    # pfd up alone drives the pump's dn, which sinks
    assert run_curved.pump(True, False, 0.35) == pytest.approx(-1.8e-6 - 31.5e-6)
    assert run_curved.pump(False, True, 0.35) == pytest.approx(-1.8e-6 + 36.5e-6)


def test_detector_pairs_afresh_after_slipped_cycles():
    ref = PERIOD * np.arange(1, 101)
    fb = np.delete(ref + 1e-9, [30, 31])
    good = lock_detector(ref, fb)
    assert not good[31:34].all()
    assert good[40:].all()


# -----------------------------------------------------------------------------
# Fast gear
# -----------------------------------------------------------------------------

def geared(cycles=40):
    base = setup()
    base.gear = Gear(cycles=cycles, f_int=1140.0, source=60e-9, sink=-50e-9)
    return base


def test_gear_rate_is_its_own_gm_over_c():
    run = LockRun(geared(), 2442e6, 0.0)
    assert run.fast
    # 1 mV is well inside the tanh, so the rate is 2 pi f_int x 1 mV
    assert float(run.slow_rate(0.601)) == pytest.approx(2 * np.pi * 1140.0 * 1e-3, rel=1e-3)
    run.shift(fast=False)
    assert float(run.slow_rate(0.601)) == pytest.approx(2 * np.pi * 114.0 * 1e-3, rel=1e-3)


@pytest.mark.parametrize("fast, top, bottom", [(True, 60e-9, -50e-9), (False, 4.5e-9, -5.3e-9)])
def test_gear_limits_each_way_to_its_own_currents(fast, top, bottom):
    run = LockRun(geared(), 2442e6, 0.0)
    run.shift(fast)
    assert float(run.slow_rate(1.0)) == pytest.approx(top / 100e-12, rel=1e-3)
    assert float(run.slow_rate(0.2)) == pytest.approx(bottom / 100e-12, rel=1e-3)


def test_without_a_gear_the_run_stays_locked_gear():
    run = LockRun(setup(), 2442e6, 0.0)
    assert not run.fast
    assert float(run.slow_rate(0.601)) == pytest.approx(2 * np.pi * 114.0 * 1e-3, rel=1e-3)


@pytest.mark.parametrize("stop_cycles, fast", [(39.5, True), (40.5, False)])
def test_gear_falls_on_its_reference_edge(stop_cycles, fast):
    run = LockRun(geared(40), 2442e6, 1e6)
    run.run(stop_cycles * PERIOD)
    assert run.fast == fast


def test_gear_release_is_the_edge_after_the_count():
    ref = PERIOD * np.arange(1, 101)
    assert gear_release(ref, 40) == pytest.approx(41 * PERIOD)
    assert gear_release(ref, 100) is None
    with pytest.raises(LockError):
        gear_release(ref, -1)


def test_lock_output_waits_for_the_locked_gear():
    result = LockRun(geared(200), 2442e6, 1e6).run(60e-6)
    assert result.lock_high == pytest.approx(201 * PERIOD)
    plain = LockRun(setup(), 2442e6, 1e6).run(60e-6)
    assert plain.lock_high < 150 * PERIOD


# -----------------------------------------------------------------------------
# Wide gear of the pump and filter
# -----------------------------------------------------------------------------

WIDE_FILTER = (6.21e-12, 46.9e3 / 3, 211.2e-12, 114e3 / 3, 2.17e-12)


def widened(cycles=40, step=None, delay=0.0):
    base = geared(cycles)
    base.gear.filt = WIDE_FILTER
    base.gear.up, base.gear.dn, base.gear.idle = 9 * 43e-6, 8 * 43e-6, 9 * -1.8e-6
    base.gear.step, base.gear.delay = step, delay
    return base


def test_wide_pump_drives_until_the_gear_falls():
    run = LockRun(widened(), 2442e6, 0.0)
    # pfd up alone drives the pump's dn, pfd dn alone its up
    assert run.pump(True, False, 0.6) == pytest.approx(9 * -1.8e-6 - 8 * 43e-6)
    assert run.pump(False, True, 0.6) == pytest.approx(9 * -1.8e-6 + 9 * 43e-6)
    run.shift(fast=False)
    assert run.pump(True, False, 0.6) == pytest.approx(-1.8e-6 - 43e-6)
    assert run.pump(False, True, 0.6) == pytest.approx(-1.8e-6 + 43e-6)


def test_wide_filter_holds_until_the_gear_falls():
    run = LockRun(widened(), 2442e6, 0.0)
    x0 = np.array([0.7, 0.6, 0.6])
    wide = run.filter.states(x0, 0.0, np.array([20e-9]))[:, 0]
    run.shift(fast=False)
    locked = run.filter.states(x0, 0.0, np.array([20e-9]))[:, 0]
    # a third of R2 empties C1 into C2 about three times as fast
    assert 0.7 - wide[0] > 2 * (0.7 - locked[0])
    assert wide[1] > locked[1]


@pytest.mark.parametrize("charge", [120e-15, -360e-15])
def test_gear_fall_steps_cp_by_its_charge(charge):
    run = LockRun(widened(step=(charge, 0.0, 0.0)), 2442e6, 0.0)
    assert run.fall_step() == pytest.approx([charge / 6.21e-12, 0.0, 0.0])
    assert LockRun(widened(), 2442e6, 0.0).fall_step() == pytest.approx([0.0, 0.0, 0.0])


@pytest.mark.parametrize("delay, stop_cycles, fast", [(0.0, 40.2, False), (31.25e-9, 40.2, True),
                                                      (31.25e-9, 40.8, False)])
def test_gear_falls_its_delay_after_the_edge(delay, stop_cycles, fast):
    run = LockRun(widened(40, delay=delay), 2442e6, 1e6)
    run.run(stop_cycles * PERIOD)
    assert run.fast == fast
