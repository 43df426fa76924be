# =============================================================================
# test_plot_datasheet.py  Tests of the datasheet plot readers
# =============================================================================

import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES   = Path(__file__).resolve().parent / "cases" / "plot_datasheet"
sys.path.insert(0, str(SCRIPTS))

from plot_datasheet import (PlotError, curves_log, main, read_curves,  # noqa: E402
                            read_signoff, signoff_values)

CURVES = curves_log(CASES / "curves")
VALUES = signoff_values(CASES / "signoff")


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    target = tmp_path / source.name
    target.write_text(text.replace(old, new))
    return target


# -----------------------------------------------------------------------------
# Curves run
# -----------------------------------------------------------------------------

def test_curves_known_answer():
    curves = read_curves(CURVES)
    assert sorted(curves) == list(range(16))
    assert all(sorted(curves[code]) == [2, 4, 6, 8, 10] for code in curves)
    assert curves[0][2] == 2650.0
    assert curves[15][10] == 2380.0
    assert curves[7][6] == 2520.0


def test_curves_code_and_tuning_not_swapped():
    curves = read_curves(CURVES)
    assert curves[2][4] == 2600.0
    assert curves[4][2] == 2610.0


def test_curves_missing_file(tmp_path):
    with pytest.raises(PlotError, match="make curves"):
        read_curves(tmp_path / "command.log")


def test_curves_missing_point(tmp_path):
    with pytest.raises(PlotError, match="code 9 at 0.8 V"):
        read_curves(edited(tmp_path, CURVES, "f_code9_v8_mhz = 2470.00\n", ""))


@pytest.mark.parametrize("line", ["f_code9_v8_mhz = none", "f_code9_v8_mhz = nan", "f_code9_v8_mhz = -2470",
                                  "f_code9_v8_mhz = 2470 MHz", "f_code9_v8_mhz=2470.00", "f_code9_v8_mhz ="])
def test_curves_garbled(tmp_path, line):
    with pytest.raises(PlotError):
        read_curves(edited(tmp_path, CURVES, "f_code9_v8_mhz = 2470.00", line))


def test_curves_repeated(tmp_path):
    with pytest.raises(PlotError, match="twice"):
        read_curves(edited(tmp_path, CURVES, "f_code9_v8_mhz = 2470.00\n",
                           "f_code9_v8_mhz = 2470.00\nf_code9_v8_mhz = 2470.00\n"))


def test_curves_off_grid(tmp_path):
    with pytest.raises(PlotError, match="off the grid"):
        read_curves(edited(tmp_path, CURVES, "f_code9_v8_mhz = 2470.00\n",
                           "f_code9_v8_mhz = 2470.00\nf_code16_v8_mhz = 2400.00\n"))


# -----------------------------------------------------------------------------
# Sign-off values
# -----------------------------------------------------------------------------

def test_signoff_known_answer():
    values = read_signoff(VALUES)
    assert values["typical"] == {"swing_i": 1184.0, "swing_q": 1171.0, "lo_quadrature": 90.25}
    assert values["slow_cold"] == {"swing_i": 1051.0, "swing_q": 1047.0, "lo_quadrature": 90.27}
    assert values["fast_cold"] == {"swing_i": 1251.0, "swing_q": 1249.0, "lo_quadrature": 91.6}


def test_signoff_i_and_q_not_swapped():
    values = read_signoff(VALUES)
    assert (values["typical"]["swing_i"], values["typical"]["swing_q"]) == (1184.0, 1171.0)
    assert (values["slow_hot"]["swing_i"], values["slow_hot"]["swing_q"]) == (923.0, 940.0)


def test_signoff_reads_range_rows_not_lo_rows():
    values = read_signoff(VALUES)
    assert all(values[corner]["swing_i"] < 1300 for corner in values)


def test_signoff_missing_file(tmp_path):
    with pytest.raises(PlotError, match="whole signoff run"):
        read_signoff(tmp_path / "values.csv")


def test_signoff_missing_corner():
    with pytest.raises(PlotError, match="at fast_cold"):
        read_signoff(CASES / "values_no_fast_cold.csv")


@pytest.mark.parametrize("value", ["none", "", "nan", "1184 mVpp"])
def test_signoff_garbled_value(tmp_path, value):
    with pytest.raises(PlotError):
        read_signoff(edited(tmp_path, VALUES, "swing_i,typical,1184.0,", f"swing_i,typical,{value},"))


def test_signoff_repeated_row(tmp_path):
    with pytest.raises(PlotError, match="more than one"):
        read_signoff(edited(tmp_path, VALUES, "swing_q,typical,1171.0,mVpp,configured\n",
                            "swing_q,typical,1171.0,mVpp,configured\nswing_q,typical,1170.0,mVpp,configured\n"))


def test_signoff_wrong_unit(tmp_path):
    with pytest.raises(PlotError, match="not mVpp"):
        read_signoff(edited(tmp_path, VALUES, "swing_q,slow_hot,940.0,mVpp", "swing_q,slow_hot,0.94,Vpp"))


def test_signoff_wrong_header(tmp_path):
    with pytest.raises(PlotError, match="header"):
        read_signoff(edited(tmp_path, VALUES, "row,where,value,unit,netlist", "name,corner,value,unit,netlist"))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_missing_input_draws_nothing(tmp_path):
    status = main(["--curves", str(CASES / "curves"), "--signoff", str(tmp_path / "absent"),
                   "--out", str(tmp_path / "plots")])
    assert status == 1
    assert not (tmp_path / "plots").exists()


def test_missing_corner_draws_nothing(tmp_path):
    signoff = tmp_path / "signoff"
    (signoff / "spec").mkdir(parents=True)
    (signoff / "spec" / "values.csv").write_text((CASES / "values_no_fast_cold.csv").read_text())
    status = main(["--curves", str(CASES / "curves"), "--signoff", str(signoff), "--out", str(tmp_path / "plots")])
    assert status == 1
    assert not (tmp_path / "plots").exists()
