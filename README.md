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

Every figure below comes from the `make test` run of commit cb22b2b, CI's clean-clone run (`signoff run
signoff/core.toml`, then `signoff run signoff/fusmir.toml`); the commits after it change only documents. The core
is its extraction (capacitance only, signoff's own extraction with each device's parallel fingers merged:
layout/merge_fingers.py); the LO buffer and bias are schematics and the control logic its routed standard cells,
so signoff labels the rows "on the schematic". signoff/core.toml: DRC no
violation, LVS match, the layout fault caught, row core_gain_lf met (SIGNOFF PASS). signoff/fusmir.toml: SIGNOFF
OPEN, everything that fails is on the open list. Corners as the locked limits define them; IREF is 50 uA at each.

| row (limit) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion_gain, dB (>= 3, extracted) | 5.58 | 5.43 | **4.26** | 5.41 |
| band_spread, dB (<= 3): gain at 0.5 / 2.5 / 4.0 GHz | 1.45: 4.58 / 5.58 / 6.02 | **1.90**: 4.07 / 5.43 / 5.97 | 1.48: 3.17 / 4.26 / 4.65 | 1.21: 4.53 / 5.41 / 5.74 |
| iip3, dBm (>= -3) | 4.38 | **3.47** | 3.98 | 5.24 |
| return_loss, dB (<= -8, extracted) | -9.69 | -9.63 | **-9.30** | -9.98 |
| wake_time, ns (<= 300, extracted) | 50 | **70** | 60 | 30 |
| supply_current, mA (<= 28, tt) | 24.25 (LO 3.9 GHz) | | | |
| powerdown_current, uA (<= 5, ff_hot) | | | | 0.93 |
| model_gain_match, dB (+-1): the model's gain at 2.5 GHz less the transistors' | < 1e-4 | < 1e-4 | < 1e-4 | < 1e-4 |
| logic_bench, logic_reset (Icarus, the RTL inside the model) | 0 failures, 0 unknown outputs | | | |
| logic_slack, ns (>= 0), logic_violations (0): the stock OpenROAD flow, slow and fast corners, 5 % derate | **0.210**, 0 | | | |
| noise_figure, dB (<= 12, stretch; 290 K) | 13.7 | 13.2 | 14.7 | 14.9 |
| lo_if_leakage, dB (<= -40, stretch; 20 mismatch samples at tt) | -45.1 worst, -53.6 median | | | |
| gate_peak, V (<= 1.6; project row) | 1.378 | 1.519 | 1.467 | 1.221 |
| gate_peak at 1.32 V, V (<= 1.6; project rows) | | **1.539** | 1.479 | |
| gate_peak_wake, V (<= 1.6; project row): highest LOA/LOB from EN on | 1.402 | 1.535 | 1.485 | 1.237 |
| gate_peak_wake at 1.32 V, V (<= 1.6; project row) | | **1.562** | 1.507 | |
| core_loss, dB (<= 2.0; project row; out of reach, three attempts: docs/attempts/) | 8.72 | 9.16 | **9.29** | 9.13 |
| if_dc, mA (<= 1.0; project row): DC through an IF pin, out (-) or in (+) | -0.25 | **-0.76** | -0.68 | +0.11 |
| conversion_gain_ss_bcs, dB (>= 3; project row): ss silicon with bcs passives, 1.08 V, -40 C | | 5.44 | | |
| if_dc_diff, mA (<= 0.2; project row; 20 mismatch samples at tt) | **0.372** worst, 0.10 median; 3 of 20 over | | | |
| core_gain_lf, dB (>= 9.0; signoff/core.toml, the core alone) | 9.55 | 9.51 | **9.15** | 9.44 |

Worst corner in bold. Against the same design with the schematic core (`signoff sim ... gain s11 wake
--schematic`), the extraction moves the gain by -0.02 to +0.04 dB, the return loss 1.5 to 1.7 dB up (schematic
-10.95 dB worst), the wake by +10 ns at ss_cold and core_loss about 2 dB up (runs of the previous design, with the schematic
control). Margins at the worst corner, extracted: conversion gain 1.26 dB, band spread 1.10 dB, IIP3 6.47 dB,
return loss 1.30 dB, wake 230 ns, supply 3.75 mA, power-down 4.07 uA, gate peak 61 mV (38 mV at wake), the logic's
slack 0.210 ns. The model matches by construction at 2.5 GHz (its fit and check share that point); over the band
it is flat, 0.9 to 1.4 dB above the transistors at 0.5 GHz (docs/datasheet.md, The model). The long band sweep
(`make band`, docs/band.md): every one of 15 points over 3 dB at every corner, 3.17 dB worst (ss_hot, 0.5 GHz).

Diagnostics printed beside the figures (same run; tt / ss_cold / ss_hot / ff_hot): VG 0.671 / 0.735 / 0.692 /
0.606 V; M7's VSD - Vdsat 0.231 / 0.093 / 0.064 / 0.381 V; output resistance per side 359 / 372 / 337 / 356 ohm
(at 100 MHz, with CIF); switch Ron 110 / 106 / 110 / 130 ohm; the pairs never overlap, and both are off (underlap)
for 8.8 / 11.5 / 6.9 / 8.2 % of the 2.4 GHz LO period during the gain run (13.7 / 18.6 / 11.1 / 12.5 % at 3.9 GHz).
The underlap is intended as break-before-make: VBQ keeps the LO crossing below the switch threshold at every
corner, so the two pairs never short INP to INN; while both are off GP/GN hold their charge and the mixer partly
samples, which is why the gain rises with the LO frequency and with the underlap (design-review table, F7).

Outside CI, on this commit's design (runs named in docs/review.md): the crossings of the locked corners
(`make crossings`: ss_cold at 1.32 V, ff_hot at 1.08 V, slow silicon with bcs and fast with wcs passives) meet every
row but core_loss (gain 4.45 dB worst, at ff_hot 1.08 V; gate peak 1.563 V worst); IREF at 45 / 50 / 55 uA at tt
gives 5.38 / 5.58 / 5.69 dB and 22.3 / 24.3 / 26.2 mA, and at 55 uA the gate peak on slow silicon at 1.32 V is
1.597 V (VBQ follows IREF: design notes). The open items, with their figures and reasons, are in signoff/pending,
which CI prints.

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
