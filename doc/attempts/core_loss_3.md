# core_loss, attempt 3: the drawn core, and the analysis

Row: core_loss (project row, design review R1), at most 2.0 dB. Bench: benches/core_response.sp on the extracted
core (signoff's extraction of layout/core.tcl, capacitance only, fingers merged by layout/merge_fingers.py).

What was tried: C1 and C2's wiring. The first drawing put 218 fF of wiring on INP and 84 fF on GP (zeroing each
net's wiring in turn at ss_cold showed GP worth 1.5 dB at 4 GHz and INP 0.6 dB). M7's strips were moved to the
middle of the PMOS rows so INP's straps stop at trunks beside the outer M1 columns, and the GP/GN buses were
widened to 0.4 um and set 1 um apart: INP 144 fF, GP 68 fF.

Result (`make test`, the run named in README's results): 8.72 / 9.16 / 9.29 / 9.13 dB at tt / ss_cold / ss_hot /
ff_hot, extracted. The layout adds about 2 dB to attempt 2's schematic figures; most of what is left in it is the
devices' own strip-to-strip and gate-strap capacitance.

Analysis. The held-phase pole is gm1 / (C1 + C2 (1 + gm1 Ron)). With the on pair shorted by 0.01 ohm (the
switches' capacitance kept) the schematic core still loses 2.53 dB at tt (core_response, one run), so C1 (M1, M7's
drain, the quad's junctions) and C2 (M2 at 4 x M1) alone put gm1 / (C1 + C2) near 4 GHz, with no Ron at all.
gm1 grows only with M1's current, and M2 carries 3.3 times it: a 2.0 dB core needs more current than the 28 mA
supply row leaves (24.3 mA at tt now), or a smaller mirror ratio N, which the 3 dB conversion gain at ss_hot
(4.26 dB extracted) cannot give up. The conversion gain itself is far flatter than the held phase (band spread
1.90 dB worst), because the quad hands M2's gate the commutated voltage, whose IF part C2 does not filter.
Out of reach; the row stays printed as unmet with its best figure.
