# fusmir

fusmir is a double-balanced current-mode downconversion mixer for the multi-standard receiver of a duty-cycled
radio chip on IHP SG13G2 (sg13_lv devices, 1.2 V, 1.08 to 1.32 V, -40 to 85 C). RF current from the LNA's
transconductor, 0.5 to 4.0 GHz, enters a pair of NMOS diodes; a passive NMOS switching quad hands their gate
voltage to a scaled, cascoded NMOS output mirror, commutated by the LO, so the IF (100 MHz) leaves as current
into the filter's 100 ohm differential current-mode input. An AC-coupled CMOS inverter buffer drives the quad,
a bias block sets the mirror and switch levels from a 50 uA reference, and a one-shot precharges the coupling
capacitors when EN wakes the mixer. It ports the current-mirror-amplifier mixer published in Progress In
Electromagnetics Research, vol. 129 (2012), to this kit.

```
              VDD                      VDD                                  VDD
               |                        |                                    |
             M7 (PMOS source)         M7                                   M8 (PMOS load)
               |                        |                                    |
RFP -||- INP --+--[ quad: LOA / LOB ]-- GP --+  M2 (4 x M1) - M2C (VCAS) --> IFP
RFN -||- INN --+--[  four switches  ]-- GN --+  M2 (4 x M1) - M2C (VCAS) --> IFN
     CRF       |    keepers GP-INP, GN-INN                                (filter, 50 ohm per side to VDD/2)
             M1 (NMOS diode)
LOP/LON -||- INV1 (RF self-bias) - INV2 -||- LOA/LOB (RB to VBQ)    fusmir_lobuf
IREF -> fusmir_bias -> VBP, VCAS, VBQ (clamped), ENDLY (wake one-shot)
EN   -> fusmir_ctrl -> ENB, PRE = EN and not ENDLY (precharge)
```

Blocks (one a file): cells/fusmir_input.sch, fusmir_quad.sch, fusmir_output.sch and fusmir_core.sch (the three
together: the block that will be drawn), fusmir_lobuf.sch, fusmir_bias.sch, fusmir_ctrl.sch (xschem; the last
three are written by the scripts in cells/gen/, which hold their device lists and reasons); the top is
netlist/fusmir.spice (hand-written SPICE, with the RF coupling capacitors). Benches are plain ngspice decks in
benches/, sharing benches/fixture.spice (the sources and the load of the architecture's bench conditions).

## Results

Every figure below comes from the CI run of this commit (`.ci/run`, which runs `make test`: `signoff run
signoff/fusmir.toml`), on the schematics: no layout is drawn yet, so nothing is extracted and no row is signed off
(signoff's verdict: SIGNOFF OPEN). Corners as the locked limits define them; IREF is 50 uA at each.

| row (limit) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion_gain, dB (>= 3, extracted) | 5.43 | 5.80 | 4.51 | 5.08 |
| band_spread, dB (<= 3): gain at 0.5 / 2.5 / 4.0 GHz | 1.11: 4.72 / 5.43 / 5.83 | 2.20: 4.38 / 5.80 / 6.59 | 1.70: 3.41 / 4.51 / 5.10 | 0.70: 4.60 / 5.08 / 5.30 |
| iip3, dBm (>= -3) | 4.60 | 1.92 | 3.48 | 5.81 |
| return_loss, dB (<= -8, extracted) | -10.9 | -14.0 | -12.4 | -10.3 |
| wake_time, ns (<= 300, extracted) | 20 | 40 | 30 | 20 |
| supply_current, mA (<= 28, tt) | 23.9 (LO 3.9 GHz) | | | |
| powerdown_current, uA (<= 5, ff_hot) | | | | 0.88 |
| model_gain_match, dB (+-1) | not built | not built | not built | not built |
| noise_figure, dB (<= 12, stretch) | 12.1 | 17.8 | 14.3 | 11.5 |
| lo_if_leakage, dB (<= -40, stretch; 20 mismatch samples at tt) | -29.0 worst, -39.5 median; 10 of 20 miss | | | |
| gate_peak, V (<= 1.6; project row) | 1.43 | 1.42 | 1.41 | 1.38 |
| gate_peak at 1.32 V, V (<= 1.6; project rows) | | 1.578 | 1.5997 | |
| gate_peak_wake, V (<= 1.6; project row): highest LOA/LOB from EN on | 1.47 | 1.44 | 1.44 | 1.41 |
| gate_peak_wake at 1.32 V, V (<= 1.6; project row) | | **1.634** | **1.645** | |
| core_loss, dB (<= 2.0; project row) | 5.69 | 12.3 | 8.62 | 4.98 |
| if_dc, mA (<= 1.0; project row): DC through an IF pin, out (-) or in (+) | -0.24 | -0.76 | -0.68 | +0.12 |

Diagnostics printed beside the figures (same run): VG 0.671 / 0.735 / 0.692 / 0.606 V and M7's VSD - Vdsat
0.231 / 0.093 / 0.064 / 0.381 V (tt / ss_cold / ss_hot / ff_hot); output resistance per side 428 / 460 / 403 /
588 ohm; switch Ron 84 / 246 / 146 / 71 ohm; the switch pairs never overlap and underlap 5.6 / 26 / 14 / 1.3 % of a
3.9 GHz LO period (both off: the VBQ clamp holds the crossing below the switch threshold). The open items, with their figures and reasons, are in
signoff/pending, which CI prints.

## Set-up and use

On a machine with the tools below, two commands do all:

    make typ     # the whole mixer, schematic, tt, 2.5 GHz RF, 2.4 GHz LO: gain, VG, M7's margin, current
    make test    # signoff over every row, corner and mismatch sample, then the open items (signoff/pending)

`make corners` runs the same sign-off without the lock check; `make netlist` writes build/netlist from the
schematics. `make layout`, `make extract`, `make model`, `make datasheet` and `make band` are not built yet and
say so (they stand in signoff/pending).

Tools: ngspice (45), xschem, python3 with numpy, GNU make, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the
project's sign-off tool, which runs every bench at every corner and judges the rows of the locked limits
(signoff/fusmir.limits.toml, an exact copy of the specification's locked limits, included by signoff/fusmir.toml). Only a last line
of SIGNOFF PASS from signoff is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Design notes (each failure met: symptom, cause, fix) are in docs/notes.md; the design review's findings with the
run that covers each are in docs/review.md.
