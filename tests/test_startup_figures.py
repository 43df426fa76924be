# =============================================================================
# test_startup_figures.py  Tests of the start-up bench post-processing
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

from startup_figures import startup_figures  # noqa: E402
from waveform import WaveformError  # noqa: E402

# -----------------------------------------------------------------------------
# Synthetic start-up
# -----------------------------------------------------------------------------
# The VCO sine starts at T_START and its envelope grows as
# 1 - exp(-(t - T_START)/tau). The divided outputs run at exactly half the
# VCO frequency, rise DIVIDER_DELAY after a VCO rising crossing, and Q lags I
# by a quarter output period.

F_VCO         = 4.884e9
P_VCO         = 1 / F_VCO          # 204.750 ps
P_OUT         = 2 / F_VCO          # 409.500 ps
EN_TIME       = 1e-9
T_START       = 2e-9
DIVIDER_DELAY = 30e-12
T_END         = 50e-9
STEP          = 1e-12
VCO_PEAK      = 0.3
OUT_PEAK      = 0.4
TAIL_FINAL    = 4e-3
TAIL_TAU      = 2e-9

COLUMNS = dict(i="v(lo_i_p,lo_i_n)", q="v(lo_q_p,lo_q_n)",
               vco="v(xdut.x1.vco_p,xdut.x1.vco_n)", tail="i(vtail)")


def envelope(t, tau):
    return 1.0 - np.exp(-np.clip(t - T_START, 0.0, None) / tau)


def startup_table(vco_tau=3e-9, i_tau=3e-9, q_tau=3e-9, f_out=F_VCO / 2,
                  vco_peak=VCO_PEAK, i_gain=None, q_scale=1.0):
    t = np.arange(0.0, T_END + STEP / 2, STEP)
    phase = 2.0 * np.pi * f_out * (t - T_START - DIVIDER_DELAY)

    vco = vco_peak * envelope(t, vco_tau) * np.sin(
        2.0 * np.pi * F_VCO * (t - T_START))
    i = OUT_PEAK * envelope(t, i_tau) * np.sin(phase)
    q = q_scale * OUT_PEAK * envelope(t, q_tau) * np.sin(phase - np.pi / 2)
    if i_gain is not None:
        i = i * i_gain(t)

    since_en = np.clip(t - EN_TIME, 0.0, None)
    tail = TAIL_FINAL * (1.0 - np.exp(-since_en / TAIL_TAU))
    return {"time": t, COLUMNS["i"]: i, COLUMNS["q"]: q,
            COLUMNS["vco"]: vco, COLUMNS["tail"]: tail}


def figures_of(table):
    return startup_figures(table, EN_TIME, **COLUMNS)


# Expected settling, worked out by hand.
#
# A cycle starting at s has a peak-to-peak amplitude close to twice the
# envelope at s + P/2, which reaches 90 % of final once
# s + P/2 - T_START >= tau * ln(10) (6907.8 ps for 3 ns, 11512.9 ps for 5 ns).
#
# VCO, tau 3 ns: cycle n starts at T_START + n * 204.75 ps and passes from
# n = 34 on (n = 33 gives 6859.1 ps, n = 34 gives 7064.0 ps).
#
# I starts cycle m at T_START + 30 ps + m * 409.5 ps, inside VCO cycle 2m.
#   tau 3 ns: own amplitude from m = 17, VCO from m = 17, so m = 17 and
#   t90_i = 2 + 0.030 + 17 * 0.4095 - 1 = 7.9915 ns.
#   tau 5 ns: own amplitude from m = 28 (30 + 204.75 + m * 409.5 >= 11512.9),
#   t90_i = 2 + 0.030 + 28 * 0.4095 - 1 = 12.496 ns.
#
# Q starts 102.375 ps later than I, still inside VCO cycle 2m.
#   tau 3 ns: VCO from m = 17, t90_q = 2 + 0.132375 + 6.9615 - 1 = 8.093875 ns.
#   tau 5 ns: own amplitude from m = 28, t90_q = 2 + 0.132375 + 11.466 - 1
#   = 12.598375 ns.
#
# Tail: 4 mA * (1 - exp(-x/2 ns)), x = t - EN_TIME, judged as a 1 ns running
# mean centred on each sample. That mean is 1 - exp(-x/tau) * sinh(0.25)/0.25,
# so it reaches 90 % at x = 2 ns * ln(10 * 1.0104492) = 4.62597 ns.

