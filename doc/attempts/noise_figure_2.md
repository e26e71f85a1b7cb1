# noise_figure, attempt 2: the switches at the kit's shortest length

Row: noise_figure (stretch), as attempt 1. Before: 15.41 dB at tt on the extracted core with 20u/0.2u switches.

What was changed: the four switches 20u/0.2u to 20u/0.13u (cells/fusmir_quad.sch, layout/core.tcl LS, and the
switch replicas of the gain and gate-peak decks), redrawn and extracted: at a given gate drive Ron goes as L / W,
so 0.13 um should give about a third less Ron with less gate capacitance on INP and GP.

Runs (extracted core, signoff sim signoff/fusmir.toml BENCH, trial worktree, not committed):
- noise (tt): 16.56 dB, 1.15 dB worse.
- s11 (ss_hot): -9.64 dB (-9.51 at 0.2 um).

What it showed: the kit's threshold rises as the length falls (reverse short-channel effect: the reason the
switches sit at 0.2 um, design review R4); with the gate near VBQ + 0.4 VDD the overdrive lost outweighs the
length won, and Ron rises. A length between the two would sit between the figures; none reaches 12 dB, for the
reason of attempt 1. Not kept.
