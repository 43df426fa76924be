#!/usr/bin/env python3
"""Merge the fingers of each drawn MOS device in a Magic extraction.

Magic writes every gate finger of a drawn transistor as its own instance, so
the 15-finger varactor becomes 15 PSP evaluations per time step. This script
writes the same circuit with the fingers of one device as one instance:

    fingers in parallel   same kit model, gate, bulk, width, length and ng,
                          the same two nets as drain and source in either
                          order, and either all with as = 0 or none
    merged instance       m = number of fingers, each finger's width and
                          length, and ad, as, pd, ps the mean over the
                          fingers with each turned to the first's orientation

m, not ng, carries the count: PSP's nf is not a plain multiplier (a 15-finger
varactor as ng = 15 shows 7% less gate capacitance than 15 single fingers),
while mult scales every current and charge, and a junction's charge is linear
in its area and perimeter, so m copies of the mean finger equal the fingers.
The kit's mismatch sigma divides by sqrt(m w l), as for the fingers' sum. The
kit computes a finger's junctions itself where as = 0, so such fingers merge
only with each other. Every other line (capacitors, resistors, MIMs, comments)
is kept as Magic wrote it, so every net and its capacitance stay as extracted.

Usage: merge_fingers.py EXTRACTED.spice OUT.spice
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AVERAGED = ("ad", "as", "pd", "ps")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    """The extracted netlist cannot be read."""


def number(text):
    """SPICE number with an optional scale suffix ('5u', '0.95p', '1e15')."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                         r"(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    """Join '+' continuation lines onto the line before them."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: text}) of a MOS line, else None."""
    words = line.split()
    if len(words) < 6 or not words[0][:1].upper() == "X":
        return None
    if words[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unparsed parameter {word!r} in: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"device without {key}: {line}")
    return words[0], words[1:5], words[5], params


def group_key(nodes, model, params):
    """Devices with equal keys are fingers of one device."""
    d, g, s, b = nodes
    others = tuple(sorted((k, v) for k, v in params.items()
                          if k not in AVERAGED + ("w", "l", "ng", "m")))
    kit_junction = number(params.get("as", "0")) <= 1e-50
    return (model.lower(), g, b, frozenset((d, s)), number(params["l"]),
            number(params["w"]), number(params.get("ng", "1")), kit_junction,
            others)


def mergeable(params):
    """A finger that carries its own multiplier stays as it is."""
    return number(params.get("m", "1")) == 1


def fmt(value):
    return f"{value:.6g}"


def merge(text):
    """The extracted netlist text with parallel fingers merged."""
    lines = logical_lines(text)
    groups = {}
    out = []
    for line in lines:
        parsed = parse_mos(line)
        if parsed is None:
            out.append(line)
            continue
        name, nodes, model, params = parsed
        if not mergeable(params):
            out.append(line)
            continue
        key = group_key(nodes, model, params)
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append((name, nodes, model, params, line))
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        fingers = groups[item]
        name, nodes, model, first, line = fingers[0]
        if len(fingers) == 1:
            merged.append(line)
            continue
        total = dict.fromkeys(AVERAGED, 0.0)
        for _, f_nodes, _, params, _ in fingers:
            swap = f_nodes[0] != nodes[0]
            d_side, s_side = ("s", "d") if swap else ("d", "s")
            total["ad"] += number(params.get("a" + d_side, "0"))
            total["as"] += number(params.get("a" + s_side, "0"))
            total["pd"] += number(params.get("p" + d_side, "0"))
            total["ps"] += number(params.get("p" + s_side, "0"))
        count = len(fingers)
        kept = [f"{k}={v}" for k, v in first.items()
                if k not in AVERAGED + ("w", "l", "m")]
        merged.append(f"* {name}: {count} fingers, "
                      + " ".join(f[0] for f in fingers))
        merged.append(" ".join([name] + nodes + [model]
                               + [f"w={first['w']}", f"l={first['l']}"]
                               + [f"{k}={fmt(total[k] / count)}"
                                  for k in AVERAGED]
                               + kept + [f"m={count}"]))
    return "\n".join(merged) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        if ".subckt" not in text.lower():
            raise NetlistError(f"{argv[1]} holds no subcircuit")
        result = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("* Generated by scripts/merge_fingers.py from "
                     f"{argv[1]}; do not edit.\n" + result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