T90_FAST_I = 7.9915
T90_SLOW_I = 12.496
T90_FAST_Q = 8.093875
T90_SLOW_Q = 12.598375
T_TAIL90   = 4.62597


@pytest.fixture(scope="module")
def nominal():
    return startup_table()


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_nominal_startup(nominal):
    figures = figures_of(nominal)
    assert figures["t90_i_ns"] == pytest.approx(T90_FAST_I, abs=0.01)
    assert figures["t90_q_ns"] == pytest.approx(T90_FAST_Q, abs=0.01)
    assert figures["t_tail90_ns"] == pytest.approx(T_TAIL90, abs=0.002)
    assert figures["f_out_mhz"] == pytest.approx(2442.0, abs=0.01)

    # 0.4 V peak settles to 800 mVpp (envelope 1 - 1e-7 at the end)
    assert figures["swing_i_mvpp"] == pytest.approx(800.0, abs=1.0)
    assert figures["swing_q_mvpp"] == pytest.approx(800.0, abs=1.0)


@pytest.mark.parametrize("q_scale, swing_q", [(0.5, 400.0), (1.5, 1200.0)])
def test_swings_are_reported_apart(q_scale, swing_q):
    figures = figures_of(startup_table(q_scale=q_scale))
    assert figures["swing_i_mvpp"] == pytest.approx(800.0, abs=1.0)
    assert figures["swing_q_mvpp"] == pytest.approx(swing_q, abs=1.5)


@pytest.mark.parametrize("i_tau, q_tau, t90_i, t90_q", [
    (5e-9, 3e-9, T90_SLOW_I, T90_FAST_Q),
    (3e-9, 5e-9, T90_FAST_I, T90_SLOW_Q),
])
def test_slower_output_settles_later(i_tau, q_tau, t90_i, t90_q):
    figures = figures_of(startup_table(i_tau=i_tau, q_tau=q_tau))
    assert figures["t90_i_ns"] == pytest.approx(t90_i, abs=0.01)
    assert figures["t90_q_ns"] == pytest.approx(t90_q, abs=0.01)

    # The margin is taken from the earlier output, in either order
    assert figures["tail_lead_ns"] == pytest.approx(
        min(t90_i, t90_q) - T_TAIL90, abs=0.01)


def test_slow_vco_holds_back_saturated_outputs():
    # Outputs at full swing within a few ns while the VCO grows with a 4 ns
    # time constant, so the VCO amplitude decides. VCO cycle n passes once
    # n * 204.75 + 102.375 >= 4 ns * ln(10) = 9210.3 ps, that is n >= 45.
    # Output cycle m sits in VCO cycle 2m, so m = 23 and
    # t90_i = 2 + 0.030 + 23 * 0.4095 - 1 = 10.4485 ns,
    # t90_q = 10.4485 + 0.102375 = 10.550875 ns.
    figures = figures_of(startup_table(vco_tau=4e-9, i_tau=0.5e-9,
                                       q_tau=0.5e-9))
    assert figures["t90_i_ns"] == pytest.approx(10.4485, abs=0.01)
    assert figures["t90_q_ns"] == pytest.approx(10.550875, abs=0.01)


def test_late_amplitude_dip_moves_t90():
    # I drops to half swing for its cycles 70 and 71, so it settles again at
    # the start of cycle 72 (2 + 0.030 + 72 * 0.4095 - 1 = 30.514 ns).
    first = T_START + DIVIDER_DELAY + 70 * P_OUT
    last = T_START + DIVIDER_DELAY + 72 * P_OUT

    def dip(t):
        return np.where((t >= first) & (t < last), 0.5, 1.0)

    figures = figures_of(startup_table(i_gain=dip))
    assert figures["t90_i_ns"] == pytest.approx(30.514, abs=0.01)
    assert figures["t90_q_ns"] == pytest.approx(T90_FAST_Q, abs=0.01)


def test_tail_dip_moves_t_tail90(nominal):
    # Tail sags to 80 % between 10 and 12 ns. Its 1 ns running mean is back
    # above 90 % once under half the window lies in the sag, at t = 12.01 ns.
    table = dict(nominal)
    t = table["time"]
    sag = (t >= 10e-9) & (t < 12e-9)
    table[COLUMNS["tail"]] = np.where(sag, 0.8 * TAIL_FINAL,
                                      table[COLUMNS["tail"]])
    figures = figures_of(table)
    assert figures["t_tail90_ns"] == pytest.approx(11.01, abs=0.02)


