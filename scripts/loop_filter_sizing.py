#!/usr/bin/env python3
# =============================================================================
# loop_filter_sizing.py  Loop filter values and the loop's margin
# =============================================================================
"""Loop filter values, and the loop's bandwidth and phase margin."""

import argparse
import math

import numpy as np

F_REF = 16e6
N_MID = 152.6

# The design point and the filter drawn in xschem/loop_filter.sch.
DESIGN = {"icp": 40e-6, "kf": 50e6, "fc": 95e3, "b": 35.0, "f3": 700e3, "c3": 2e-12}
DRAWN = {"c1": 6.21e-12, "c2": 211.2e-12, "r2": 46.9e3, "r3": 114e3, "c3": 2.0e-12}

# Pump current at 0.6 V (charge_pump bench), fine KVCO at the output (tank_fine
# CI run, design notes table 20), the kit's rppd and MIM spread, and the
# slow path's f_int (coarse bench) at each corner.
CORNERS = {
    "typical":   {"icp": 43.1e-6, "kf": 49.61e6, "r": 1.00, "c": 1.00, "f_int": 114.2},
    "slow_cold": {"icp": 39.9e-6, "kf": 54.84e6, "r": 1.09, "c": 1.10, "f_int": 110.1},
    "slow_hot":  {"icp": 40.9e-6, "kf": 66.27e6, "r": 1.11, "c": 1.10, "f_int": 84.0},
    "fast_cold": {"icp": 45.2e-6, "kf": 41.53e6, "r": 0.89, "c": 0.90, "f_int": 154.9},
}
KC_OVER_KF_MAX = 555.0 / 41.5


def design(icp, kf, fc, b, f3, c3, n=N_MID):
    """Type-II values for crossover fc: total C, C1, C2, R2, and R3 for a pole at f3."""
    wc = 2 * math.pi * fc
    total = icp * 2 * math.pi * kf * math.sqrt(b) / (2 * math.pi * n * wc ** 2)
    c1 = total / b
    c2 = total - c1
    r2 = math.sqrt(b) / (wc * c2)
    r3 = 1 / (2 * math.pi * f3 * c3)
    return {"c1": c1, "c2": c2, "r2": r2, "r3": r3, "c3": c3}


def transimpedance(f, c1, c2, r2, r3, c3):
    """vfine over the pump current, for the filter C1 || (R2 + C2) || (R3 + C3)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z3 = r3 + 1 / (s * c3)
    y = s * c1 + 1 / (r2 + 1 / (s * c2)) + 1 / z3
    return (1 / y) * (1 / (s * c3)) / z3


def open_loop(f, filt, icp, kf, n=N_MID, fz=0.0):
    """Icp Z(s) Kf (1 + wz/s) / (s N), with wz the slow path's zero."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * transimpedance(f, **filt) * kf * (1 + 2 * np.pi * fz / s) / (s * n)


def crossover(filt, icp, kf, n=N_MID, fz=0.0):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open loop."""
    f = np.logspace(3, 8, 50001)
    gain = open_loop(f, filt, icp, kf, n, fz)
    below = np.nonzero(np.abs(gain) < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the loop gain never crosses unity between 1 kHz and 100 MHz")
    i = below[0]
    # log interpolation between the two points around unity
    a, b = np.log(np.abs(gain[i - 1])), np.log(np.abs(gain[i]))
    t = a / (a - b)
    fc = math.exp(math.log(f[i - 1]) + t * (math.log(f[i]) - math.log(f[i - 1])))
    phase = np.degrees(np.angle(open_loop([fc], filt, icp, kf, n, fz)[0]))
    return fc, 180.0 + phase


def scaled(filt, r, c):
    return {"c1": filt["c1"] * c, "c2": filt["c2"] * c, "r2": filt["r2"] * r,
            "r3": filt["r3"] * r, "c3": filt["c3"] * c}


def report(load_pf):
    ideal = design(**DESIGN)
    print("Design point: Icp %.0f uA, Kf %.0f MHz/V, N %.1f, fc %.0f kHz, b %.0f, third pole %.0f kHz"
          % (DESIGN["icp"] * 1e6, DESIGN["kf"] / 1e6, N_MID, DESIGN["fc"] / 1e3, DESIGN["b"], DESIGN["f3"] / 1e3))
    print("  C1 %.2f pF  C2 %.1f pF  R2 %.1f kOhm  R3 %.0f kOhm  C3 %.2f pF"
          % (ideal["c1"] * 1e12, ideal["c2"] * 1e12, ideal["r2"] / 1e3, ideal["r3"] / 1e3, ideal["c3"] * 1e12))
    drawn = dict(DRAWN)
    drawn["c3"] = DRAWN["c3"] + load_pf * 1e-12
    total = drawn["c1"] + drawn["c2"] + drawn["c3"]
    print("Drawn: C1 %.2f pF  C2 %.1f pF  R2 %.1f kOhm  R3 %.0f kOhm  C3 %.2f pF with the vfine load, %.0f pF in all"
          % (drawn["c1"] * 1e12, drawn["c2"] * 1e12, drawn["r2"] / 1e3, drawn["r3"] / 1e3, drawn["c3"] * 1e12, total * 1e12))
    print()
    print("%-10s %-8s %-9s %-6s %-9s %-9s %-9s" % ("case", "Icp uA", "Kf MHz/V", "N", "fz kHz", "fc kHz", "PM deg"))
    for kf in (41.5e6, 50e6, 66.3e6):
        for n in (150.75, 155.25):
            for fz in (0.0, 3e3):
                fc, pm = crossover(drawn, 40e-6, kf, n, fz)
                print("%-10s %-8.1f %-9.1f %-6.2f %-9.1f %-9.1f %-9.1f" % ("nominal", 40, kf / 1e6, n, fz / 1e3, fc / 1e3, pm))
    for name, corner in CORNERS.items():
        filt = scaled(drawn, corner["r"], corner["c"])
        fz = corner["f_int"] * KC_OVER_KF_MAX
        for n in (150.75, 155.25):
            fc, pm = crossover(filt, corner["icp"], corner["kf"], n, fz)
            print("%-10s %-8.1f %-9.1f %-6.2f %-9.2f %-9.1f %-9.1f"
                  % (name, corner["icp"] * 1e6, corner["kf"] / 1e6, n, fz / 1e3, fc / 1e3, pm))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--load-pf", type=float, default=0.17,
                        help="the fine varactor pair's load on vfine, pF")
    args = parser.parse_args(argv)
    report(args.load_pf)


if __name__ == "__main__":
    main()
