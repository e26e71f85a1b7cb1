# core_loss, attempt 2: Ron at the slow corners

Row: core_loss (project row, design review R1), at most 2.0 dB. Bench: benches/core_response.sp.

What was tried: the term C2 gm1 Ron. VBQ from the bias block's amplifier, VBQ = 1.5 VG' - 0.5 VDD + RA IREF/2
with VG' a replica of M1's gate, so the switches' overdrive follows slow silicon instead of a fixed clamp; CLO
0.49 pF against the estimated 40 fF route on each of LOA and LOB. Switch Ron 110 / 106 / 110 / 130 ohm at tt /
ss_cold / ss_hot / ff_hot (ss_cold was 246 ohm).

Result (`signoff sim signoff/fusmir.toml core_response --schematic` at the four corners: schematic core with the
estimated route loads between blocks): 6.82 / 7.23 / 7.31 / 7.23 dB at tt / ss_cold / ss_hot / ff_hot. The worst
corner fell from 12.3 to 7.31 dB; tt and ff_hot rose with their higher Ron and the 30 fF route estimate on INP.

What it showed: Ron is no longer what sets the worst corner; the pole's C1 + C2 remains.
