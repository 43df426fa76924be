# =============================================================================
# test_synth_loop.py  Tests of the loop's margin, noise sum and spur
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from loop_filter_sizing import transimpedance  # noqa: E402
from synth_loop import (Filter, Loop, LoopError, Sources, crossover, integrate_deg, loglog,  # noqa: E402
                        modulator_dbc, noise_terms, pump_density, pump_duty, spur_dbc, total_dbc, worst_margin)

N = 152.625
DRAWN = Filter(c1=6.21e-12, r2=46.9e3, c2=211.2e-12, r3=114e3, c3=2.17e-12)


def type_two(b, fc=100e3, icp=40e-6, kf=50e6):
    """A type-II loop designed for crossover fc, its third pole far away."""
    wc = 2 * math.pi * fc
    total = icp * kf * math.sqrt(b) / (N * wc ** 2)
    c1 = total / b
    c2 = total - c1
    filt = Filter(c1=c1, r2=math.sqrt(b) / (wc * c2), c2=c2, r3=1.0, c3=1e-21)
    return Loop(filt, icp, kf, 0.0, 0.0, N)


# -----------------------------------------------------------------------------
# Filter network
# -----------------------------------------------------------------------------

def test_transimpedance_matches_the_closed_form():
    f = np.array([1e3, 3e4, 1e5, 1e6, 1e7])
    ours = DRAWN.transimpedance(2j * np.pi * f)
    plain = transimpedance(f, DRAWN.c1, DRAWN.c2, DRAWN.r2, DRAWN.r3, DRAWN.c3)
    assert np.allclose(ours, plain, rtol=1e-9)


def test_resistor_gains_at_low_frequency_share_by_capacitance():
    s = 2j * np.pi * 1.0
    total = DRAWN.c1 + DRAWN.c2 + DRAWN.c3
    assert abs(DRAWN.resistor_gain(s, "r2")[0]) == pytest.approx(DRAWN.c2 / total, rel=1e-3)
    assert abs(DRAWN.resistor_gain(s, "r3")[0]) == pytest.approx((DRAWN.c1 + DRAWN.c2) / total, rel=1e-3)


def test_unknown_resistor_fails():
    with pytest.raises(LoopError):
        DRAWN.resistor_gain(1j, "r1")


# -----------------------------------------------------------------------------
# Margin and bandwidth
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("b", [4.0, 10.0, 35.0])
def test_type_two_crossover_and_margin(b):
    fc, pm = crossover(type_two(b))
    assert fc == pytest.approx(100e3, rel=0.002)
    expected = math.degrees(math.atan(math.sqrt(b)) - math.atan(1 / math.sqrt(b)))
    assert pm == pytest.approx(expected, abs=0.05)


def test_crossover_follows_pump_current():
    loop = type_two(35.0)
    low, _ = crossover(loop)
    loop.icp *= 2
    high, _ = crossover(loop)
    assert 1.7 < high / low < 2.1


def test_slow_path_zero_takes_margin():
    loop = type_two(35.0)
    fc, plain = crossover(loop)
    loop.kc, loop.f_int = 300e6, 500.0
    assert loop.slow_zero_hz() == pytest.approx(3e3)
    _, with_zero = crossover(loop)
    assert plain - with_zero == pytest.approx(math.degrees(math.atan(3e3 / fc)), abs=0.3)


def test_no_crossing_fails():
    loop = type_two(35.0)
    loop.icp = 0.0
    with pytest.raises(LoopError):
        crossover(loop)


@pytest.mark.parametrize("ends", [{0.3: (80e3, 55.0), 0.9: (120e3, 51.0)},
                                  {0.9: (120e3, 51.0), 0.3: (80e3, 55.0)}])
def test_worst_margin_in_either_order(ends):
    assert worst_margin(ends) == (0.9, 120e3, 51.0)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("terms, expected", [({"a": -100.0, "b": -100.0}, -96.9897),
                                             ({"a": -100.0, "b": -110.0}, -99.5861),
                                             ({"a": -110.0, "b": -100.0}, -99.5861)])
def test_noise_sum_of_two_terms(terms, expected):
    assert total_dbc(terms) == pytest.approx(expected, abs=1e-3)


def test_modulator_noise_at_one_megahertz():
    # (2 pi)^2 / (12 x 16 MHz) x (2 sin(pi / 16))^4
    assert float(modulator_dbc(1e6)) == pytest.approx(-83.219, abs=0.01)


