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

![the drawn core](doc/core.png)

Benches are plain ngspice decks in benches/, sharing benches/fixture.spice (the sources and the load of the
architecture's bench conditions); tools/post.py computes the transient figures and tests/ holds its known-answer
tests. model/fusmir.sv is a real-number SystemVerilog model of the mixer for the receiver's simulations: at four
LO nodes across the band (0.4, 1.4, 2.9 and 3.9 GHz) the conversion gain, a third-order term and the input
admittance while the quad switches, interpolated at the model's own LO frequency, the input diodes' share of that
admittance (which sets the third-order term behind a high-impedance source), then the output pole and the wake
delay, with the control logic's RTL inside. model/params.svh holds its table, one row a corner, written by
`make model` (tools/model.py --fit: the extracted transistors at each node, then the model itself in Icarus until
it reads their gain and IM3); CI's bench model runs that table at 2.5 GHz RF and 2.4 GHz LO, between two nodes,
against the gain deck (row model_gain_match). benches/logic_tb.sv and reset_tb.sv test the control logic
inside the model in Icarus. The datasheet is doc/datasheet.md (`make datasheet`).

## Results

Every figure below comes from CI's clean-clone run of `make test` on commit 06ec78d (29.9 minutes on 8 cores, 213
CPU-minutes; `signoff run signoff/core.toml`, then `signoff run signoff/fusmir.toml`); the commits after it change
only documents. The core is its extraction (capacitance only, signoff's own extraction with each device's
parallel fingers merged: layout/merge_fingers.py); the LO buffer, the RF precharge and the bias are schematics and
the control logic its routed standard cells, so signoff labels the rows "on the schematic"; the top netlist
carries CRF as the kit's cap_rfcmim with its bottom plate. signoff/core.toml: DRC no violation, LVS match, the
layout fault caught, row core_gain_lf met (SIGNOFF PASS). signoff/fusmir.toml: SIGNOFF OPEN, 28 of 30 spec items,
every failed row on the open list, 4 of 4 faults caught. Corners as the locked limits define them; IREF is 50 uA
at each.

