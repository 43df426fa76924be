# RAGLO

RAGLO is a trimmed quadrature LO macro for a 2.4 GHz ISM direct-conversion
radio, at transistor level on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). An
LC VCO runs at twice the carrier, 4.82 to 4.97 GHz, so that the power
amplifier can't pull it. A divide-by-two of two source-coupled latches gives
I and Q at 2412 to 2484 MHz, and CML buffers drive the mixers (300 fF per
side). A 4-bit switched-MIM array selects the band, and a band-select search
picks the code at production test. The supply is 1.08 to 1.32 V over -20 to
85 C.

```
 ibias, en --> bias ------------------------------------------------+
                |                                                  |
 vtune -------> tank <-- band[3:0]                                 |
                |                                                  |
 inductor ===== vco_core --vco_p/n--> divider --I--+--> lo_buffer --> lo_i_p/n
  (lumped,      (RC-filtered          (AC-coupled  +--> fb_buffer --> fb_p/n
   Q = 10)       pMOS tail)            clock)      |
                                                   +-Q-+--> lo_buffer --> lo_q_p/n
                                                       +--> fb_buffer (dummy load)
```

The tank sets the design apart. Inversion-mode pMOS varactors in
series with MIM capacitors five times their size, their gates returned to
0 V through rppd, keep KVCO moderate while the band array moves the centre.

## 1 Results

The table gives the main figures of the first transistor-level cut. Every
figure comes from the schematic (nothing is drawn or extracted yet) and from
the whole run `signoff run signoff/raglo.toml`, except where a bench run by
`signoff sim` is named.

| Figure | Specification | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Output, code 8, 0.6 V (MHz) | 2412 to 2484 at typical | 2442.7 | 2511.3 | 2499.7 | 2372.7 |
| Q lag behind I (deg) | 88 to 92 | 90.04 | 90.05 | 90.02 | 90.03 |
| Supply current (mA) | 20 at most, typical | 11.35 | 8.63 | 8.37 | 13.58 |
| Trimmed code | | 8 | 11 | 11 | 5 |
| f at 0.2 V, trimmed code (MHz) | 2484 at least | 2563.1 | 2576.7 | not dividing | 2524.0 |
| f at 1.0 V, trimmed code (MHz) | 2412 at most | 2383.7 | 2385.3 | see above | 2358.3 |
| Output swing, I and Q (mVpp) | 600 at least | 769 | 623 | see above | 1018 |
| Start-up t90, I (ns) | 200 at most | 22.3 | 25.3 | 63.8 | 14.1 |
| Phase noise at 1 MHz, Leeson estimate (dBc/Hz) | -112 (stretch) | -122.0 | -123.8 | -120.2 | -122.7 |

Over 30 mismatch samples at typical the quadrature error is 2.53 degrees
(3 sigma, against 2), and the amplitude imbalance 0.13 dB (3 sigma, against
0.3). At slow_hot the divider does not divide the 5.19 GHz that the trimmed
code reaches at 0.2 V, so the range and swing rows have no figure there.
The open items, with their reasons, stand in `signoff/pending`. The
phase-noise figure is an estimate from `.noise` at the core's balance point
and the stated tank Q of 10, not a periodic noise analysis.

## 2 Use

Run the LO at typical and print its figures:

    make lo

Run the tests and the whole sign-off (this is what CI runs):

    make check

The sign-off uses `signoff`, a tool the project needs and does not contain.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure stands in `signoff/pending`. The flow also
needs ngspice, xschem, Python 3 with NumPy and pytest, and the IHP SG13G2 kit
under `$PDK_ROOT`.

## 3 Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells: tank, vco_core, divider, lo_buffer, fb_buffer, bias |
| spice/ | the levels above the cells (vco, raglo) and the inductor model |
| benches/ | ngspice decks, one per bench |
| scripts/ | waveform measurements and the band-code search |
| signoff/ | sign-off configuration, the locked limits, the open items |
| tests/ | tests of the scripts, test inputs and planted faults |
| doc/ | design review and design notes |
