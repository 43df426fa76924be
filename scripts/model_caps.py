#!/usr/bin/env python3
# =============================================================================
# model_caps.py  Block characterisation for the real-number model
# =============================================================================
#
# Every figure comes from block runs at the bench's corner: the inductor's
# admittance against frequency, and the core, the tank and the divider's
# clock input driven by a large sine against amplitude. The model solves the
# oscillation from these alone, so no oscillating core or whole circuit
# enters the table.

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

F_DRIVE    = 4.884e9                     # VCO at code 8, 0.6 V
INDUCTOR_F = (4.0e9, 6.0e9, 41)          # first, last, points

# amplitude grids, V peak of the fundamental per side
CORE_AMPLITUDES = tuple(round(0.20 + 0.05 * step, 2) for step in range(11))
TANK_AMPLITUDES = (0.20, 0.30, 0.40, 0.50, 0.60, 0.70)
LOAD_AMPLITUDES = (0.20, 0.45, 0.70)

# The core's common mode is left free, as in the VCO, and loaded by this
# much per side, about the varactor branch, the divider and the wires that
# also load it there. Its differential part is taken off again.
CORE_COMMON_LOAD = 300e-15

TANK_COMMON = 0.45

# Every block deck places the tank through this line, which follows the
# tank cell's port list.
TANK_INSTANCE = "xtank vdd 0 p n vtune vfine band0 band1 band2 band3 ib en tank"


class ExtractionFailed(Exception):
    pass


def bench_setting():
    """Run folder, header text, cell netlist and corner name that signoff
    gives a command bench."""
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            os.environ["SIGNOFF_NETLIST"], os.environ.get("SIGNOFF_CORNER", "unnamed"))


# -----------------------------------------------------------------------------
# Arithmetic
# -----------------------------------------------------------------------------

def fundamental(in_phase, quadrature, amplitude, frequency, span):
    """Capacitance and conductance per side of a side driven by
    amplitude * sin(wt), from the integrals over span of its current times
    cos(wt) and sin(wt). span holds whole periods."""
    if amplitude <= 0 or frequency <= 0 or span <= 0:
        raise ExtractionFailed(f"no drive: {amplitude} V at {frequency} Hz over {span} s")
    omega = 2 * math.pi * frequency
    return 2 * in_phase / (omega * amplitude * span), 2 * quadrature / (amplitude * span)


def wire_capacitance(sources):
    """Estimated wire capacitance per side on the VCO nodes, summed from the
    named capacitors of the wire-load files, such as c_wire_clk_p."""
    total = 0.0
    for path, name in sources:
        text = Path(path).read_text()
        found = re.search(rf"(?mi)^{name}\s+\S+\s+\S+\s+([\d.]+)f\s*$", text)
        if not found:
            raise ExtractionFailed(f"{path} holds no capacitor {name} in fF")
        total += float(found.group(1)) * 1e-15
    return total


def read_figures(text, names):
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise ExtractionFailed(f"no figure {name} in the run's output")
        try:
            figures[name] = float(found[-1])
        except ValueError:
            raise ExtractionFailed(f"figure {name} reads {found[-1]!r}") from None
    return figures


def read_rows(text, name, count, width):
    """Rows name_0 to name_<count-1>, each 'name_N = v1 v2 ...' with width
    numbers, in order."""
    rows = []
    for index in range(count):
        found = re.findall(rf"(?m)^{re.escape(name)}_{index}\s*=(.*)$", text)
        if not found:
            raise ExtractionFailed(f"no row {name}_{index} in the run's output")
        fields = found[-1].split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ExtractionFailed(f"row {name}_{index} reads {found[-1].strip()!r}") from None
        if len(values) != width:
            raise ExtractionFailed(f"row {name}_{index} holds {len(values)} numbers, not {width}")
        rows.append(tuple(values))
    return rows


def tag(code, vtune, amplitude):
    return f"c{code}_v{round(vtune * 10)}_a{round(amplitude * 100)}"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "ROOT": str(ROOT)})
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    trouble = re.findall(r"(?mi)^.*(?:error|timestep too small|aborted).*$", output)
    if done.returncode or trouble:
        raise ExtractionFailed(f"ngspice failed in {folder / name}: {(trouble or ['exit code %d' % done.returncode])[0]}")
    return output


def projections(name, drive, amplitude, periods_from, periods_to):
    """Control lines that echo the integrals of -i(drive) against cos and sin
    of the drive frequency, as name_qc and name_qs."""
    start, stop = periods_from / F_DRIVE, periods_to / F_DRIVE
    return [f"let ic = -i({drive})*cos(w*time)", f"let is = -i({drive})*sin(w*time)",
            f"meas tran qc integ ic from={start:.9g} to={stop:.9g}",
            f"meas tran qs integ is from={start:.9g} to={stop:.9g}",
            f'echo "{name}_qc = $&qc"', f'echo "{name}_qs = $&qs"']


