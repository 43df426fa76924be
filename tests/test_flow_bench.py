# =============================================================================
# test_flow_bench.py  Tests of the flow bench's report parsing
# =============================================================================

import shutil
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
sys.path.insert(0, str(TESTS.parent / "scripts"))

from flow_bench import (STAGES, ReportError, collect, cpu_seconds, design_area, group_slacks, main,  # noqa: E402
                        route_violations, split_sections, timing_figures)

SLOW = (CASES / "flow_timing_slow.rpt").read_text()
FAST = (CASES / "flow_timing_fast.rpt").read_text()


# -----------------------------------------------------------------------------
# Synthetic reports
# -----------------------------------------------------------------------------

def path(slack, group):
    state = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: a (rising edge-triggered flip-flop clocked by {group})\n"
            f"Endpoint: b (rising edge-triggered flip-flop clocked by {group})\n"
            f"Path Group: {group}\n"
            "---------------------------------------------------------------------------\n"
            f"                             {slack:7.3f}   slack ({state})\n\n")


def report(setup, hold, corner="slow", summary=None, checks=""):
    worst_max, worst_min = summary or (min(setup), min(hold))
    groups = ("fb_div", "ref_clk", "asynchronous")
    return (f"=== corner {corner} ===\n"
            "derate set_timing_derate -early 0.9500\n"
            "derate set_timing_derate -late 1.0500\n"
            "=== setup ===\n"
            + "".join(path(slack, group) for slack, group in zip(setup, groups))
            + "=== hold ===\n"
            + "".join(path(slack, group) for slack, group in zip(hold, groups))
            + "=== summary ===\n"
            f"worst slack max {worst_max:.3f}\n"
            f"worst slack min {worst_min:.3f}\n"
            "=== checks ===\n"
            + checks
            + "=== end ===\n")


def work_folder(root, slow=SLOW, fast=FAST, log="flow_route.log", drc="flow_route_drc_clean.rpt"):
    (root / "timing").mkdir(parents=True)
    (root / "timing" / "slow.rpt").write_text(slow)
    (root / "timing" / "fast.rpt").write_text(fast)
    (root / "logs" / STAGES).mkdir(parents=True)
    (root / "reports" / STAGES).mkdir(parents=True)
    shutil.copy(CASES / log, root / "logs" / STAGES / "5_2_route.log")
    shutil.copy(CASES / drc, root / "reports" / STAGES / "5_route_drc.rpt")
    return root


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_slow_report():
    assert timing_figures(SLOW, "slow") == pytest.approx((4.618, 0.142), abs=1e-9)


def test_fast_report():
    assert timing_figures(FAST, "fast") == pytest.approx((7.905, 0.061), abs=1e-9)


def test_corner_must_match():
    with pytest.raises(ReportError):
        timing_figures(SLOW, "fast")


def test_whole_bench(tmp_path, capsys):
    work = work_folder(tmp_path)
    assert main(["--no-run", "--work", str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_slow_ns = 4.618",
        "hold_slack_slow_ns = 0.142",
        "setup_slack_fast_ns = 7.905",
        "hold_slack_fast_ns = 0.061",
        "route_violations = 0",
    ]


def test_route_clean():
    log = (CASES / "flow_route.log").read_text()
    assert route_violations(log, "") == 0


def test_route_last_run_counts():
    log = (CASES / "flow_route_left.log").read_text()
    drc = (CASES / "flow_route_drc_left.rpt").read_text()
    assert route_violations(log, drc) == 2


# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("setup, hold, worst", [
    ((1.5, 0.2, 9.0), (0.3, 0.05, 2.0), (0.2, 0.05)),
    ((0.2, 1.5, 9.0), (0.05, 0.3, 2.0), (0.2, 0.05)),
    ((9.0, 1.5, 0.2), (2.0, 0.3, 0.05), (0.2, 0.05)),
    ((-0.4, 0.1, 3.0), (0.1, -0.02, 0.4), (-0.4, -0.02)),
    ((0.1, -0.4, 3.0), (-0.02, 0.1, 0.4), (-0.4, -0.02)),
])
def test_worst_slack(setup, hold, worst):
    assert timing_figures(report(setup, hold), "slow") == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("counts, final", [((5, 0), 0), ((0, 5), 5)])
def test_route_takes_last_count(counts, final):
    log = "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)
    log += "[INFO DRT-0198] Complete detail routing.\n"
    drc = "violation type: Short\n\tbbox = ( 1, 1 ) - ( 2, 2 ) on Layer Metal2\n" * final
    assert route_violations(log, drc) == final


# -----------------------------------------------------------------------------
# Missing and garbled reports
# -----------------------------------------------------------------------------

def test_missing_report(tmp_path):
    work = work_folder(tmp_path)
    (work / "timing" / "fast.rpt").unlink()
    with pytest.raises(ReportError):
        collect(work)
    assert main(["--no-run", "--work", str(work)]) == 1


def test_missing_route_log(tmp_path):
    work = work_folder(tmp_path)
    (work / "logs" / STAGES / "5_2_route.log").unlink()
    assert main(["--no-run", "--work", str(work)]) == 1


def test_empty_folder(tmp_path):
    assert main(["--no-run", "--work", str(tmp_path)]) == 1


