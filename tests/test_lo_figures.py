# =============================================================================
# test_lo_figures.py  Tests of the running-LO figures and the code search
# =============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

from lo_figures import NotDividing, lo_figures  # noqa: E402
from range_search import SimulationFailed, band_edges, counts, header_at, kept_codes  # noqa: E402
from waveform import WaveformError  # noqa: E402

F_VCO   = 4.884e9
F_OUT   = F_VCO / 2
STEP    = 1e-12
T_END   = 20e-9
T_FROM  = 8e-9
IDD     = 12e-3

COLUMNS = ("lo_i", "lo_q", "vco", "idd")


# -----------------------------------------------------------------------------
# Synthetic LO
# -----------------------------------------------------------------------------

def lo_table(f_out=F_OUT, lag_deg=90.0, i_peak=0.4, q_peak=0.4):
    """I and Q at f_out with Q lagging I by lag_deg, a VCO at F_VCO, and a
    supply current of IDD with a ripple at the output frequency."""
    t = np.arange(0.0, T_END + STEP / 2, STEP)
    phase = 2.0 * np.pi * f_out * t
    return {
        "time": t,
        "lo_i": i_peak * np.sin(phase),
        "lo_q": q_peak * np.sin(phase - math.radians(lag_deg)),
        "vco": 0.9 * np.sin(2.0 * np.pi * F_VCO * t),
        "idd": IDD + 2e-3 * np.sin(phase + 0.3),
    }


def figures_of(table):
    return lo_figures(table, *COLUMNS, T_FROM)


def save(table, path):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as file:
        file.write(" " + "  ".join(names) + "\n")
        for row in rows[::4]:
            file.write(" " + "  ".join(f"{value:.8e}" for value in row) + "\n")
    return path


def run(path, *names):
    command = [sys.executable, str(SCRIPTS / "lo_figures.py"), str(path), "--from", str(T_FROM),
               "--i", "lo_i", "--q", "lo_q", "--vco", "vco", "--idd", "idd", "--print", *names]
    return subprocess.run(command, capture_output=True, text=True)


