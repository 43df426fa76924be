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
from model_caps import (ExtractionFailed, model_frequency, read_figures,  # noqa: E402
                        run_icarus, side_capacitance, wire_capacitance)

MODEL_TB = ["rtl/raglo_model.sv", "benches/model_tb.sv"]


# -----------------------------------------------------------------------------
# Resonance arithmetic
# -----------------------------------------------------------------------------

def test_side_capacitance_known_answer():
    # 2 (1 - 1/Q^2) / ((2 pi f)^2 L) at 4.884 GHz, Q = 10, L = 1.4 nH
    assert side_capacitance(4.884e9, 10.0) == pytest.approx(1.50183e-12, rel=1e-4)


def test_model_frequency_inverts_side_capacitance():
    assert model_frequency(side_capacitance(4.9e9, 9.0), 9.0) == pytest.approx(2.45e9, rel=1e-9)


def test_side_capacitance_without_resonance_fails():
    with pytest.raises(ExtractionFailed):
        side_capacitance(0.0, 10.0)
    with pytest.raises(ExtractionFailed):
        side_capacitance(4.9e9, 1.0)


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


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def test_worst_error_keeps_sign_in_both_orders():
    pairs = [(101.0, 100.0), (97.0, 100.0)]
    assert worst_error(pairs) == pytest.approx(-3.0)
    assert worst_error(pairs[::-1]) == pytest.approx(-3.0)
    assert worst_error([(2484.0, 2400.0), (2400.0, 2410.0)]) == pytest.approx(3.5)


def test_worst_error_without_points_fails():
    with pytest.raises(ValueError):
        worst_error([])


# -----------------------------------------------------------------------------
# SystemVerilog model against the same arithmetic
# -----------------------------------------------------------------------------

def test_model_matches_resonance_arithmetic(tmp_path):
    output = run_icarus(tmp_path, "model_tb", MODEL_TB, CASES / "table.txt")
    figures = read_figures(output, ["model_code7_v6_mhz", "model_code7_v10_mhz", "model_code0_v2_mhz"])
    for name, c_tank in (("model_code7_v6_mhz", 600), ("model_code7_v10_mhz", 700), ("model_code0_v2_mhz", 200)):
        expected = model_frequency((800 + 100 + c_tank) * 1e-15, 10.0) / 1e6
        assert figures[name] == pytest.approx(expected, abs=0.01)
    # 1.5 pF per side, 1.4 nH: about 2443.5 MHz out, with Q = 10,, not the VCO's 4866
    assert figures["model_code7_v6_mhz"] == pytest.approx(2443.5, abs=1.0)


def test_model_interpolates_between_tuning_points(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text((CASES / "table.txt").read_text())
    (tmp_path / "probe_tb.sv").write_text(f"""
`timescale 1ns / 1fs
module probe_tb;
  parameter TABLE = "";
  real f; logic fb;
  raglo_model #(.TABLE(TABLE)) model (.vtune(0.8), .band(4'd7), .en(1'b1), .f_out_mhz(f), .fb_div(fb));
  initial begin #1; $display("f_mhz = %.4f", f); $finish; end
endmodule
""")
    output = run_icarus(tmp_path, "probe_tb", ["rtl/raglo_model.sv", str(tmp_path / "probe_tb.sv")], table)
    expected = model_frequency((800 + 100 + 650) * 1e-15, 10.0) / 1e6
    assert read_figures(output, ["f_mhz"])["f_mhz"] == pytest.approx(expected, abs=0.01)


def test_model_refuses_a_garbled_or_missing_table(tmp_path):
    with pytest.raises(ExtractionFailed):
        run_icarus(tmp_path, "model_tb", MODEL_TB, CASES / "table_garbled.txt")
    with pytest.raises(ExtractionFailed):
        run_icarus(tmp_path, "model_tb", MODEL_TB, CASES / "no_such_table.txt")
