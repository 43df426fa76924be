# =============================================================================
# test_synth_model.py  Tests of the loop model's parameter extraction
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from model_caps import ExtractionFailed, read_rows  # noqa: E402
from synth_loop import Filter  # noqa: E402
from synth_model import (BenchFailed, band_step, fast_gear, figures, fit_filter, gear_cycles, pump_rows, wide_gear,  # noqa: E402
                         hermite_points, lo_body, macro_density, outer_points, runs_deck, table_name)

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "synth_model"
DRAWN = Filter(c1=6.21e-12, r2=46.9e3, c2=211.2e-12, r3=114e3, c3=2.17e-12)


def rows_of(filt, freqs):
    """Filter deck rows of a known network: f, then cp, the R2-C2 node and
    vfine for 1 A into cp, each as re, im."""
    rows = []
    for f in freqs:
        s = 2j * np.pi * f
        cp = 1 / (s * filt.c1 + 1 / (filt.r2 + 1 / (s * filt.c2)) + 1 / (filt.r3 + 1 / (s * filt.c3)))
        c2 = cp / (1 + s * filt.r2 * filt.c2)
        fine = cp / (1 + s * filt.r3 * filt.c3)
        rows.append((f, cp.real, cp.imag, c2.real, c2.imag, fine.real, fine.imag))
    return rows


# -----------------------------------------------------------------------------
# Filter fit
# -----------------------------------------------------------------------------

def test_fit_recovers_a_known_filter():
    filt, error = fit_filter(rows_of(DRAWN, np.logspace(2, 7, 26)))
    for name in ("c1", "r2", "c2", "r3", "c3"):
        assert getattr(filt, name) == pytest.approx(getattr(DRAWN, name), rel=1e-6)
    assert error < 1e-6


def test_fit_of_swapped_resistors_gives_them_back_swapped():
    swapped = Filter(c1=DRAWN.c1, r2=DRAWN.r3, c2=DRAWN.c2, r3=DRAWN.r2, c3=DRAWN.c3)
    filt, _ = fit_filter(rows_of(swapped, np.logspace(2, 7, 26)))
    assert filt.r2 == pytest.approx(DRAWN.r3, rel=1e-6)
    assert filt.r3 == pytest.approx(DRAWN.r2, rel=1e-6)


def test_fit_of_the_typical_run():
    text = (CASES / "filter_typical.log").read_text()
    count = int(figures(text, ["filter_ac_rows"])["filter_ac_rows"])
    filt, error = fit_filter(read_rows(text, "filter_ac", count, 7))
    assert filt.c1 * 1e12 == pytest.approx(6.2, rel=0.1)
    assert filt.r2 * 1e-3 == pytest.approx(46.9, rel=0.1)
    assert filt.c2 * 1e12 == pytest.approx(211.2, rel=0.1)
    assert filt.r3 * 1e-3 == pytest.approx(114.0, rel=0.1)
    assert filt.c3 * 1e12 == pytest.approx(2.2, rel=0.15)
    assert error < 2.0


def test_fit_needs_rows():
    with pytest.raises(BenchFailed):
        fit_filter(rows_of(DRAWN, [1e3, 1e4]))


def test_fit_rejects_a_row_that_is_not_a_number():
    rows = rows_of(DRAWN, np.logspace(2, 7, 26))
    rows[5] = (rows[5][0], float("nan")) + rows[5][2:]
    with pytest.raises(BenchFailed):
        fit_filter(rows)


def test_garbled_filter_log_fails():
    text = (CASES / "filter_garbled.log").read_text()
    with pytest.raises(ExtractionFailed):
        read_rows(text, "filter_ac", 26, 7)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_missing_figure_fails():
    with pytest.raises(ExtractionFailed):
        figures("pump_up_ua = 43.1\n", ["pump_up_ua", "pump_dn_ua"])


@pytest.mark.parametrize("value", ["nan", "inf", "4.3e1x"])
def test_figure_that_is_not_a_finite_number_fails(value):
    with pytest.raises((ExtractionFailed, BenchFailed)):
        figures(f"pump_up_ua = {value}\n", ["pump_up_ua"])


def test_last_printed_figure_counts():
    assert figures("a = 1\na = 2\n", ["a"]) == {"a": 2.0}


# -----------------------------------------------------------------------------
# Macro parameters
# -----------------------------------------------------------------------------

def test_pair_gives_centre_and_slope():
    (v, f, k), = hermite_points({0.6: (2452.0, 2447.0)}, 0.05)
    assert (v, f, k) == (0.6, pytest.approx(2449.5e6), pytest.approx(-50e6))