def printed(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_nominal_lo():
    figures = figures_of(lo_table())
    assert figures["f_out_mhz"] == pytest.approx(2442.0, abs=0.05)
    assert figures["f_vco_mhz"] == pytest.approx(4884.0, abs=0.1)
    assert figures["quadrature_deg"] == pytest.approx(90.0, abs=0.05)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["swing_i_mvpp"] == pytest.approx(800.0, abs=1.0)
    assert figures["idd_ma"] == pytest.approx(12.0, abs=0.01)


def test_quadrature_sign():
    # Q lagging I reads positive; Q leading I reads negative
    assert figures_of(lo_table(lag_deg=90.0))["quadrature_deg"] == pytest.approx(90.0, abs=0.05)
    assert figures_of(lo_table(lag_deg=-90.0))["quadrature_deg"] == pytest.approx(-90.0, abs=0.05)


def test_small_phase_error():
    figures = figures_of(lo_table(lag_deg=91.5))
    assert figures["phase_error_deg"] == pytest.approx(1.5, abs=0.02)


@pytest.mark.parametrize("i_peak, q_peak, expected", [
    (0.40, 0.44, 20 * math.log10(1.1)),
    (0.44, 0.40, -20 * math.log10(1.1)),
])
def test_imbalance_in_both_orders(i_peak, q_peak, expected):
    figures = figures_of(lo_table(i_peak=i_peak, q_peak=q_peak))
    assert figures["imbalance_db"] == pytest.approx(expected, abs=0.005)
    assert figures["swing_q_mvpp"] == pytest.approx(2000 * q_peak, abs=1.0)


@pytest.mark.parametrize("peak, dividing", [(1e-3, False), (0.04, True)])
def test_output_at_noise_level_is_not_dividing(peak, dividing):
    # At the right rate but 2 mVpp, as a divider that never started leaves
    # its outputs; 80 mVpp counts.
    table = lo_table(i_peak=peak, q_peak=peak)
    if dividing:
        assert figures_of(table)["swing_i_mvpp"] == pytest.approx(2000 * peak, rel=0.01)
    else:
        with pytest.raises(NotDividing):
            figures_of(table)


def test_free_running_output_is_not_dividing():
    with pytest.raises(NotDividing) as caught:
        figures_of(lo_table(f_out=2.0e9))
    assert caught.value.figures["idd_ma"] == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("offset, dividing", [(0.0005, True), (0.002, False)])
def test_lock_tolerance(offset, dividing):
    table = lo_table(f_out=F_OUT * (1 + offset))
    if dividing:
        assert figures_of(table)["f_out_mhz"] == pytest.approx(2442.0 * (1 + offset), abs=0.05)
    else:
        with pytest.raises(NotDividing):
            figures_of(table)


def test_window_outside_record():
    with pytest.raises(WaveformError):
        lo_figures(lo_table(), *COLUMNS, T_END + 1e-9)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_prints_asked_figures(tmp_path):
    result = run(save(lo_table(lag_deg=91.0), tmp_path / "lo.txt"), "f_out_mhz", "quadrature_deg", "idd_ma")
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert list(figures) == ["f_out_mhz", "quadrature_deg", "idd_ma"]
    assert figures["quadrature_deg"] == pytest.approx(91.0, abs=0.1)


def test_command_leaves_out_figures_when_not_dividing(tmp_path):
    result = run(save(lo_table(f_out=2.0e9), tmp_path / "lo.txt"), "f_out_mhz", "quadrature_deg", "idd_ma")
    assert result.returncode == 0
    assert list(printed(result)) == ["idd_ma"]
    assert "not 2" in result.stderr


def test_command_missing_file(tmp_path):
    result = run(tmp_path / "absent.txt", "f_out_mhz")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_missing_column(tmp_path):
    table = lo_table()
    del table["vco"]
    result = run(save(table, tmp_path / "lo.txt"), "f_out_mhz")
    assert result.returncode != 0
    assert "vco" in result.stderr


def test_command_garbled_line(tmp_path):
    path = save(lo_table(), tmp_path / "lo.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(path, "f_out_mhz")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_unknown_figure(tmp_path):
    result = run(save(lo_table(), tmp_path / "lo.txt"), "f_out_ghz")
    assert result.returncode != 0


# -----------------------------------------------------------------------------
# Code search
# -----------------------------------------------------------------------------

def band(centre_mhz, step_mhz=16.0):
    """f(code) at 0.6 V, falling with the code, code 8 at centre_mhz."""
    calls = []

    def frequency(code):
        calls.append(code)
        return centre_mhz + (8 - code) * step_mhz

    return frequency, calls


def test_counts_are_a_quarter_of_the_output_in_mhz():
    assert counts(2440.0) == [610]
    assert counts(2449.1) == [612, 613]
    assert counts(2433.2) == [608, 609]


@pytest.mark.parametrize("value", [float("nan"), -2440.0, 0.0, None, "2440"])
def test_counts_refuse_a_garbled_frequency(value):
    with pytest.raises(SimulationFailed):
        counts(value)


@pytest.mark.parametrize("centre, expected", [
    (2440.0, [8]),                 # code 8 on a count of 610
    (2444.0, [8]),                 # 611 against 607
    (2446.0, [8, 9]),              # 611 to 612 against 607 to 608
    (2454.0, [9]),                 # 609 to 610 against 613 to 614
    (2440.0 + 5 * 16, [13]),
    (2440.0 - 5 * 16, [3]),
])
def test_kept_codes(centre, expected):
    frequency, calls = band(centre)
    assert kept_codes(frequency) == expected
    assert len(set(calls)) <= 6


def test_kept_codes_band_ends():
    # Every code above the target keeps code 15; every code below keeps 0
    frequency, _ = band(2440.0 + 300)
    assert kept_codes(frequency) == [15]
    frequency, _ = band(2440.0 - 300)
    assert kept_codes(frequency) == [0]


def test_equal_counts_go_to_the_higher_code():
    # 2449.1 MHz gives 612 or 613 and 2433.2 MHz 608 or 609: code 9 reaches
    # distance 1 whenever code 8 does, so the tie rule keeps 9 at every phase
    frequency = {8: 2449.1, 9: 2433.2}
    band_frequency = lambda code: frequency.get(code, 2449.1 + (8 - code) * 16.0)  # noqa: E731
    assert kept_codes(band_frequency) == [9]


def test_both_codes_kept_where_the_phase_decides():
    # 611.7 and 608.3 counts: either code can end nearer, so both are held
    frequency = {5: 2446.9, 6: 2433.2}
    band_frequency = lambda code: frequency.get(code, 2446.9 + (5 - code) * 14.0)  # noqa: E731
    assert kept_codes(band_frequency) == [5, 6]


def test_nearer_count_beats_the_higher_code():
    # Code 7 reads 610 or 611, code 8 a full step below: 7 alone is kept
    frequency, _ = band(2442.0 - 16.0)
    assert kept_codes(frequency) == [7]


def runs(high, low, swing=900.0):
    return {0.2: {"f_out_mhz": high, "swing_i_mvpp": swing, "swing_q_mvpp": swing},
            0.6: {"f_out_mhz": (high + low) / 2, "swing_i_mvpp": swing, "swing_q_mvpp": swing},
            1.0: {"f_out_mhz": low, "swing_i_mvpp": swing, "swing_q_mvpp": swing}}


@pytest.mark.parametrize("order", [(5, 6), (6, 5)])
def test_band_edges_take_the_worst_code_in_both_orders(order):
    # Code 5 has the higher top and the higher bottom, code 6 the smaller swing
    every = {5: runs(2530.0, 2405.0), 6: runs(2490.0, 2380.0, swing=700.0)}
    held = {code: every[code] for code in order}
    edges = band_edges(held)
    assert edges["f_high_mhz"] == 2490.0
    assert edges["f_low_mhz"] == 2405.0
    assert edges["swing_i_mvpp"] == 700.0 and edges["swing_q_mvpp"] == 700.0


def test_band_edges_refuse_a_missing_run():
    held = {5: runs(2530.0, 2405.0)}
    del held[5][1.0]
    with pytest.raises(SimulationFailed):
        band_edges(held)
    with pytest.raises(SimulationFailed):
        band_edges({})


# -----------------------------------------------------------------------------
# Search conditions
# -----------------------------------------------------------------------------

HEADER = """.lib /kit/cornerMOSlv.lib mos_ss
.option seed=1 method=gear
.temp -20
.param vdd=1.08
"""


def test_header_moves_to_search_conditions():
    text = header_at(HEADER, 27.0, 1.2)
    assert ".temp 27\n" in text and ".temp -20" not in text
    assert ".param vdd=1.2\n" in text and "vdd=1.08" not in text
    assert "mos_ss" in text


@pytest.mark.parametrize("header", [
    HEADER.replace(".temp -20\n", ""),
    HEADER.replace(".param vdd=1.08\n", ""),
    HEADER + ".temp 85\n",
])
def test_header_without_one_temperature_and_supply_fails(header):
    with pytest.raises(SimulationFailed):
        header_at(header, 27.0, 1.2)
