# gate_peak_wake_mc, attempt 2: a steeper fall of VBQ with the supply

What was changed (a trial on cells/fusmir_bias.sch, not kept): VBQ = (1 + k) VG' - k VDD + RA IREF/2 with
k = RA/RB raised from 0.5 to 0.75 (RA 21.1 kohm, RB 28.1 kohm), RA chosen to hold VBQ at 1.08 V, so that VBQ and
the gate's peak fall further at 1.32 V while the overdrive at 1.08 V stays.

Runs (vbq bench at 1.08 and 1.32 V, every corner; gate_peak_mc nominal at ss_cold and ss_hot at 1.32 V): VBQ at
1.32 V fell by only 15 mV (ss_cold) and 22 mV (ss_hot), not the 60 mV the formula gives with VG' fixed, because
the weight of VG' rose to 1 + k and VG' is high on slow silicon; the wake peak fell 5 mV at ss_cold (1.557 V)
and 17 mV at ss_hot (1.491 V). No single RA held VBQ at 1.08 V within 10 mV at every corner: with tt and ss_hot
held, ff_hot lost 30 mV at 1.08 V and about 90 mV at 1.32 V, its switches' overdrive. Not kept; no sampled run.

What remains: K's copy of IREF (14.8 mV of VBQ's sigma) and the wake's own rise of about 30 mV over the steady
peak (the LO buffer recentring as INP rises after the precharge) set the figure. The next attempt is K from a
copy that does not pass through a mirror of small devices (MN0 and MK at L = 2 um with all NG copies, or a
trimmed RA), or a smaller wake rise.