| row (limit) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion_gain, dB (>= 3, extracted) | 6.02 | 5.88 | **4.79** | 5.90 |
| band_spread, dB (<= 3) | 1.26 | **1.78** | 1.39 | 1.01 |
| iip3, dBm (>= -3) | 4.12 | **3.51** | 4.06 | 4.66 |
| return_loss, dB (<= -8, extracted, CRF's plate modelled) | -10.11 | -10.01 | **-9.56** | -10.33 |
| wake_time, ns (<= 300, extracted) | 130 | **140** | **140** | 110 |
| supply_current, mA (<= 28, tt) | 25.16 (LO 3.9 GHz) | | |  |
| powerdown_current, uA (<= 5, ff_hot) |  | | | 2.71 |
| model_gain_match, dB (+-1): the model's gain at 2.5 GHz RF, 2.4 GHz LO, less the transistors' | -0.011 | -0.013 | -0.015 | **-0.019** |
| vbq_stability, degrees (>= 45): phase margin of the VBQ loop | 75.8 | 180: no crossover, the amplifier at its ceiling | 127.4 | **69.8** |
| vbq_stability_ss_1v32, degrees (>= 45; project row): the same at 1.32 V |  | 80.8 | |  |
| logic_bench, logic_reset (Icarus, the RTL inside the model) | 0 failures, 0 unknown outputs | | | |
| logic_slack, ns (>= 0), logic_violations (0): the stock OpenROAD flow, slow and fast corners, 5 % derate | **0.210**, 0 | | |  |
| model_known_answers (0; project row): the model's known-answer tests in Icarus | 0 failures | | | |
| noise_figure, dB (<= 12, stretch; 290 K) | 15.8 | 15.8 | 16.8 | 17.1 |
| lo_if_leakage, dB (<= -40, stretch; 20 mismatch samples at tt, LO 0.4 GHz) | -28.0 worst (missed; 12 of 20 over) | | | |
| gate_peak, V (<= 1.6; project row) | 1.360 | 1.492 | 1.441 | 1.192 |
| gate_peak at 1.32 V, V (<= 1.6; project rows) |  | **1.521** | 1.459 |  |
| gate_peak_wake, V (<= 1.6; project row): highest LOA/LOB from EN on | 1.382 | 1.523 | 1.469 | 1.202 |
| gate_peak_wake_1v32, V (<= 1.6; project row, short wake deck) |  | **1.543** | 1.481 |  |
| gate_peak_wake_mc, V (<= 1.6; project row): mean + 3 sigma of 20 samples at 1.32 V |  | **1.585** | |  |
| gate_peak_iref_absent, V (<= 1.6; project row): EN high, LO running, IREF 0, 1.32 V |  | 0.574 | |  |
| core_loss, dB (<= 2.0; project row; out of reach, three attempts: doc/attempts/) | 11.25 | **12.22** | 11.75 | 11.93 |
| if_dc, mA (<= 1.0; project row): DC through an IF pin | 0.18 | 0.56 | 0.42 | **0.67** |
| if_edge_current, mA (<= 1.0; project row): IF pin current's excursion at the EN edges | 0.69 | 0.81 | 0.58 | **0.89** |
| m2_margin, V (>= 0.05; project row): M2's VDS - Vdsat | 0.118 | 0.056 | **0.053** | 0.122 |
| m2_margin_ss_bcs, V (>= 0.05; project row): the same, ss silicon with bcs passives, 1.08 V, -40 C |  | 0.056 | |  |
| conversion_gain_ss_bcs, dB (>= 3; project row): ss silicon with bcs passives, 1.08 V, -40 C |  | 6.08 | |  |
| if_dc_diff, mA (<= 0.2; project row; 20 mismatch samples at tt, LO 0.4 GHz) | **0.420 (missed)** worst; 4 of 20 over | | | |
| core_gain_lf, dB (>= 9.0; signoff/core.toml, the core alone) | 9.54 | 9.47 | **9.14** | 9.44 |

Worst corner in bold. Diagnostics printed beside the figures (same run; tt / ss_cold / ss_hot / ff_hot): VG 0.674
/ 0.741 / 0.699 / 0.605 V; M7's VSD - Vdsat 0.225 / 0.080 / 0.050 / 0.382 V; M2C's VDS - Vdsat -0.003 / 0.095 /
0.032 / -0.021 V (VCAS 1.076 / 1.030 / 1.022 / 1.044 V; no row); output resistance per side 268 / 338 / 286 / 249 ohm
(at 100 MHz, with CIF); both switch pairs off (underlap) for 9.2 / 13.2 / 8.6 / 8.5 % of the 2.4 GHz LO period
during the gain run. The underlap is intended as break-before-make: VBQ keeps the LO crossing below the switch
threshold at every corner, so the two pairs never short INP to INN (design-review table, F7). Power-down: core
0.53, LO buffer 0.12, bias 1.97, control 0.08 uA. The supply ramp with EN high is recorded outside CI on the design before the
input node's change (30 um switches, CLO 0.49 pF; doc/records/supply_ramp.csv, `make supply-ramp`), not repeated: 1.530 V for ramps of 50 to 500 ns, which the bias's slew
detector holds off until the supply settles, and 1.581 V for 1 us.

Outside CI, on this circuit: the band sweep (`make band`, doc/band.md, doc/records/band.csv) and the model's fit
and records (`make model`, then `make model-refit` from the same transistor runs, `make model-records`;
doc/records/model/): the model is within 0.02 dB of the band sweep at all 15 points at every corner; behind 500
ohm a side at 0.9 GHz LO its gain is within 0.17 to 0.23 dB of the transistors' and its IM3 1.27 to 2.30 dB over
(goal 0.5 dB; open list). IREF at 45 / 50 / 55 uA at tt gives 5.90 / 6.02 / 6.05 dB and 23.03 /
25.16 / 27.23 mA (`make datasheet` in the clean clone of 06ec78d). Not repeated on this design: IREF
ramping in after EN and removed again (1.541 V on the gate, the bias block's first cut), the crossings and the
noise cross-check, named in doc/design_review.rst. The open items, with their figures and reasons, are in
signoff/pending, which CI prints.

## Set-up and use

On a machine with the tools below, two commands do all:

    make typ     # the whole mixer, schematic, tt, 2.5 GHz RF, 2.4 GHz LO: gain, VG, M7's margin, current
    make test    # known-answer tests, the drawn core, signoff on core and mixer, then the open items

`make unit` runs the known-answer tests of the measurement code alone (seconds); `make layout` draws the core
(Magic) and runs signoff/core.toml (DRC, LVS, extraction, the core's own row, the layout fault); `make extract`
puts the extracted core back into the gain, s11 and wake benches at tt; `make corners` runs the mixer's sign-off
without the lock check; `make crossings` runs each block's shortest bench at the crossed corners; `make
layout-png` redraws doc/core.png; `make netlist` writes build/netlist from the schematics; `make flow` takes the
control logic through the kit's stock OpenROAD flow (about a minute) and writes its routed netlist,
build/flow/fusmir_ctrl.spice, which every simulation needs (`make typ` and `make test` make it first).

Outside CI: `make model` fits the model at every corner (signoff/model.toml, 13 to 22 minutes a corner as run; `make
-j4 model` runs the four at once) and rewrites model/params.svh (`make model-refit` fits again from the
same transistor runs after a change to the model's equations alone); `make model-records` runs that table over `make band`'s 15 points, IIP3
against level and wake against EN's timing, and collects the fits' 500 ohm checks (doc/records/model/); `make band` runs the long 0.5 to 4.0 GHz sweep at every corner on the extracted
core (signoff/band.toml, about 30 minutes a corner; `make -j4 band` runs the four at once) and writes doc/band.md,
doc/band.png and doc/records/band.csv; `make nf-check` cross-checks the held-phase noise figure with a
transient run of seeded noise sources at tt and ss_cold (doc/records/nf_transient.csv); `make datasheet` writes
doc/datasheet.md and its curves from the sign-off run of `make test` (run first when missing), IREF runs at 45
and 55 uA, and those records. The plots need matplotlib.

Tools: ngspice (45), xschem, Magic, Netgen, KLayout, Icarus Verilog (13), OpenROAD with Yosys and
OpenROAD-flow-scripts (at $FLOW_HOME, default /opt/orfs/flow), python3 with numpy (and matplotlib for the plots),
GNU make, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off tool, which runs every bench at every corner and judges the rows
of the locked limits (signoff/fusmir.limits.toml, an exact copy of the specification's locked limits, included
by signoff/fusmir.toml) and the drawn core (signoff/core.toml). Only a last line of SIGNOFF PASS from signoff is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Design notes (each failure met: symptom, cause, fix) are in doc/notes.md; the design review's findings with the
run that covers each are in doc/design_review.rst.