@pytest.mark.parametrize("codes, expected", [((2586e6, 2449e6, 2345e6), 137e6 / 8),
                                             ((2570e6, 2449e6, 2300e6), 149e6 / 7)])
def test_band_step_takes_the_larger_half(codes, expected):
    assert band_step(*codes) == pytest.approx(expected)


def test_band_out_of_order_fails():
    with pytest.raises(BenchFailed):
        band_step(2345e6, 2449e6, 2586e6)


def test_macro_noise_falls_as_one_over_f_squared_without_a_gate_shape():
    terms = {"leeson": -121.0, "gate": -118.0, "band": -150.0}
    flat = {1e3: 5.0, 1e7: 5.0}
    density, corner = macro_density(terms, flat)
    total = 10 * np.log10(sum(10 ** (value / 10) for value in terms.values()))
    assert float(density(1e6)) == pytest.approx(total, abs=1e-9)
    assert float(density(1e5)) == pytest.approx(total + 20, abs=1e-9)
    assert corner is None


def test_macro_noise_follows_the_gate_shape():
    terms = {"leeson": -200.0, "gate": -118.0, "band": -200.0}
    rising = {1e4: 100.0, 1e6: 1.0}
    density, corner = macro_density(terms, rising)
    # the gate's FM density is 10 times higher at 100 kHz, on top of 20 dB
    assert float(density(1e5)) == pytest.approx(-118.0 + 20 + 10, abs=0.01)
    assert corner == pytest.approx(5e5, rel=0.05)


def test_deck_runs_the_lo_body_once_a_setting():
    text = runs_deck("* header", "cells.spice", lo_body(), 8, [(0.25, 0.6), (0.35, 0.6), (0.1, 0.6)])
    control = text[text.index(".control"):text.index(".endc")]
    assert control.count("tran 1p 18n 0 2p") == 3
    assert control.count("tran 1p 5n 0 2p") == 1
    assert [table_name(index) for index in range(3)] == ["lo.txt", "lo_b.txt", "lo_c.txt"]
    order = [control.index(name) for name in ("wrdata lo.txt", "alterparam vfine_v = 0.35", "wrdata lo_b.txt",
                                              "alterparam vfine_v = 0.1", "wrdata lo_c.txt")]
    assert order == sorted(order)
    assert ".param vfine_v = 0.25" in text


@pytest.mark.parametrize("outer", [{0.3: 0.1}, {0.9: 1.1}])
def test_outer_point_takes_the_chord_to_the_nearer_run(outer):
    runs = {0.3: (2463.0, 2460.5, 2466.0), 0.9: (2437.5, 2434.5, 2431.5)}
    (v, f, k), = outer_points(runs, outer, 0.05)
    (point, far), = outer.items()
    assert v == far
    assert f == pytest.approx(runs[point][2] * 1e6)
    assert k == pytest.approx(-20e6)


# -----------------------------------------------------------------------------
# Fast gear
# -----------------------------------------------------------------------------

def test_gear_count_is_read_from_the_sequencer():
    text = "  localparam logic [8:0] FOLLOW_WAIT = 9'd4;\n  localparam logic [8:0] GEAR_WAIT   = 9'd240;  // 15 us\n"
    assert gear_cycles(text) == 240


@pytest.mark.parametrize("text", ["", "  localparam logic [8:0] GEAR_WAIT = 9'hF0;\n",
                                  "  localparam logic [8:0] GEAR_WAIT = 9'd240;\n  localparam logic [8:0] GEAR_WAIT = 9'd80;\n"])
def test_missing_or_garbled_gear_count_fails(text):
    with pytest.raises(BenchFailed):
        gear_cycles(text)


def test_model_and_logic_bench_switch_at_one_count():
    count = gear_cycles((ROOT / "rtl" / "raglo_synth_ctl.sv").read_text())
    bench = (ROOT / "benches" / "synth_logic_tb.sv").read_text()
    assert f"localparam int  GEAR_CYCLES = {count};" in bench


def test_fast_gear_takes_the_fast_figures():
    slow = {"slow_f_int_hz": 114.0, "slow_fast_f_int_hz": 1222.0, "slow_fast_source_na": 57.3, "slow_fast_sink_na": -59.7}
    gear = fast_gear(slow, 240)
    assert (gear.cycles, gear.f_int) == (240, 1222.0)
    assert gear.source == pytest.approx(57.3e-9)
    assert gear.sink == pytest.approx(-59.7e-9)


def test_fast_gear_slower_than_the_locked_one_fails():
    slow = {"slow_f_int_hz": 1222.0, "slow_fast_f_int_hz": 114.0, "slow_fast_source_na": 57.3, "slow_fast_sink_na": -59.7}
    with pytest.raises(BenchFailed):
        fast_gear(slow, 240)