def test_loglog_interpolates_a_power_law():
    density = loglog([(1e5, 1e-4), (1e3, 1.0)])
    assert float(density(1e4)) == pytest.approx(1e-2)
    assert float(density(1e7)) == pytest.approx(1e-4)


@pytest.mark.parametrize("points", [[(1e3, 1.0)], [(1e3, 1.0), (1e4, 0.0)]])
def test_loglog_needs_positive_points(points):
    with pytest.raises(LoopError):
        loglog(points)


def test_integrated_error_of_a_flat_density():
    f = np.logspace(3, 7, 2001)
    # 2 x 1e-10 rad^2/Hz over 10 MHz less 1 kHz
    expected = math.degrees(math.sqrt(2e-10 * (1e7 - 1e3)))
    assert integrate_deg(f, np.full_like(f, -100.0)) == pytest.approx(expected, rel=1e-4)


def flat(value):
    return lambda f: np.full_like(np.asarray(f, dtype=float), value)


def test_pump_noise_in_band_and_vco_noise_out_of_band():
    loop = type_two(35.0, fc=100e3)
    sources = Sources(pump=flat(1e-22), slow=flat(1e-40), vset=flat(1e-40), macro_dbc=flat(-120.0),
                      reference_dbc=-300.0, temp_c=27.0, slow_cap=100e-12)
    low = noise_terms(loop, sources, 1e3)
    # N^2 (2 pi / Icp)^2 S_i / 2 with the loop's full gain
    expected = 10 * math.log10(N ** 2 * (2 * math.pi / 40e-6) ** 2 * 1e-22 / 2)
    assert float(low["pump"][0]) == pytest.approx(expected, abs=0.05)
    high = noise_terms(loop, sources, 50e6)
    assert float(high["macro"][0]) == pytest.approx(-120.0, abs=0.05)
    assert float(low["macro"][0]) < -150.0


# -----------------------------------------------------------------------------
# Lock pulses and spur
# -----------------------------------------------------------------------------

def test_pump_duty_carries_the_offset_sink_on_up():
    t_up, t_dn = pump_duty(40e-6, 40e-6, -2e-6, 2e-9)
    assert t_up == pytest.approx(2e-9 + 2e-6 * 62.5e-9 / 40e-6)
    assert t_dn == pytest.approx(2e-9)


def test_pump_duty_carries_a_source_on_dn():
    t_up, t_dn = pump_duty(40e-6, 40e-6, 1e-6, 2e-9)
    assert t_up == pytest.approx(2e-9)
    assert t_dn == pytest.approx(2e-9 + 1e-6 * 62.5e-9 / 40e-6)


def test_pump_duty_balances_mismatch_over_the_overlap():
    t_up, t_dn = pump_duty(41e-6, 40e-6, 0.0, 2e-9)
    assert t_up == pytest.approx(2e-9)
    assert 41e-6 * t_up - 40e-6 * t_dn == pytest.approx(0.0, abs=1e-22)


def test_spur_of_a_short_pulse():
    loop = Loop(DRAWN, 40e-6, 50e6, 0.0, 0.0, N)
    offset = 1e-6
    width = offset * 62.5e-9 / 40e-6
    w = 2 * math.pi * 16e6
    ripple = 2 * offset * abs(DRAWN.transimpedance(1j * w)[0]) * abs(math.sin(w * width / 2) / (w * width / 2))
    expected = 20 * math.log10(50e6 * ripple / 16e6 / 2)
    assert spur_dbc(loop, 40e-6, 40e-6, width, 0.0) == pytest.approx(expected, abs=0.01)
    assert spur_dbc(loop, 40e-6, 40e-6, 2 * width, 0.0) - expected == pytest.approx(6.02, abs=0.05)


def test_pump_white_noise_scales_with_duty():
    density = pump_density(flat(4e-22), flat(1e-22), flat(0.0), 6.25e-9, 12.5e-9)
    # duty 0.1 and 0.2 of a white excess
    assert float(density(1e5)) == pytest.approx(0.1 * 4e-22 + 0.2 * 1e-22)


def test_pump_slow_noise_scales_with_duty_squared():
    def slow(f):
        return np.where(np.asarray(f) < 1e6, 4e-22, 0.0)
    density = pump_density(slow, flat(0.0), flat(1e-24), 6.25e-9, 0.0)
    assert float(density(1e4)) == pytest.approx(1e-24 + 0.01 * 4e-22)
    assert float(density(5e6)) == pytest.approx(1e-24)
