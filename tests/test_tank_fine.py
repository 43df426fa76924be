# =============================================================================
# test_tank_fine.py  Tests of the fine tuning figures
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from tank_fine import fine_figures  # noqa: E402

# A curve with 60 MHz/V about 0.6 V and unequal half-spans
FINE  = {0.3: 2468.0, 0.5: 2448.0, 0.6: 2442.0, 0.7: 2436.0, 0.9: 2421.0}
REACH = {0: 2490.0, 15: 2400.0}


def test_known_curve():
    figures = fine_figures(FINE, REACH)
    assert figures["fine_kvco_mhz_v"] == pytest.approx(60.0)
    assert figures["fine_up_mhz"] == pytest.approx(26.0)
    assert figures["fine_down_mhz"] == pytest.approx(21.0)
    assert figures["reach_high_mhz"] == 2490.0
    assert figures["reach_low_mhz"] == 2400.0


def test_rising_curve_gives_negative_figures():
    rising = {v: 2 * 2442.0 - f for v, f in FINE.items()}
    figures = fine_figures(rising, REACH)
    assert figures["fine_kvco_mhz_v"] == pytest.approx(-60.0)
    assert figures["fine_up_mhz"] == pytest.approx(-26.0)


def test_reach_codes_not_swapped():
    figures = fine_figures(FINE, {0: 2400.0, 15: 2490.0})
    assert figures["reach_high_mhz"] == 2400.0
    assert figures["reach_low_mhz"] == 2490.0


@pytest.mark.parametrize("drop", [0.3, 0.9, 0.5])
def test_missing_fine_point_fails(drop):
    partial = {v: f for v, f in FINE.items() if v != drop}
    with pytest.raises(ValueError):
        fine_figures(partial, REACH)


def test_missing_reach_code_fails():
    with pytest.raises(ValueError):
        fine_figures(FINE, {0: 2490.0})
