# fusmir datasheet

@@GENERATED@@

fusmir is a double-balanced current-mode downconversion mixer for the multi-standard receiver of a duty-cycled
radio chip on IHP SG13G2: 0.5 to 4.0 GHz RF, 100 MHz IF, sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to
85 C). RF current from the LNA's transconductor enters a pair of NMOS diodes; a passive NMOS switching quad hands
their gate voltage to a scaled, cascoded NMOS output mirror, commutated by the LO, and the IF leaves as current
into the filter's 100 ohm differential current-mode input.

## Port note: what changed from the published design, and why

The published design is the current-mirror-amplifier mixer of "A wideband current-mode downconversion mixer"
(Progress In Electromagnetics Research, vol. 129, 2012): TSMC 0.18 um CMOS, 1.2 V, 8 mA, measured power
conversion gain 8.9 to 9.6 dB, DSB NF 6.9 to 9.3 dB, IIP3 2.0 to 5.8 dBm, input return loss better than -13 dB
over 0.5 to 4.0 GHz. The paper gives neither its device sizes nor its mirror ratio N. Each change below was
forced by SG13G2's sg13_lv devices at 1.2 V, by the specification's corners, or by the specification's bench
(a 100 ohm differential source and load); the design notes and the design-review table give the runs.

- **Mirror ratio.** M2 is 4 x M1 by width (200 um against 50 um, both L = 0.13 um), which gives a current ratio
  of about 3.3, not 4: under the cascode M2's drain-source voltage is about 0.28 V against the diode M1's
  0.67 V, and at L = 0.13 um drain-induced barrier lowering cuts M2's current. N is near the architecture's
  3 to 3.5 because the gain budget at ss_hot needed it and more N costs bandwidth (C2 grows with N) and supply
  current (N x 2.5 mA a side).
- **A cascode on M2 (M2C) and long PMOS loads.** At L = 0.13 um M2's output resistance is about 290 ohm and cost
  1.4 dB into the filter's 50 ohm a side; the published two-transistor stack has no cascode. M7, M8 and the
  VBP diode are at L = 0.5 um so that the loads track the sources over the corners (at L = 0.13 um the long and
  short PMOS thresholds part, and at ss_cold M8 gave 1.5 x M2's current).
- **Ron, and why it cannot make a Butterworth pair here.** The published analysis (its equations 4 to 6) puts
  the series resistor R inside one static mirror, between the gates of M1 and M2, and sizes it for two complex
  poles a quarter turn apart. A quad cannot sit inside M1's diode loop (in one phase it would cross-couple
  M1+ and M1-: a latch), and between M1's node and M2's gate the damping is at least sqrt(1 + N), about 2 for
  N = 3 (design review, R1): Ron there only adds loss. Where a quad commutates, the held-phase response is not
  what reaches the IF either: M2's gate takes the commutated voltage, whose IF part C2 does not filter. Ron is
  sized against the return loss (the switches' capacitance loads the input node) with a swing the kit's oxide
  allows: switches 20 um / 0.2 um,
  Ron @@RON@@ ohm (tt / ss_cold / ss_hot / ff_hot, gate bench). The core's held-phase loss from 0.5 to 4 GHz
  (project row core_loss, 2.0 dB) is out of reach with this kit's gm / C (three recorded attempts); the
  conversion gain's own band spread meets its row.
- **Device sizes.** M1 50 um / 0.13 um (10 fingers), M2 and M2C 200 um / 0.13 um (40 fingers), M7 260 um /
  0.5 um, M8 860 um / 0.5 um, quad switches 20 um / 0.2 um; the drawn core holds both mirrors and the quad in
  common centroid with dummies (103 x 57 um).
- **Bias.** The reference current is the specification's 50 uA into IREF at every corner, not a supply-derived
  bias; VBP comes from a cascoded PMOS diode at M7's length, VCAS from a replica of M2C standing on a triode
  replica of M2 (so M2's drain follows its Vdsat over the corners, with a VDD-gated pair that holds it over the
  supply). VBQ's pull-ups are switched by a copy of the reference, so without IREF VBQ falls to VSS and the
  switches stay off.
- **The VBQ clamp.** VBQ sets the quad's gate bias through RB. A replica of VG + Vth,sw alone put the gate
  peak near 1.8 V on slow silicon at 1.32 V, over the kit's 1.65 V oxide limit; a fixed clamp cannot serve a
  swing of 0.4 VDD over the supply range. VBQ = 1.5 VG' - 0.5 VDD + RA IREF / 2 (VG' a replica of the input
  diodes' gate) falls with supply, so the peak stays under 1.6 V at every corner and supply, while slow silicon
  keeps its overdrive; it also follows slow silicon whatever the resistor corner (the ss/bcs crossing).
- **The LO buffer.** The published mixer takes its LO from an external matching network and balun at 2 dBm.
  Here an AC-coupled CMOS inverter pair per side (the first self-biased by a feedback rppd) squares the chip's
  0.8 V peak-to-peak LO and drives the quad's gates around VBQ through CLO (0.34 pF, about 3 x the switch gates
  and the route), with precharge switches and supply gating for the duty-cycled receiver.