def admittance(figures, name, amplitude, periods):
    return fundamental(figures[f"{name}_qc"], figures[f"{name}_qs"], amplitude, F_DRIVE, periods / F_DRIVE)


def inductor_admittance(folder, header):
    """The inductor's admittance per side, (frequency, G, B), differential
    drive."""
    first, last, count = INDUCTOR_F
    text = f"""* inductor alone
{header}
xind p n 0 raglo_ind
vp p 0 dc 0 ac 0.5
vn n 0 dc 0 ac 0.5 180
.control
ac lin {count} {first:g} {last:g}
let y = -i(vp)/0.5
let index = 0
while index < {count}
  let f_at = real(frequency[index])
  let g_at = real(y[index])
  let b_at = imag(y[index])
  echo "inductor_$&index = $&f_at $&g_at $&b_at"
  let index = index + 1
end
.endc
.end
"""
    return read_rows(run(folder, "inductor", text), "inductor", count, 3)


def core_admittance(folder, header, netlist):
    """The core per side, (amplitude, C, G), driven differentially with its
    common mode free."""
    lines = ["* core driven at its balance point", header, f'.include "{netlist}"',
             ".param vamp = 0.45",
             "vdd  vdd 0 {vdd}", "venb enb 0 0", "iref ib  0 100u",
             "xcore vdd 0 p n ib enb vco_core",
             f"ccp p 0 {CORE_COMMON_LOAD:g}", f"ccn n 0 {CORE_COMMON_LOAD:g}",
             f"vd p n sin(0 {{2*vamp}} {F_DRIVE:g} 0 0 0)",
             f".tran 2p {30 / F_DRIVE:.6g} 0 2p",
             ".control", f"let w = {2 * math.pi * F_DRIVE:.9g}"]
    for amplitude in CORE_AMPLITUDES:
        lines += [f"alterparam vamp = {amplitude}", "reset", "run"]
        lines += projections(f"core_a{round(amplitude * 100)}", "vd", amplitude, 15, 30)
    lines += [".endc", ".end", ""]
    output = run(folder, "core", "\n".join(lines))
    names = [f"core_a{round(amplitude * 100)}_{kind}" for amplitude in CORE_AMPLITUDES for kind in ("qc", "qs")]
    figures = read_figures(output, names)
    rows = []
    for amplitude in CORE_AMPLITUDES:
        c, g = admittance(figures, f"core_a{round(amplitude * 100)}", amplitude, 15)
        rows.append((amplitude, c - CORE_COMMON_LOAD, g))
    return rows


def tank_admittance(folder, header, netlist, points, name="tank"):
    """The tank per side at each (code, vtune), {point: [(amplitude, C, G)]},
    driven differentially."""
    lines = [f"* tank driven at {len(points)} points", header, f'.include "{netlist}"',
             ".param vamp = 0.45", ".param b0 = 0 b1 = 0 b2 = 0 b3 = 0",
             "vdd vdd 0 {vdd}", "vtune vtune 0 0.6", "vfine vfine 0 0.6", "ven en 0 {vdd}",
             f"vp p 0 sin({TANK_COMMON} {{vamp}} {F_DRIVE:g} 0 0 0)",
             f"vn n 0 sin({TANK_COMMON} {{vamp}} {F_DRIVE:g} 0 0 180)",
             "vb0 band0 0 {b0*vdd}", "vb1 band1 0 {b1*vdd}",
             "vb2 band2 0 {b2*vdd}", "vb3 band3 0 {b3*vdd}",
             "* the core's bias diode, which the tank's gate return mirrors",
             "iref ib 0 100u",
             "xdiode ib ib vdd vdd sg13_lv_pmos w=30u l=0.5u ng=2 m=1",
             TANK_INSTANCE,
             f".tran 2p {30 / F_DRIVE:.6g} 0 2p",
             ".control", f"let w = {2 * math.pi * F_DRIVE:.9g}"]
    for code, vtune in points:
        lines += [f"alterparam b{bit} = {(code >> bit) & 1}" for bit in range(4)]
        for amplitude in TANK_AMPLITUDES:
            lines += [f"alterparam vamp = {amplitude}", "reset", f"alter vtune dc = {vtune}", "run"]
            lines += projections(f"tank_{tag(code, vtune, amplitude)}", "vp", amplitude, 20, 30)
    lines += [".endc", ".end", ""]
    output = run(folder, name, "\n".join(lines))
    names = [f"tank_{tag(code, vtune, amplitude)}_{kind}"
             for code, vtune in points for amplitude in TANK_AMPLITUDES for kind in ("qc", "qs")]
    figures = read_figures(output, names)
    return {(code, vtune): [(amplitude, *admittance(figures, f"tank_{tag(code, vtune, amplitude)}", amplitude, 10))
                            for amplitude in TANK_AMPLITUDES]
            for code, vtune in points}


