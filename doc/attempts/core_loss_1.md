# core_loss, attempt 1: the first circuit

Row: core_loss (project row, design review R1): held-phase current gain of the core at 0.5 GHz less that at
4 GHz, at most 2.0 dB. Bench: benches/core_response.sp (the quad held in one LO phase at the levels the running
LO gives it, IF pins at AC ground: 1 nF to the filter's common mode).

What was tried: the first circuit as drawn up from the architecture's budget: M1 a 50u/0.13u diode (gm about 18 mS), M2 at
4 x M1 under a cascode (DIBL at L = 0.13 um needs the extra width for a ratio near 3), M7 260u/0.5u, switches 30u/0.2u,
VBQ from a fixed clamp near 0.95 V (switch Ron 84 / 246 / 146 / 71 ohm at tt /
ss_cold / ss_hot / ff_hot).

Result (CI run of the first circuit, schematic, no wire loads): 5.69 / 12.3 / 8.62 / 4.98 dB at tt / ss_cold /
ss_hot / ff_hot. Unmet at every corner; worst at ss_cold, where the fixed clamp starves the switches.

What it showed: the pole gm1 / (C1 + C2 (1 + gm1 Ron)) sits near 4 GHz at tt and falls with Ron; the budget's
C1 <= 0.15 pF, C2 <= 0.3 pF and Ron <= 50 ohm are not what this kit gives at the current the gain rows need.