- **Supply current.** @@IDD@@ mA at tt (LO 3.9 GHz) against the published 8 mA: 2 x 2.5 mA in the input
  diodes and about 2 x 8 mA in the output mirror (N = 3.3), plus the LO buffer and bias. The input current is
  set by the match: each diode's 1 / gm1 must be 40 to 55 ohm against the 50 ohm source (architecture, input
  match budget), which takes about 2.5 mA a diode in sg13_lv at L = 0.13 um, and the output mirror carries N
  times that for the gain. No run here has tried the published 8 mA; a low-current mode is later work.
- **Power-down, wake and control.** Not in the published design: EN, a wake one-shot that precharges the
  coupling capacitors, and power-down with every gate driven (@@IPD@@ uA at ff_hot). The control logic is
  synthesised SystemVerilog through the kit's stock OpenROAD flow; the transistor benches simulate its routed
  netlist as the kit's standard cells.

## Block diagram

```
@@DIAGRAM@@
```

## Ports

| pin | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) |
| RFP, RFN | input, current | RF current from the LNA's transconductor, 0.5 to 4.0 GHz; AC-coupled on chip (CRF 20 pF a side) |
| LOP, LON | input | LO, 0.4 to 3.9 GHz, 0.8 V peak-to-peak open circuit a side from 50 ohm; AC-coupled in the LO buffer |
| IFP, IFN | output, current | IF current, DC-coupled into the filter's 100 ohm differential current-mode input (common mode VDD/2) |
| IREF | input, current | 50 uA into the pin from the chip's reference (an NMOS diode); not drawn from this VDD |
| EN | input, 1.2 V CMOS | high: run; low: power-down (the reset state) |

## Operating conditions

The specification's bench, used by every row unless it says otherwise: RF from 50 ohm a side (-30 dBm available
for gain rows), LO as above with 30 ps edges, IF into 50 ohm a side to VDD/2, IREF 50 uA. Corners as the
specification's locked limits define them:

@@CORNERS@@

## Every row at every corner

@@ROWS@@

## Curves

@@CURVES@@

## IREF sensitivity

@@IREF@@

## The reference, the enable and the supply

- In power-down the IREF pin stays an NMOS diode to VSS: it sinks whatever the reference drives, 50 uA at
  0.39 V (tt), 0.44 V (ss_cold) and 0.34 V (ff_hot), and sits at VSS with no reference (bench iref_pin, a
  diagnostic outside the rows: `signoff sim signoff/fusmir.toml iref_pin --corner tt,ss_cold,ff_hot`, run on this
  commit's circuit before the datasheet's run). Nothing in the IP draws the reference from VDD.
- The chip may switch the reference off with EN, start it after EN, or remove it while EN is high: without it
  the bias block holds VBQ at VSS, the quad stays off and no IF leaves the mixer; the gate's peak is then
  @@IREF_ABSENT@@ V on slow silicon at -40 C and 1.32 V (row gate_peak_iref_absent). When the reference comes
  up the mixer wakes as from EN (the bias follows it; a ramp of IREF from 80 to 180 ns after EN on slow
  silicon at 1.32 V peaked at 1.541 V, a run on the bias block's first cut before the EN-edge sequencing, not
  repeated on this design).
- EN may toggle at any time: each rise starts a whole precharge, and each edge keeps the IF pins' current within
  @@IF_EDGE@@ mA of its settled value (row if_edge_current).
- The supply may ramp with EN already high. A supply that rises by more than a PMOS threshold within about
  400 ns holds the quad off (the bias block's slew detector acts as a missing reference does) until the supply
  has held still for a few hundred ns; the mixer then wakes as from EN. Slower ramps leave the bias in
  regulation throughout. The gate's peak on slow silicon at -40 C for a 0 to 1.32 V ramp of 50 ns, 200 ns,
  500 ns and 1 us is recorded in doc/records/supply_ramp.csv (`make supply-ramp`, outside CI); every ramp
  there stays under the project's 1.6 V.

## Noise figure

@@NOISE@@

One seed's transient is good to about 1.1 dB (1 sigma). On this design the record's seed reads 1.5 dB (tt) and
1.6 dB (ss_cold) under the held-phase estimate; the two corners share the seed, so they are not independent
draws, and no second seed was run on this design (on the design before the input node's work the same seed read
0.55 dB over the estimate at tt and a second seed 1.3 dB under). The transient shows no added noise from folding
or underlap that it could resolve; the held-phase estimate, which the stretch row judges, is if anything the
higher of the two.

## The model

@@MODEL@@

## The control logic

@@LOGIC@@

## Open items

@@PENDING@@
