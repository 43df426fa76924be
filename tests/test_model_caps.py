# =============================================================================
# test_model_caps.py  Tests of the model's characterisation and comparison
# =============================================================================

import math
import sys
from pathlib import Path

import pytest

CASES   = Path(__file__).resolve().parent / "cases" / "model"
SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

from model_bench import worst_error  # noqa: E402
from model_caps import (ExtractionFailed, fundamental, projections, read_figures, read_rows,  # noqa: E402
                        run, run_icarus, wire_capacitance, F_DRIVE)

MODEL_TB = ["rtl/raglo_model.sv", "benches/model_tb.sv"]


def resonance_mhz(c_side_ff, l_side=0.7e-9):
    """Output frequency of the test table's lossless 0.7 nH a side."""
    return 1.0 / (2 * math.pi * math.sqrt(l_side * c_side_ff * 1e-15)) / 2.0 / 1e6


# -----------------------------------------------------------------------------
# Fundamental of a driven side
# -----------------------------------------------------------------------------

def test_fundamental_known_answer():
    # i = G A sin + w C A cos over 10 periods: integrals G A T/2 and w C A T/2
    frequency, amplitude, span = 5e9, 0.4, 2e-9
    omega = 2 * math.pi * frequency
    c, g = 700e-15, -5e-3
    in_phase = omega * c * amplitude * span / 2
    quadrature = g * amplitude * span / 2
    assert fundamental(in_phase, quadrature, amplitude, frequency, span) == pytest.approx((c, g), rel=1e-9)


def test_fundamental_without_drive_fails():
    with pytest.raises(ExtractionFailed):
        fundamental(1e-21, 1e-21, 0.0, 5e9, 2e-9)
    with pytest.raises(ExtractionFailed):
        fundamental(1e-21, 1e-21, 0.4, 5e9, 0.0)


def test_projections_read_an_rc_side(tmp_path):
    # 500 fF and 1 kOhm driven from a grounded sine, as the tank's sides are
    lines = ["* rc side", "vp p 0 sin(0.45 0.4 4.884e9 0 0 0)", "r1 p 0 1k", "c1 p 0 500f",
             f".tran 1p {30 / F_DRIVE:.6g} 0 1p", ".control", f"let w = {2 * math.pi * F_DRIVE:.9g}", "run"]
    lines += projections("side", "vp", 0.4, 20, 30) + [".endc", ".end", ""]
    figures = read_figures(run(tmp_path, "rc", "\n".join(lines)), ["side_qc", "side_qs"])
    c, g = fundamental(figures["side_qc"], figures["side_qs"], 0.4, F_DRIVE, 10 / F_DRIVE)
    assert c == pytest.approx(500e-15, rel=0.01)
    assert g == pytest.approx(1e-3, rel=0.01)


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def test_wire_capacitance_sums_both_levels():
    path = CASES / "wires.spice"
    assert wire_capacitance([(path, "c_wire_p"), (path, "c_wire_clk_p")]) == pytest.approx(25e-15)


def test_wire_capacitance_missing_or_garbled_fails():
    with pytest.raises(ExtractionFailed):
        wire_capacitance([(CASES / "wires.spice", "c_wire_n")])
    with pytest.raises(ExtractionFailed):
        wire_capacitance([(CASES / "wires_garbled.spice", "c_wire_p")])


def test_read_figures_takes_the_last_value():
    text = "q = 9.5\nload = 1.2e-13\nq = 10.25\n"
    assert read_figures(text, ["q", "load"]) == {"q": 10.25, "load": 1.2e-13}


def test_read_figures_missing_or_garbled_fails():
    with pytest.raises(ExtractionFailed):
        read_figures("q = 10\n", ["q", "load"])
    with pytest.raises(ExtractionFailed):
        read_figures("q = 1.2.3\n", ["q"])


def test_read_rows_in_order():
    text = "inductor_1 = 4.1e9 2e-3 -5e-2\ninductor_0 = 4e9 1e-3 -6e-2\n"
    assert read_rows(text, "inductor", 2, 3) == [(4e9, 1e-3, -6e-2), (4.1e9, 2e-3, -5e-2)]


