# =============================================================================
# test_loop_filter_sizing.py  Tests of the loop filter's sizing script
# =============================================================================

import math
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

from loop_filter_sizing import crossover, design  # noqa: E402


def second_order(b, fc=100e3, icp=40e-6, kf=50e6):
    """A type-II filter with its third pole pushed out of the way."""
    filt = design(icp, kf, fc, b, f3=1e12, c3=1e-18)
    return filt, icp, kf


# -----------------------------------------------------------------------------
# Known answers of the plain type-II loop
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("b", [4.0, 10.0, 35.0])
def test_crossover_and_margin_of_type_two_loop(b):
    filt, icp, kf = second_order(b)
    fc, pm = crossover(filt, icp, kf)
    assert fc == pytest.approx(100e3, rel=0.01)
    expected = math.degrees(math.atan(math.sqrt(b)) - math.atan(1 / math.sqrt(b)))
    assert pm == pytest.approx(expected, abs=0.3)


def test_crossover_scales_with_pump_current():
    filt, icp, kf = second_order(35.0)
    low, _ = crossover(filt, icp, kf)
    high, _ = crossover(filt, 2 * icp, kf)
    assert 1.6 < high / low < 2.1


# -----------------------------------------------------------------------------
# Third pole and the slow path's zero each take margin
# -----------------------------------------------------------------------------

def test_third_pole_and_zero_lower_the_margin():
    icp, kf = 40e-6, 50e6
    plain = design(icp, kf, 100e3, 35.0, f3=1e12, c3=1e-18)
    third = design(icp, kf, 100e3, 35.0, f3=500e3, c3=2e-12)
    _, pm_plain = crossover(plain, icp, kf)
    _, pm_third = crossover(third, icp, kf)
    _, pm_zero = crossover(third, icp, kf, fz=3e3)
    assert pm_plain - pm_third == pytest.approx(math.degrees(math.atan(0.2)), abs=3)
    assert pm_third - pm_zero == pytest.approx(math.degrees(math.atan(0.03)), abs=0.5)


# -----------------------------------------------------------------------------
# A loop that never crosses unity is an error
# -----------------------------------------------------------------------------

def test_no_crossing_fails():
    filt, _, kf = second_order(35.0)
    with pytest.raises(ValueError):
        crossover(filt, 0.0, kf)
