#!/usr/bin/env python3
# =============================================================================
# model_caps.py  Block capacitances for the real-number model
# =============================================================================
#
# Every figure comes from block runs at the bench's corner: the inductor
# alone, the divider's clock input, the tank driven at the oscillation
# amplitude and the core oscillating at balance against a reference tank.
# No whole-circuit frequency enters the table.

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

L_TANK     = 1.4e-9
F_START    = 4.884e9
AMPLITUDES = (0.40, 0.50)            # per side, V; the tank is read at both
REFERENCE  = (7, 0.6)                # sets the divider's drive level
CORE_STOP  = 25e-9
CORE_FROM  = 15e-9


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

def side_capacitance(frequency, q):
    """Capacitance per side that resonates with L_TANK at frequency, with the
    inductor's series loss: f = sqrt(1 - 1/Q^2) / (2 pi sqrt(L C / 2))."""
    if frequency <= 0 or q <= 1:
        raise ExtractionFailed(f"no resonance at {frequency} Hz with Q = {q}")
    return 2.0 * (1.0 - 1.0 / q**2) / ((2 * math.pi * frequency) ** 2 * L_TANK)


def model_frequency(c_side, q):
    """Output frequency (Hz) of the VCO divided by two, as raglo_model gives it."""
    return math.sqrt(1.0 - 1.0 / q**2) / (2 * math.pi * math.sqrt(L_TANK * c_side / 2.0)) / 2.0


def wire_capacitance(sources):
    """Estimated wire capacitance per side on the VCO nodes, summed from the
    hand-written levels: c_wire_p in the VCO and c_wire_clk_p in the macro."""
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


def inductor_q(folder, header):
    text = f"""* inductor alone
{header}
xind p n 0 raglo_ind
vp p 0 dc 0 ac 0.5
vn n 0 dc 0 ac 0.5 180
.control
ac lin 1 {F_START:g} {F_START:g}
let z = 1/(-i(vp))
let q = mean(imag(z)/real(z))
echo "q = $&q"
.endc
.end
"""
    return read_figures(run(folder, "inductor", text), ["q"])["q"]


def tank_figures(folder, header, netlist, points, frequency):
    """C and G per side of the tank at each (code, vtune), driven
    differentially about 0.45 V. Code 0 is driven at both amplitudes for the
    slope against amplitude at each vtune, which the band array leaves alone;
    the other codes at their mean. Returns functions of the amplitude."""
    period = 1.0 / frequency
    middle = sum(AMPLITUDES) / 2
    runs = []
    for code in sorted({code for code, _ in points} | {0}):
        for vtune in sorted({v for _, v in points}):
            if (code, vtune) in points or code == 0:
                for amplitude in (AMPLITUDES if code == 0 else (middle,)):
                    runs.append((code, vtune, amplitude))
    lines = ["* tank at the oscillation amplitude", header, f'.include "{netlist}"',
             f".param freq = {frequency:.6g}", ".param vamp = 0.45",
             ".param b0 = 0 b1 = 0 b2 = 0 b3 = 0",
             "vdd vdd 0 {vdd}", "vtune vtune 0 0.6",
             "vp p 0 sin(0.45 {vamp} {freq} 0 0 0)",
             "vn n 0 sin(0.45 {vamp} {freq} 0 0 180)",
             "vb0 band0 0 {b0*vdd}", "vb1 band1 0 {b1*vdd}",
             "vb2 band2 0 {b2*vdd}", "vb3 band3 0 {b3*vdd}",
             "* the core's bias diode, which the tank's gate return mirrors",
             "iref ib 0 100u",
             "xdiode ib ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=1",
             "xtank vdd 0 p n vtune band0 band1 band2 band3 ib tank",
             f".tran 2p {30 * period:.6g} 0 2p",
             ".control",
             f"let w = {2 * math.pi * frequency:.9g}",
             f"let tstart = {20 * period:.9g}",
             f"let tend = {30 * period:.9g}"]
    names = []
    for code, vtune, amplitude in runs:
        tag = f"c{code}_v{round(vtune * 10)}_a{round(amplitude * 100)}"
        names += [f"ctank_{tag}", f"gtank_{tag}"]
        lines += [f"alterparam b{bit} = {(code >> bit) & 1}" for bit in range(4)]
        lines += [f"alterparam vamp = {amplitude}", "reset",
                  f"alter vtune dc = {vtune}", "run",
                  "let ic = -i(vp)*cos(w*time)", "let is = -i(vp)*sin(w*time)",
                  "meas tran qc integ ic from=$&tstart to=$&tend",
                  "meas tran qs integ is from=$&tstart to=$&tend",
                  f"let ctank = 2*qc/(w*{amplitude}*(tend-tstart))",
                  f"let gtank = 2*qs/({amplitude}*(tend-tstart))",
                  f'echo "ctank_{tag} = $&ctank"', f'echo "gtank_{tag} = $&gtank"']
    lines += [".endc", ".end", ""]
    figures = read_figures(run(folder, "tank", "\n".join(lines)), names)

    def value(kind, code, vtune, amplitude):
        return figures[f"{kind}tank_c{code}_v{round(vtune * 10)}_a{round(amplitude * 100)}"]

    result = {}
    for code, vtune in points:
        entry = {}
        for kind in ("c", "g"):
            low, high = (value(kind, 0, vtune, amplitude) for amplitude in AMPLITUDES)
            slope = (high - low) / (AMPLITUDES[1] - AMPLITUDES[0])
            base = (low + high) / 2 if code == 0 else value(kind, code, vtune, middle)
            entry[kind] = (lambda amplitude, base=base, slope=slope: base + slope * (amplitude - middle))
        result[(code, vtune)] = entry
    return result


