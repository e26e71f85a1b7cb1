# noise_figure, attempt 1: the switch width against the return loss

Row: noise_figure (stretch): DSB noise figure at 2.5 GHz, normalised to 290 K, an estimate from .noise with the quad
held in one LO phase, at most 12 dB. Before: 14.2 / 14.2 / 15.2 / 15.3 dB at tt / ss_cold / ss_hot / ff_hot (CI run
of 88f12fa, extracted core, switches 30u/0.2u). The budget at tt: the on switches 51 % of the held-phase noise, the
IF side (M2, M2C, M8, the filter) 36 %, M7 and M1 8 %.

Why the width: in the held phase the on switch carries no signal current at the IF (GP is a gate), so its thermal
noise voltage lands on M2's gate whole, beside the signal voltage i_rf / (gm1 + 1/Rs) that the input node gives.
Its share of the noise factor goes as Ron (gm1 + 1/Rs)^2 Rs, about 4 Ron / Rs when the input is matched: the only
lever on it is Ron, which at a given gate drive falls as 1 / W while the capacitance on INP and GP grows with W.

What was changed: the switches' width, 15 to 40 um (MSA1 to MSB2, fingers of 5u), on the schematic core with the
drawn core's wiring lumped on INP and GP (benches/core_wiring.inc), at ss_hot, where the return loss is worst.

Run: the sweep in doc/records/input_sweep.csv (its first line gives the commands and the commit).

| W (um) | S11 worst (dB) | NF DSB (dB) |
|---|---|---|
| 15 | -9.09 | 16.94 |
| 20 | -8.82 | 15.99 |
| 25 | -8.53 | 15.36 |
| 30 | -8.31 | 14.93 |
| 40 | -7.91 | 14.38 |

What it showed: each doubling of the width wins 1.6 to 2.0 dB of noise figure and costs 0.8 to 0.9 dB of return
loss at ss_hot (15 to 30 um and 20 to 40 um in the table). The trend (about 4 Ron / Rs with Ron near 110 ohm at 30 um) puts 12 dB near Ron of 30 ohm, a switch of
about 100 um, where the return loss would read near -7 dB against the binding row's -8 dB. The row is out of
reach by the width. Design review F15 asks the other way (1 dB of return-loss margin at every corner with CRF's
plate modelled), so the switches went to 20 um: on the extracted core the noise figure at tt reads 15.41 dB
against 14.2 dB at 30 um (signoff sim signoff/fusmir.toml noise --corner tt at c4bd52d, CLO 16.3 um).