def test_read_rows_missing_short_or_garbled_fails():
    with pytest.raises(ExtractionFailed):
        read_rows("inductor_0 = 4e9 1e-3 -6e-2\n", "inductor", 2, 3)
    with pytest.raises(ExtractionFailed):
        read_rows("inductor_0 = 4e9 1e-3\n", "inductor", 1, 3)
    with pytest.raises(ExtractionFailed):
        read_rows("inductor_0 = 4e9 1e-3 nan?\n", "inductor", 1, 3)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def test_worst_error_keeps_sign_in_both_orders():
    pairs = [(101.0, 100.0), (97.0, 100.0)]
    assert worst_error(pairs) == pytest.approx(-3.0)
    assert worst_error(pairs[::-1]) == pytest.approx(-3.0)
    assert worst_error([(2484.0, 2400.0), (2400.0, 2410.0)]) == pytest.approx(3.5)
    assert worst_error([(2400.0, 2410.0), (2484.0, 2400.0)]) == pytest.approx(3.5)


def test_worst_error_without_points_fails():
    with pytest.raises(ValueError):
        worst_error([])


# -----------------------------------------------------------------------------
# SystemVerilog model on a table of round values
# -----------------------------------------------------------------------------

# The core's conductance is -8 mS + 20 mS/V (A - 0.2 V) and its capacitance
# 700 fF + 200 fF/V (A - 0.2 V). Against 2 mS of losses (inductor 1, load
# 0.5, tank 0.5) the balance is at 0.50 V and 760 fF. Code 0's tank loses
# 1.5 mS, which moves it to 0.45 V and 750 fF.

def test_model_solves_balance_and_resonance(tmp_path):
    output = run_icarus(tmp_path, "model_tb", MODEL_TB, CASES / "table.txt")
    names = [f"model_code{code}_{point}" for code, point in ((7, "v6"), (7, "v10"), (0, "v2"))]
    figures = read_figures(output, [f"{name}_{kind}" for name in names for kind in ("mhz", "amplitude_v")])
    assert figures["model_code7_v6_amplitude_v"] == pytest.approx(0.50, abs=1e-4)
    assert figures["model_code0_v2_amplitude_v"] == pytest.approx(0.45, abs=1e-4)
    for name, c_side in (("model_code7_v6", 760 + 600 + 60 + 25), ("model_code7_v10", 760 + 700 + 60 + 25),
                         ("model_code0_v2", 750 + 300 + 60 + 25)):
        assert figures[f"{name}_mhz"] == pytest.approx(resonance_mhz(c_side), abs=0.3)
    # 1.445 pF a side with 0.7 nH: 5.00 GHz at the VCO, 2502 MHz out
    assert figures["model_code7_v6_mhz"] == pytest.approx(2502.1, abs=0.5)


def test_model_interpolates_between_tuning_points(tmp_path):
    (tmp_path / "probe_tb.sv").write_text("""
`timescale 1ns / 1fs
module probe_tb;
  parameter TABLE = "";
  real f; logic fb;
  raglo_model #(.TABLE(TABLE)) model (.vtune(0.8), .band(4'd7), .en(1'b1), .f_out_mhz(f), .fb_div(fb));
  initial begin #1; $display("f_mhz = %.4f", f); $finish; end
endmodule
""")
    output = run_icarus(tmp_path, "probe_tb", ["rtl/raglo_model.sv", str(tmp_path / "probe_tb.sv")],
                        CASES / "table.txt")
    assert read_figures(output, ["f_mhz"])["f_mhz"] == pytest.approx(resonance_mhz(760 + 650 + 60 + 25), abs=0.3)


def test_model_refuses_a_garbled_or_missing_table(tmp_path):
    with pytest.raises(ExtractionFailed):
        run_icarus(tmp_path, "model_tb", MODEL_TB, CASES / "table_garbled.txt")
    with pytest.raises(ExtractionFailed):
        run_icarus(tmp_path, "model_tb", MODEL_TB, CASES / "no_such_table.txt")


def test_model_refuses_a_core_that_cannot_oscillate(tmp_path):
    with pytest.raises(ExtractionFailed):
        run_icarus(tmp_path, "model_tb", MODEL_TB, CASES / "table_no_growth.txt")