def core_balance(folder, header, netlist, references):
    """The core oscillating with the tank inductor against each reference, a
    capacitance per side and a differential loss. Gives the frequency and the
    differential peak amplitude of each."""
    lines = ["* core at balance against reference tanks", header, f'.include "{netlist}"',
             ".param cref = 700f", ".param rloss = 5k",
             "vdd vdd 0 {vdd}", "venb enb 0 0", "iref ib 0 100u",
             "xcore vdd 0 p n ib enb vco_core",
             "xind p n 0 raglo_ind",
             "* reference tank: the rest of the tank as a capacitance and a loss",
             "crp p 0 {cref}", "crn n 0 {cref}", "rloss p n {rloss}",
             ".ic v(p)=0.7 v(n)=0.3",
             f".tran 1p {CORE_STOP:g} 0 2p",
             ".control"]
    for index, (c_ref, r_loss) in enumerate(references):
        lines += [f"alterparam cref = {c_ref:.6g}", f"alterparam rloss = {r_loss:.6g}", "reset", "run",
                  "let vd = v(p) - v(n)",
                  f"meas tran t_first when vd=0 rise=1 td={CORE_FROM:g}",
                  f"meas tran t_last when vd=0 rise=31 td={CORE_FROM:g}",
                  "let fvco = 30/(t_last - t_first)",
                  f"meas tran vmax max vd from={CORE_FROM:g} to={CORE_STOP:g}",
                  f"meas tran vmin min vd from={CORE_FROM:g} to={CORE_STOP:g}",
                  "let apeak = (vmax - vmin)/2",
                  f'echo "fvco_{index} = $&fvco"', f'echo "apeak_{index} = $&apeak"']
    lines += [".endc", ".end", ""]
    names = [f"{kind}_{index}" for index in range(len(references)) for kind in ("fvco", "apeak")]
    figures = read_figures(run(folder, "core", "\n".join(lines)), names)
    return [(figures[f"fvco_{index}"], figures[f"apeak_{index}"]) for index in range(len(references))]


def divider_load(folder, header, netlist, frequency, amplitude):
    """Clock load per side of the divider in place, with its buffers, driven
    at the oscillation's frequency and amplitude from a stiff source."""
    body = (ROOT / "benches" / "divider_op.sp").read_text().split("\n", 1)[1]
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    # the headroom figures read none on an extracted divider
    body = re.sub(r"(?m)^.*vdsat_margin.*$", "", body)
    text = "\n".join(["* divider clock load", header, f'.include "{netlist}"', body,
                      f".param fin = {frequency:.6g}", f".param amp = {amplitude:.4g}",
                      ".param rsrc = 1", ".end", ""])
    return read_figures(run(folder, "divider", text), ["clock_load_ff"])["clock_load_ff"] * 1e-15


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def extract(folder, header, netlist, points):
    """Inductor Q, load per side and, for each (code, vtune), the core's and
    the tank's capacitance per side at that point's own amplitude."""
    folder = Path(folder)
    q = inductor_q(folder, header)
    wires = wire_capacitance([(ROOT / "spice" / "vco.spice", "c_wire_p"),
                              (ROOT / "spice" / "raglo.spice", "c_wire_clk_p")])
    wanted = sorted(set(points) | {REFERENCE})
    tank = tank_figures(folder, header, netlist, wanted, F_START)

    # first pass at the reference point sets the divider's drive
    guess = 60e-15
    reference_tank = tank[REFERENCE]
    c_ref = reference_tank["c"](0.45) + guess + wires
    r_loss = 2.0 / reference_tank["g"](0.45)
    (f_ref, a_ref), = core_balance(folder / "reference", header, netlist, [(c_ref, r_loss)])
    load = divider_load(folder, header, netlist, f_ref, a_ref / 2) + wires

    # each point against its own reference tank
    references = []
    for point in wanted:
        c_tank = tank[point]["c"](a_ref / 2)
        g_tank = tank[point]["g"](a_ref / 2)
        references.append((c_tank + load, 2.0 / g_tank))
    balance = core_balance(folder, header, netlist, references)

    rows = []
    for point, (c_ref, _), (f_vco, a_peak) in zip(wanted, references, balance):
        c_core = side_capacitance(f_vco, q) - c_ref
        c_tank = tank[point]["c"](a_peak / 2)
        if point in points:
            rows.append((point[0], point[1], c_core, c_tank, a_peak))
    return q, load, rows


def write_table(path, corner, q, load, rows):
    lines = [f"# Written by scripts/model_caps.py at corner {corner} from block runs.",
             "# Capacitances per side in fF, core with the inductor's own.",
             f"inductor {q:.5f}",
             f"load {load * 1e15:.3f}",
             "# point code vtune c_core c_tank (amplitude, V peak differential)"]
    for code, vtune, c_core, c_tank, amplitude in rows:
        lines.append(f"point {code} {vtune:.1f} {c_core * 1e15:.3f} {c_tank * 1e15:.3f}  # {amplitude:.3f}")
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