def test_tail_ripple_is_averaged(nominal):
    # A 30 % ripple at f_vco, as a tail in triode carries, must not hold the
    # settling time back to the end of the record. The 1 ns window spans 4.884
    # periods, so 0.7 % of ripple is left, worth up to 0.14 ns on a tail that
    # rises 5 % a ns there.
    table = dict(nominal)
    t = table["time"]
    ripple = 0.3 * TAIL_FINAL * np.sin(2.0 * np.pi * F_VCO * t) * (t > EN_TIME)
    table[COLUMNS["tail"]] = table[COLUMNS["tail"]] + ripple
    figures = figures_of(table)
    assert figures["t_tail90_ns"] == pytest.approx(T_TAIL90, abs=0.15)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("vco_peak", [1e-3, VCO_PEAK])
def test_free_running_divider_fails(vco_peak):
    # Outputs at full swing at 2.0 GHz, not half of 4.884 GHz. A 1 mV VCO is
    # its own final amplitude, so only the period condition can catch it.
    table = startup_table(f_out=2.0e9, vco_peak=vco_peak, vco_tau=1e-12,
                          i_tau=1e-12, q_tau=1e-12)
    with pytest.raises(WaveformError, match="period"):
        figures_of(table)


def test_output_at_noise_level_fails():
    # Right rate and settled, but only 2 mVpp: a divider that never started
    table = startup_table()
    for name in ("i", "q"):
        table[COLUMNS[name]] = table[COLUMNS[name]] * 2.5e-3
    with pytest.raises(WaveformError, match="not running"):
        figures_of(table)


def test_dead_vco_fails():
    table = startup_table(vco_peak=0.0)
    with pytest.raises(WaveformError, match="VCO"):
        figures_of(table)


def test_tail_that_never_settles_fails(nominal):
    table = dict(nominal)
    table[COLUMNS["tail"]] = -table[COLUMNS["tail"]]
    with pytest.raises(WaveformError, match="not positive"):
        figures_of(table)


def test_missing_column_fails(nominal):
    with pytest.raises(WaveformError, match="v\\(lo_x\\)"):
        startup_figures(nominal, EN_TIME, "v(lo_x)", COLUMNS["q"],
                        COLUMNS["vco"], COLUMNS["tail"])


def test_en_time_outside_record_fails(nominal):
    with pytest.raises(WaveformError, match="outside the record"):
        startup_figures(nominal, 60e-9, **COLUMNS)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def save(table, path):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, fmt="%.8e", header=" ".join(names), comments="")
    return path


def run(path, *extra):
    arguments = [sys.executable, str(SCRIPTS / "startup_figures.py"),
                 str(path), "--en-time", str(EN_TIME)]
    for option in ("i", "q", "vco", "tail"):
        arguments += [f"--{option}", COLUMNS[option]]
    return subprocess.run(arguments + list(extra), capture_output=True,
                          text=True)


def test_command_prints_figures(tmp_path, nominal):
    result = run(save(nominal, tmp_path / "startup.txt"))
    assert result.returncode == 0, result.stderr

    printed = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    assert list(printed) == ["t90_i_ns", "t90_q_ns", "t_tail90_ns",
                             "tail_lead_ns", "f_out_mhz", "swing_i_mvpp",
                             "swing_q_mvpp"]
    assert printed["t90_i_ns"] == pytest.approx(T90_FAST_I, abs=0.01)
    assert printed["f_out_mhz"] == pytest.approx(2442.0, abs=0.01)


def test_command_missing_file(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.txt" in result.stderr


def test_command_missing_column(tmp_path):
    path = save({"time": np.array([0.0, 1e-9]), "v(a)": np.zeros(2)},
                tmp_path / "short.txt")
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "v(lo_i_p,lo_i_n)" in result.stderr


def test_command_nan(tmp_path, nominal):
    table = dict(nominal)
    table[COLUMNS["vco"]] = table[COLUMNS["vco"]].copy()
    table[COLUMNS["vco"]][1000] = np.nan
    result = run(save(table, tmp_path / "nan.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "non-finite" in result.stderr


def test_command_free_running_divider(tmp_path):
    table = startup_table(f_out=2.0e9, vco_tau=1e-12, i_tau=1e-12,
                          q_tau=1e-12)
    result = run(save(table, tmp_path / "free.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "period" in result.stderr