# -----------------------------------------------------------------------------
# Wide gear
# -----------------------------------------------------------------------------

WIDE = Filter(c1=6.25e-12, r2=16.07e3, c2=211.3e-12, r3=39.2e3, c3=2.26e-12)
SWEEP = np.array([[0.1 * index, 300.0 + index, 290.0 + index, -15.0] for index in range(11)])


def pump_figures(**changes):
    pump = {"pump_up_ua": 43.18, "pump_dn_ua": 43.16, "pump_wide_up_ua": 378.6, "pump_wide_dn_ua": 361.6,
            "pump_wide_idle_ua": -15.49, "pump_fall_fc": 118.0}
    pump.update(changes)
    return pump


def test_wide_gear_takes_the_gear_high_figures():
    gear = wide_gear(fast_gear({"slow_f_int_hz": 114.0, "slow_fast_f_int_hz": 650.0, "slow_fast_source_na": 31.0,
                                "slow_fast_sink_na": -33.0}, 360), pump_figures(), DRAWN, WIDE, SWEEP)
    assert (gear.cycles, gear.f_int) == (360, 650.0)
    assert gear.up == pytest.approx(378.6e-6)
    assert gear.dn == pytest.approx(361.6e-6)
    assert gear.idle == pytest.approx(-15.49e-6)
    assert gear.step == pytest.approx((118e-15, 0.0, 0.0))
    assert gear.filt == pytest.approx((6.25e-12, 16.07e3, 211.3e-12, 39.2e3, 2.26e-12))
    assert gear.pump_curve[1][3] == pytest.approx(303e-6)
    assert gear.pump_curve[2][3] == pytest.approx(293e-6)


def test_wide_gear_keeps_up_and_dn_apart():
    base = fast_gear({"slow_f_int_hz": 114.0, "slow_fast_f_int_hz": 650.0, "slow_fast_source_na": 31.0,
                      "slow_fast_sink_na": -33.0}, 360)
    swapped = wide_gear(base, pump_figures(pump_wide_up_ua=361.6, pump_wide_dn_ua=378.6), DRAWN, WIDE, SWEEP)
    assert (swapped.up, swapped.dn) == (pytest.approx(361.6e-6), pytest.approx(378.6e-6))


@pytest.mark.parametrize("changes", [{"pump_wide_up_ua": 40.0}, {"pump_wide_dn_ua": 43.0}])
def test_wide_gear_without_a_wider_pump_fails(changes):
    base = fast_gear({"slow_f_int_hz": 114.0, "slow_fast_f_int_hz": 650.0, "slow_fast_source_na": 31.0,
                      "slow_fast_sink_na": -33.0}, 360)
    with pytest.raises(BenchFailed):
        wide_gear(base, pump_figures(**changes), DRAWN, WIDE, SWEEP)


@pytest.mark.parametrize("resistor", ["r2", "r3"])
def test_wide_gear_without_a_lower_resistor_fails(resistor):
    base = fast_gear({"slow_f_int_hz": 114.0, "slow_fast_f_int_hz": 650.0, "slow_fast_source_na": 31.0,
                      "slow_fast_sink_na": -33.0}, 360)
    wide = Filter(**{**WIDE.__dict__, resistor: getattr(DRAWN, resistor)})
    with pytest.raises(BenchFailed):
        wide_gear(base, pump_figures(), DRAWN, wide, SWEEP)


def test_pump_rows_read_the_wide_sweep():
    text = "\n".join(f"pump_wide_sweep_{index} = {0.1 * index:g} {300 + index} {290 + index} -15"
                     for index in range(11))
    sweep = pump_rows(text, "pump_wide_sweep")
    assert sweep.shape == (11, 4)
    assert sweep[10, 1] == pytest.approx(310.0)


@pytest.mark.parametrize("bad", ["nan", "garbled"])
def test_pump_rows_with_a_bad_value_fail(bad):
    lines = [f"pump_wide_sweep_{index} = {0.1 * index:g} 300 290 -15" for index in range(11)]
    lines[4] = f"pump_wide_sweep_4 = 0.4 {bad} 290 -15"
    with pytest.raises((BenchFailed, ExtractionFailed)):
        pump_rows("\n".join(lines), "pump_wide_sweep")


def test_pump_rows_missing_a_row_fail():
    text = "\n".join(f"pump_wide_sweep_{index} = {0.1 * index:g} 300 290 -15" for index in range(10))
    with pytest.raises(ExtractionFailed):
        pump_rows(text, "pump_wide_sweep")
