* fusmir: double-balanced current-mode downconversion mixer, top level (hand-written SPICE).
* The leaves (fusmir_core, fusmir_lobuf, fusmir_bias, fusmir_ctrl) are xschem schematics in cells/;
* signoff supplies them (schematic or extracted), so this file holds the top alone.
*
* Pins: RFP/RFN RF current inputs (AC-coupled here), LOP/LON LO inputs (AC-coupled in the LO buffer),
* IFP/IFN IF current outputs (DC-coupled to the filter), IREF 50 uA into the pin from the chip's reference,
* EN 1.2 V CMOS enable (low: power-down).
.subckt fusmir VDD VSS RFP RFN LOP LON IFP IFN IREF EN
* CRF: 20 pF per side (cap_cmim 82u x 82u, two in parallel, 1.5 fF/um2). At 0.5 GHz it is 16 ohm against the
* 50 ohm input: 15 pF is the least for -8 dB return loss (architecture, input match budget). Bottom plate
* (second terminal) to the pad side, so the plate's substrate capacitance loads the 50 ohm source, not INP.
XCRFP INP RFP cap_cmim w=82e-6 l=82e-6 m=2
XCRFN INN RFN cap_cmim w=82e-6 l=82e-6 m=2
* The drawn core: input diodes, quad, output mirror.
xcore VDD VSS INP INN IFP IFN LOA LOB VBP VCAS ENB fusmir_core
* LO buffer: AC-coupled inverters, gate swing about 0.4 VDD around VBQ.
xlo VDD VSS LOP LON LOA LOB VBQ ENB PRE fusmir_lobuf
* Bias: IREF mirror, VBP, VCAS, VBQ replica with clamp, wake one-shot.
xbias VDD VSS IREF ENB VBP VCAS VBQ ENDLY fusmir_bias
* Control: EN buffer and precharge pulse.
xctrl VDD VSS EN ENDLY ENB PRE fusmir_ctrl
.ends fusmir