@pytest.mark.parametrize("old, new", [
    ("4.618   slack (MET)", "4.6l8   slack (MET)"),          # garbled number
    ("=== hold ===\n", ""),                                  # hold section lost
    ("=== end ===\n", ""),                                   # truncated
    ("derate set_timing_derate -late 1.0500\n", ""),         # no late derate
    ("-early 0.9500", "-early 1.0000"),                      # wrong derate
    ("worst slack min 0.142", "worst slack min 0.412"),      # summary disagrees
    ("worst slack max 4.618\n", ""),                         # summary incomplete
    ("=== checks ===\n", "=== checks ===\nWarning: There are 2 unconstrained endpoints.\n"),
])
def test_garbled_timing(old, new):
    assert old in SLOW
    with pytest.raises(ReportError):
        timing_figures(SLOW.replace(old, new, 1), "slow")


def test_no_paths():
    text = SLOW.replace("=== hold ===\n", "=== hold ===\nNo paths found.\n")
    with pytest.raises(ReportError):
        timing_figures(text, "slow")


def test_garbled_timing_fails_bench(tmp_path):
    work = work_folder(tmp_path, fast=FAST.replace("7.905   slack", "7.9O5   slack"))
    assert main(["--no-run", "--work", str(work)]) == 1


@pytest.mark.parametrize("log, drc", [
    ("[INFO DRT-0199]   Number of violations = 0.\n", ""),                # routing not complete
    ("[INFO DRT-0198] Complete detail routing.\n", ""),                   # no count
    ("[INFO DRT-0199]   Number of violations = many.\n"
     "[INFO DRT-0198] Complete detail routing.\n", ""),                    # garbled count
    ("[INFO DRT-0199]   Number of violations = 0.\n"
     "[INFO DRT-0198] Complete detail routing.\n", "violation type: Short\n"),  # report disagrees
])
def test_garbled_route(log, drc):
    with pytest.raises(ReportError):
        route_violations(log, drc)


# -----------------------------------------------------------------------------
# Slack of each clock, area and CPU time
# -----------------------------------------------------------------------------
AREA = "=== area ===\nDesign area 36539.2 um^2 41% utilization.\n"


def test_group_slacks_known_answer():
    sections = split_sections(SLOW)
    assert group_slacks(sections["setup"], "setup") == pytest.approx(
        {"asynchronous": 48.767, "fb_div": 4.618, "ref_clk": 58.704}, abs=1e-9)
    assert group_slacks(sections["hold"], "hold") == pytest.approx(
        {"asynchronous": 0.512, "fb_div": 0.142, "ref_clk": 0.377}, abs=1e-9)


@pytest.mark.parametrize("slacks", [(0.4, 0.1, 2.0), (2.0, 0.1, 0.4), (0.1, 2.0, 0.4)])
def test_group_slacks_worst_in_any_order(slacks):
    lines = "".join(path(slack, "clk_out") for slack in slacks).splitlines()
    assert group_slacks(lines, "setup") == pytest.approx({"clk_out": 0.1}, abs=1e-9)


def test_group_slacks_garbled():
    lines = path(0.4, "clk_out").replace("0.400", "O.400").splitlines()
    with pytest.raises(ReportError):
        group_slacks(lines, "setup")
    lines = path(0.4, "clk_out").replace("Path Group: clk_out\n", "").splitlines()
    with pytest.raises(ReportError):
        group_slacks(lines, "setup")


def test_design_area():
    assert design_area(SLOW.replace("=== end ===", AREA + "=== end ===")) == pytest.approx(36539.2)


@pytest.mark.parametrize("area", ["", "=== area ===\n", "=== area ===\nDesign area 36539.2 um^2 41% utilization\n",
                                  AREA + "Design area 1.0 um^2 1% utilization.\n"])
def test_design_area_garbled(area):
    with pytest.raises(ReportError):
        design_area(SLOW.replace("=== end ===", area + "=== end ==="))


def test_cpu_seconds():
    assert cpu_seconds("flow time: 640.10 s wall, 590.25 s user, 21.50 s system\n") == pytest.approx(611.75)


@pytest.mark.parametrize("text", ["", "flow time: 640.10 s wall, 590.25 s user\n",
                                  "flow time: 1.00 s wall, 1.00 s user, 1.00 s system\n" * 2])
def test_cpu_seconds_garbled(text):
    with pytest.raises(ReportError):
        cpu_seconds(text)


def test_loop_logic_bench(tmp_path, capsys):
    stages = Path("ihp-sg13g2") / "raglo_synth_logic" / "raglo"
    work = tmp_path
    (work / "timing").mkdir()
    (work / "timing" / "slow.rpt").write_text(SLOW.replace("=== end ===", AREA + "=== end ==="))
    (work / "timing" / "fast.rpt").write_text(FAST.replace("=== end ===", AREA + "=== end ==="))
    (work / "logs" / stages).mkdir(parents=True)
    (work / "reports" / stages).mkdir(parents=True)
    shutil.copy(CASES / "flow_route.log", work / "logs" / stages / "5_2_route.log")
    shutil.copy(CASES / "flow_route_drc_clean.rpt", work / "reports" / stages / "5_route_drc.rpt")
    (work / "flow_time.txt").write_text("flow time: 640.10 s wall, 590.25 s user, 21.50 s system\n")
    assert main(["--no-run", "--design", "raglo_synth_logic", "--work", str(work)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:5] == ["setup_slack_slow_ns = 4.618", "hold_slack_slow_ns = 0.142",
                       "setup_slack_fast_ns = 7.905", "hold_slack_fast_ns = 0.061", "route_violations = 0"]
    assert "setup_slack_slow_fb_div_ns = 4.618" in out
    assert "hold_slack_slow_ref_clk_ns = 0.377" in out
    assert out[-2:] == ["area_um2 = 36539.2", "flow_cpu_s = 611.8"]
    (work / "flow_time.txt").unlink()
    assert main(["--no-run", "--design", "raglo_synth_logic", "--work", str(work)]) == 1
