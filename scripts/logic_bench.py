#!/usr/bin/env python3
# =============================================================================
# logic_bench.py  Icarus runs of the logic testbench and reset test
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from contextlib import nullcontext
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# top, sources below the root, figure printed by the bench, figure printed here
BENCHES = (
    ("logic_tb", ("rtl/raglo_model.sv", "rtl/raglo_trim.sv", "benches/logic_tb.sv"), "failures", "failures"),
    ("reset_tb", ("rtl/raglo_trim.sv", "benches/reset_tb.sv"), "unknown_outputs", "unknown_outputs"),
)


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figure(text, name):
    """The count printed once as 'name = N'. A second line, or a line that
    starts with the name and holds anything but a whole number, is an error."""
    values = []
    for line in text.splitlines():
        if not re.match(rf"\s*{re.escape(name)}\s*=", line):
            continue
        match = re.fullmatch(rf"\s*{re.escape(name)} = (\d+)\s*", line)
        if match is None:
            raise BenchError(f"garbled figure line {line.strip()!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of {name}, need exactly one")
    return values[0]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed ({error})") from error
    log.write_text(result.stdout + result.stderr)
    return result


def simulate(root, folder, top, sources):
    """Compile and run one testbench in folder, and return what it printed.
    Its lines that hold FAIL go to stderr."""
    missing = [source for source in sources if not (root / source).is_file()]
    if missing:
        raise BenchError(f"{top}: missing {', '.join(missing)}")

    binary = folder / f"{top}.vvp"
    command = (["iverilog", "-g2012", "-I", str(root / "benches"), "-s", top, "-o", str(binary)]
               + [str(root / source) for source in sources])
    result = run(command, folder, folder / f"{top}.compile.log")
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"{top}: iverilog failed with status {result.returncode}:\n{result.stderr.strip()}")

    result = run(["vvp", "-n", str(binary)], folder, folder / f"{top}.log")
    if result.returncode != 0:
        raise BenchError(f"{top}: vvp failed with status {result.returncode}:\n{result.stderr.strip()}")

    for line in result.stdout.splitlines():
        if "FAIL" in line:
            print(line, file=sys.stderr)
    return result.stdout


def run_bench(root, folder, top, sources, name):
    """Compile and run one testbench, and return its figure."""
    text = simulate(root, folder, top, sources)
    try:
        return figure(text, name)
    except BenchError as error:
        raise BenchError(f"{top}: {error}") from error


def run_all(benches, label, description, argv=None):
    """Run every testbench of benches and print the figures, as the command
    bench label. Returns the exit status."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--root", type=Path, default=ROOT, help="folder holding rtl/ and benches/")
    args = parser.parse_args(argv)

    # signoff gives each run its own folder; a run by hand gets a temporary one
    work = os.environ.get("SIGNOFF_DIR")
    with nullcontext(work) if work else tempfile.TemporaryDirectory(prefix=f"{label}_") as folder:
        try:
            figures = [(shown, run_bench(args.root.resolve(), Path(folder), top, sources, name))
                       for top, sources, name, shown in benches]
        except BenchError as error:
            print(f"{label}: {error}", file=sys.stderr)
            return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


def main(argv=None):
    return run_all(BENCHES, "logic_bench", "Run the logic testbench and the reset test in Icarus.", argv)


if __name__ == "__main__":
    sys.exit(main())
