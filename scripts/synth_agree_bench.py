#!/usr/bin/env python3
# =============================================================================
# synth_agree_bench.py  Whole loop on transistors beside the loop model
# =============================================================================

import json
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

from model_caps import run
from range_search import SimulationFailed
from synth_model import (COARSE_POINTS, COARSE_STEP, FINE_POINTS, FINE_STEP, BLOCKS, block_deck, frequencies,
                         lo_body, runs_deck, table_name)

ROOT = Path(__file__).resolve().parent.parent

# figures that the loop deck prints about its open run and start
OPEN_FIGURES = ("kick_cm_v", "vset_v", "fine_step_mv", "tune_open", "f_open_mhz", "open_offset_mhz",
                "lock_vtune_v", "ref_edge3_s")
# the pump deck's state at lock, each node's offset from cp, and the loop
# deck's parameters that take it
PUMP_NODES   = ("ib", "ns", "ps", "dum", "nsr", "rep", "psr", "t1", "d1", "t2", "d2a", "d2b", "n2", "vbp", "cz")
PUMP_START   = {"pump_cp_rise_v": "cp_lock_v", **{f"pump_rise_{node}": f"rise_{node}" for node in PUMP_NODES}}
PUMP_FIGURES = ("pump_vset_v", "pump_plateau_ua", "pump_plateau_move_pct", *PUMP_START)
TROUBLE = re.compile(r"(?mi)^.*(?:error|timestep too small|aborted|failed!).*$")


# -----------------------------------------------------------------------------
# Transistor run
# -----------------------------------------------------------------------------

def loop_deck(header, netlist, name="synth_agree.sp"):
    """A deck of benches/ with the corner's header and the cells, $ROOT
    written out as signoff does for its own decks."""
    lines = (ROOT / "benches" / name).read_text().split("\n")
    body = re.sub(r"(?m)^\.end\s*$", "", "\n".join(lines[1:]))
    body = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), body)
    return "\n".join([lines[0], header, f'.include "{netlist}"', body, ".end", ""])


def with_start(text, values):
    """The loop deck with each named .param or control vector set to the
    given value."""
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^(\.param|let)\s+{name}\s*=.*$", rf"\g<1> {name} = {value!r}", text)
        if count != 1:
            raise SimulationFailed(f"the loop deck has {count} lines that set {name}")
    return text


def pump_start(output):
    """The pump's state at lock from the pump deck's output, as the loop
    deck's start parameters."""
    found = {}
    for name in PUMP_FIGURES:
        value = re.findall(rf"(?m)^{name}\s*=\s*\"?([-+0-9.eE]+)", output)
        if not value:
            raise SimulationFailed(f"the pump run printed no {name}")
        found[name] = float(value[-1])
    return found, {parameter: found[name] for name, parameter in PUMP_START.items()}


def loop_run(folder, text, name="loop"):
    """Run a deck and return its output and its own CPU seconds. The child
    is reaped by wait4, which gives its usage alone while the model's runs
    go on beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        child = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                 env={**os.environ, "ROOT": str(ROOT)})
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / f"{name}.log").read_text(errors="replace")
    trouble = TROUBLE.findall(output)
    if child.returncode or trouble:
        raise SimulationFailed(f"ngspice failed in {folder}: {(trouble or ['exit code %d' % child.returncode])[0]}")
    return output, usage.ru_utime + usage.ru_stime


# -----------------------------------------------------------------------------
# Model's block runs
# -----------------------------------------------------------------------------

def model_runs(folder, header, netlist):
    """The block and macro runs from which the loop model takes the
    parameters of its cycle engine, one after another."""
    body = lo_body()

    def tuning(name, settings):
        text = runs_deck(header, netlist, body, 8, settings)
        return frequencies(folder / name, text, [table_name(index) for index in range(len(settings))])

    outputs = {name: run(folder / name, name, block_deck(deck, header, netlist)) for name, deck in BLOCKS.items()}
    fine = {v: tuning(f"fine_{v:g}V", [(v - FINE_STEP, 0.6), (v + FINE_STEP, 0.6)]) for v in FINE_POINTS}
    coarse = {v: tuning(f"coarse_{v:g}V", [(0.6, v - COARSE_STEP), (0.6, v + COARSE_STEP)]) for v in COARSE_POINTS}
    return {"outputs": outputs, "fine": {f"{v:g}": list(f) for v, f in fine.items()},
            "coarse": {f"{v:g}": list(f) for v, f in coarse.items()}}


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def script(folder, arguments):
    """Run one of the comparison scripts and pass on what it prints."""
    done = subprocess.run([sys.executable, *arguments], cwd=ROOT, capture_output=True, text=True)
    (folder / f"{Path(arguments[0]).stem}.log").write_text(done.stdout + done.stderr)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    return done.returncode


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    started = time.time()

    found = {}

    def model_side():
        try:
            found["model"] = model_runs(folder / "model", header, netlist)
        except Exception as error:   # reported after the loop run
            found["model_error"] = error

    worker = threading.Thread(target=model_side)
    worker.start()
    try:
        pump_output, pump_cpu = loop_run(folder / "pump", loop_deck(header, netlist, "synth_agree_pump.sp"), "pump")
        pump, start = pump_start(pump_output)
        output, loop_cpu = loop_run(folder / "loop", with_start(loop_deck(header, netlist), start))
    except SimulationFailed as error:
        worker.join()
        print(f"synth_agree: {error}", file=sys.stderr)
        return 1
    worker.join()
    if "model_error" in found:
        print(f"synth_agree: the model's block runs failed: {found['model_error']}", file=sys.stderr)
        return 1
    (folder / "model_runs.json").write_text(json.dumps(found["model"], indent=1))

    for name in OPEN_FIGURES:
        value = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", output)
        if not value:
            print(f"synth_agree: the loop run printed no {name}", file=sys.stderr)
            return 1
        print(f"{name} = {value[-1].strip(chr(34))}")

    for name in PUMP_FIGURES:
        print(f"{name} = {pump[name]:.6g}")

    children = os.times()
    print(f"pump_cpu_min = {pump_cpu / 60:.2f}")
    print(f"loop_cpu_min = {loop_cpu / 60:.2f}")
    print(f"model_cpu_min = {(children.children_user + children.children_system - loop_cpu - pump_cpu) / 60:.2f}")
    print(f"wall_min = {(time.time() - started) / 60:.2f}")

    cycles = folder / "synth_agree_cycles.txt"
    status = script(folder, ["scripts/synth_agree.py", str(folder / "loop" / "synth_agree.txt"),
                             "--out", str(cycles)])
    if status:
        return status
    return script(folder, ["scripts/synth_cycles.py", "--runs", str(folder / "model_runs.json"),
                           "--cycles", str(cycles), "--loop-log", str(folder / "loop" / "loop.log")])


if __name__ == "__main__":
    sys.exit(main())
