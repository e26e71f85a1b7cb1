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
     CRF       |    keepers GP-INP, GN-INN                    CIF across IFP/IFN (filter, 50 ohm per side to VDD/2)
             M1 (NMOS diode)
LOP/LON -||- INV1 (RF self-bias) - INV2 -||- LOA/LOB (RB to VBQ)    fusmir_lobuf
IREF -> fusmir_bias -> VBP (held at VDD through PRE, then slewed), VCAS, VBQ = 1.5 VG' - 0.5 VDD + RA IREF/2, ENDLY
EN   -> fusmir_ctrl -> ENB, PRE = EN and not ENDLY (precharge)   rtl/fusmir_ctrl.sv, routed by the stock OpenROAD flow
PRE  -> fusmir_pre  -> lifts INP/INN during PRE, so M7 does not charge CRF while M8 feeds the filter
```

Blocks (one a file): cells/fusmir_input.sch, fusmir_quad.sch, fusmir_output.sch and fusmir_core.sch (the three
together: the drawn core), fusmir_lobuf.sch, fusmir_pre.sch, fusmir_bias.sch (xschem schematics, each device's
reason beside it); the control logic, rtl/fusmir_ctrl.sv (synthesisable SystemVerilog), taken through the kit's stock
OpenROAD flow by flow/run.sh (`make flow`): its routed netlist, as the kit's standard cells in SPICE, is the
fusmir_ctrl that every transistor bench simulates; the top is netlist/fusmir.spice (hand-written SPICE: the RF coupling capacitors CRF, the IF
capacitor CIF and the estimated wire loads of the routes between blocks). The core is drawn by one Magic script,
layout/core.tcl, from the kit's device generators (M1/M2 and the cascodes in one common-centroid row with dummies,
the quad in common centroid, M7/M8 interdigitated in two PMOS rows): 103 x 57 um.

![the drawn core](docs/core.png)

Benches are plain ngspice decks in benches/, sharing benches/fixture.spice (the sources and the load of the
architecture's bench conditions); benches/post.py computes the transient figures and tests/ holds its known-answer
tests. model/fusmir.sv is a real-number SystemVerilog model of the mixer for the receiver's simulations
(conversion gain, a third-order term, input resistance, wake delay, with the control logic's RTL inside), fitted
per corner by its bench (benches/model.py: block runs of the extracted transistors, then the model in Icarus);
model/params.svh holds the fits (`make model`). benches/logic_tb.sv and reset_tb.sv test the control logic
inside the model in Icarus. The datasheet is docs/datasheet.md (`make datasheet`).

## Results

Every figure below comes from CI's clean-clone run of `make test` on commit 8339488 (36.9 minutes on 8 cores; `signoff run
signoff/core.toml`, then `signoff run signoff/fusmir.toml`); the commits after it change only documents. The
core is its extraction (capacitance only, signoff's own extraction with each device's parallel fingers merged:
layout/merge_fingers.py); the LO buffer, the RF precharge and the bias are schematics and the control logic its
routed standard cells, so signoff labels the rows "on the schematic". signoff/core.toml: DRC no violation, LVS
match, the layout fault caught, row core_gain_lf met (SIGNOFF PASS). signoff/fusmir.toml: SIGNOFF OPEN, every
failed row on the open list, 4 of 4 faults caught. Corners as the locked limits define them; IREF is 50 uA at
each.

| row (limit) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion_gain, dB (>= 3, extracted) | 6.04 | 5.94 | **4.83** | 5.86 |
| band_spread, dB (<= 3): gain at 0.5 / 2.5 / 4.0 GHz | 1.44: 5.04 / 6.04 / 6.48 | **1.92**: 4.57 / 5.94 / 6.49 | 1.47: 3.74 / 4.83 / 5.21 | 1.21: 4.98 / 5.86 / 6.19 |
| iip3, dBm (>= -3) | 4.31 | **3.60** | 4.00 | 4.98 |
| return_loss, dB (<= -8, extracted) | -9.64 | -9.64 | **-9.25** | -9.97 |
| wake_time, ns (<= 300, extracted) | 130 | 140 | **150** | 110 |
| supply_current, mA (<= 28, tt) | 24.93 (LO 3.9 GHz) | | | |
| powerdown_current, uA (<= 5, ff_hot) | | | | 2.65 |
| model_gain_match, dB (+-1): the model's gain at 2.5 GHz less the transistors' | < 1e-4 | < 1e-4 | < 1e-4 | < 1e-4 |
| vbq_stability, degrees (>= 45): phase margin of the VBQ loop | 77.2 (24.6 MHz) | 180: no crossover, the amplifier at its ceiling | 95.4 (5.4 MHz) | **71.8** (22.4 MHz) |
| vbq_stability_ss_1v32, degrees (>= 45; project row): the same at 1.32 V | | 81.9 (28.6 MHz) | | |
| logic_bench, logic_reset (Icarus, the RTL inside the model) | 0 failures, 0 unknown outputs | | | |
| logic_slack, ns (>= 0), logic_violations (0): the stock OpenROAD flow, slow and fast corners, 5 % derate | **0.210**, 0 | | | |
| model_known_answers (0; project row): the model's known-answer tests in Icarus | 0 failures of 4 | | | |
| noise_figure, dB (<= 12, stretch; 290 K) | 13.6 | 13.2 | 14.5 | 14.8 |
| lo_if_leakage, dB (<= -40, stretch; 20 mismatch samples at tt) | -43.9 worst | | | |
| gate_peak, V (<= 1.6; project row) | 1.381 | 1.519 | 1.472 | 1.220 |
| gate_peak at 1.32 V, V (<= 1.6; project rows) | | **1.544** | 1.483 | |
| gate_peak_wake, V (<= 1.6; project row): highest LOA/LOB from EN on | 1.412 | 1.541 | 1.498 | 1.232 |
| gate_peak_wake_1v32, V (<= 1.6; project row, short wake deck) | | **1.574** | 1.516 | |
| gate_peak_wake_mc, V (<= 1.6; project row): mean + 3 sigma of 20 samples at 1.32 V | | **1.632 (missed)**, sigma 18.8 mV | | |
| gate_peak_iref_absent, V (<= 1.6; project row): EN high, LO running, IREF 0, 1.32 V | | 0.586 | | |
| core_loss, dB (<= 2.0; project row; out of reach, three attempts: docs/attempts/) | 8.65 | **9.28** | 9.23 | 9.17 |
| if_dc, mA (<= 1.0; project row): DC through an IF pin | 0.06 | **0.59** | 0.44 | 0.44 |
| if_edge_current, mA (<= 1.0; project row): IF pin current's excursion at the EN edges | 0.72 | 0.66 | 0.51 | **0.78** |
| m2_margin, V (>= 0.05; project row): M2's VDS - Vdsat | 0.100 | 0.054 | **0.051** | 0.088 |
| m2_margin_ss_bcs, V (>= 0.05; project row): the same, ss silicon with bcs passives, 1.08 V, -40 C | | 0.054 | | |
| conversion_gain_ss_bcs, dB (>= 3; project row): ss silicon with bcs passives, 1.08 V, -40 C | | 6.29 | | |
| if_dc_diff, mA (<= 0.2; project row; 20 mismatch samples at tt) | **0.411 (missed)** worst; 3 of 20 over | | | |
| core_gain_lf, dB (>= 9.0; signoff/core.toml, the core alone) | 9.55 | 9.51 | **9.15** | 9.44 |

Worst corner in bold. Diagnostics printed beside the figures (same run; tt / ss_cold / ss_hot / ff_hot): VG 0.673
/ 0.739 / 0.696 / 0.606 V; M7's VSD - Vdsat 0.227 / 0.085 / 0.056 / 0.382 V; M2C's VDS - Vdsat 0.027 / 0.102 /
0.040 / 0.030 V (VCAS 1.048 / 1.022 / 1.014 / 0.996 V); output resistance per side 303 / 350 / 303 / 305 ohm
(at 100 MHz, with CIF); switch Ron 110 / 109 / 110 / 130 ohm; the pairs never overlap, and both are off
(underlap) for 8.7 / 11.9 / 6.8 / 8.2 % of the 2.4 GHz LO period during the gain run (13.6 / 19.2 / 11.0 /
12.6 % at 3.9 GHz). The underlap is intended as break-before-make: VBQ keeps the LO crossing below the switch
threshold at every corner, so the two pairs never short INP to INN; while both are off GP/GN hold their charge and
the mixer partly samples (design-review table, F7). The precharge ends 39 / 51 / 50 / 30 ns after EN; the bias
block then slews VBP down on its own sink, so the wake is 110 to 150 ns (30 to 70 ns with the earlier one-shot
boost, which pushed 5.4 to 6.3 mA into the filter at the EN edges). Power-down: core 0.53, LO buffer 0.12,
bias 1.91, control 0.08 uA (the bias block's share rose from 0.19 uA with its larger mirror devices).

Outside CI, on this design: a supply ramp with EN tied to VDD (bench supply_ramp, slow silicon at -40 C and 1.32
V) lifts the gate to 1.769 V for a 200 ns ramp and 1.610 V for 1 us, an open item; IREF ramping in after EN
and removed again kept the gate under 1.541 V (the bias block's first cut). IREF at 45 / 50 / 55 uA at tt gives
5.92 / 6.04 / 6.06 dB and 22.80 / 24.93 / 27.00 mA (`make datasheet` on the same commit). The crossings, the band
sweep and the model's records are runs of the previous design, named in docs/review.md, not repeated on this
one. The open items, with their figures and reasons, are in signoff/pending, which
CI prints.

## Set-up and use

On a machine with the tools below, two commands do all:

    make typ     # the whole mixer, schematic, tt, 2.5 GHz RF, 2.4 GHz LO: gain, VG, M7's margin, current
    make test    # known-answer tests, the drawn core, signoff on core and mixer, then the open items

`make unit` runs the known-answer tests of the measurement code alone (seconds); `make layout` draws the core
(Magic) and runs signoff/core.toml (DRC, LVS, extraction, the core's own row, the layout fault); `make extract`
puts the extracted core back into the gain, s11 and wake benches at tt; `make corners` runs the mixer's sign-off
without the lock check; `make crossings` runs each block's shortest bench at the crossed corners; `make
layout-png` redraws docs/core.png; `make netlist` writes build/netlist from the schematics; `make flow` takes the
control logic through the kit's stock OpenROAD flow (about a minute) and writes its routed netlist,
build/flow/fusmir_ctrl.spice, which every simulation needs (`make typ` and `make test` make it first).

Outside CI: `make model` runs the model's bench at every corner (about 10 minutes a corner) and rewrites
model/params.svh; `make model-records` runs the model over the band, IIP3 against level and wake against EN's
timing (docs/records/model/); `make band` runs the long 0.5 to 4.0 GHz sweep at every corner on the extracted
core (signoff/band.toml, about 30 minutes a corner; `make -j4 band` runs the four at once) and writes docs/band.md,
docs/band.png and docs/records/band.csv; `make nf-check` cross-checks the held-phase noise figure with a
transient run of seeded noise sources at tt and ss_cold (docs/records/nf_transient.csv); `make datasheet` writes
docs/datasheet.md and its curves from the sign-off run of `make test` (run first when missing), IREF runs at 45
and 55 uA, and those records. The plots need matplotlib.

Tools: ngspice (45), xschem, Magic, Netgen, KLayout, Icarus Verilog (13), OpenROAD with Yosys and
OpenROAD-flow-scripts (at $FLOW_HOME, default /opt/orfs/flow), python3 with numpy (and matplotlib for the plots),
GNU make, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off tool, which runs every bench at every corner and judges the rows
of the locked limits (signoff/fusmir.limits.toml, an exact copy of the specification's locked limits, included
by signoff/fusmir.toml) and the drawn core (signoff/core.toml). Only a last line of SIGNOFF PASS from signoff is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Design notes (each failure met: symptom, cause, fix) are in docs/notes.md; the design review's findings with the
run that covers each are in docs/review.md.