def load_admittance(folder, header, netlist):
    """The divider's clock input per side in place, with its buffers, driven
    from a stiff source, (amplitude, C, G)."""
    body = (ROOT / "benches" / "divider_op.sp").read_text().split("\n", 1)[1]
    circuit = body.split("\n.control", 1)[0]
    if circuit == body:
        raise ExtractionFailed("benches/divider_op.sp has no .control block")
    lines = ["* divider clock load", header, f'.include "{netlist}"', circuit,
             f".param fin = {F_DRIVE:g}", ".param rsrc = 1",
             ".control", "save v(clk_p) i(vclkp)", f"let w = {2 * math.pi * F_DRIVE:.9g}"]
    for amplitude in LOAD_AMPLITUDES:
        lines += [f"alterparam amp = {amplitude}", "reset", "tran 2p 6n 0 2p"]
        lines += projections(f"load_a{round(amplitude * 100)}", "vclkp", amplitude, 15, 29)
    lines += [".endc", ".end", ""]
    output = run(folder, "divider", "\n".join(lines))
    names = [f"load_a{round(amplitude * 100)}_{kind}" for amplitude in LOAD_AMPLITUDES for kind in ("qc", "qs")]
    figures = read_figures(output, names)
    return [(amplitude, *admittance(figures, f"load_a{round(amplitude * 100)}", amplitude, 14))
            for amplitude in LOAD_AMPLITUDES]


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def submit_blocks(folder, header, netlist, points, pool):
    """Every block run of the characterisation at the bench's corner,
    submitted to pool, with the tank split into three runs."""
    folder = Path(folder)
    points = sorted(set(points))
    shares = [points[index::3] for index in range(3) if points[index::3]]
    return {"inductor": [pool.submit(inductor_admittance, folder, header)],
            "core": [pool.submit(core_admittance, folder, header, netlist)],
            "tank": [pool.submit(tank_admittance, folder, header, netlist, share, f"tank{index}")
                     for index, share in enumerate(shares)],
            "load": [pool.submit(load_admittance, folder, header, netlist)]}


def collect_blocks(runs):
    """The table of the block runs that submit_blocks started."""
    tank = {}
    for part in runs["tank"]:
        tank.update(part.result())
    wire = wire_capacitance([(ROOT / "spice" / "wires.spice", "c_wire_clk_p")])
    return {"inductor": runs["inductor"][0].result(), "core": runs["core"][0].result(),
            "load": runs["load"][0].result(), "wire": wire, "tank": tank}


def write_table(path, corner, table):
    lines = [f"# Written by scripts/model_caps.py at corner {corner} from block runs.",
             "# Per side: amplitude in V peak, capacitance in fF, conductance and",
             "# susceptance in mS, frequency in GHz.",
             f"wire {table['wire'] * 1e15:.3f}",
             "# inductor  frequency  conductance  susceptance"]
    lines += [f"inductor {f / 1e9:.4f} {g * 1e3:.6f} {b * 1e3:.6f}" for f, g, b in table["inductor"]]
    lines.append("# core  amplitude  capacitance  conductance")
    lines += [f"core {a:.3f} {c * 1e15:.3f} {g * 1e3:.6f}" for a, c, g in table["core"]]
    lines.append("# load  amplitude  capacitance  conductance")
    lines += [f"load {a:.3f} {c * 1e15:.3f} {g * 1e3:.6f}" for a, c, g in table["load"]]
    lines.append("# tank  code  vtune  amplitude  capacitance  conductance")
    for (code, vtune), rows in sorted(table["tank"].items()):
        lines += [f"tank {code} {vtune:.1f} {a:.3f} {c * 1e15:.3f} {g * 1e3:.6f}" for a, c, g in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def run_icarus(folder, top, sources, table):
    """Compile and run one SystemVerilog testbench of the model on a table,
    and return what it printed."""
    folder = Path(folder)
    binary = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary), f'-P{top}.TABLE="{table}"']
    command += [str(ROOT / source) for source in sources]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if done.returncode or not binary.is_file():
            raise ExtractionFailed(f"iverilog failed on {top}: {done.stderr.strip()}")
        done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ExtractionFailed(f"Icarus is not installed ({error})") from error
    (folder / f"{top}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^(FATAL|ERROR)", done.stdout + done.stderr):
        raise ExtractionFailed(f"vvp failed on {top}: {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout
