* fusmir: double-balanced current-mode downconversion mixer, top level
* leaves fusmir_core, fusmir_lobuf, fusmir_pre, fusmir_bias (cells/) and fusmir_ctrl (flow/): signoff supplies them,
* schematic or extracted, so this file holds the top alone
* pins: RFP/RFN RF current in (AC-coupled here); LOP/LON LO in (AC-coupled in the LO buffer);
* IFP/IFN IF current out (DC-coupled to the filter); IREF 50 uA into the pin; EN 1.2 V CMOS enable, low: power-down
.subckt fusmir VDD VSS RFP RFN LOP LON IFP IFN IREF EN
* CRF: 16.9 pF a side, two cap_rfcmim of 75u x 75u (8.4 pF each, 1.5 fF/um2): 75 um is the RF model's largest side,
* and the fewest, largest plates carry the least bottom plate a pF; 15 pF is the least for the input match at
* 0.5 GHz; a third plate adds plate on RFP/RFN, where the 4 GHz end binds, and two smaller plates lose at 0.5 GHz
* what they win at 4 GHz
* bottom plate (Metal5 under the MIM) to the substrate: in the kit's RF MIM model, Cox (about 50 fF a plate) in series
* with Csub || Rsub (92 fF, 470 ohm) from MINUS to bn (the extraction rules give 49 fF for the same plate); bn, the
* substrate under the plates, on VSS; MINUS on the pad side: the plate stays out of INP's capacitance budget (at most
* 0.4 pF with what reaches it through Ron), which sizes the return loss, and joins the pin's own shunt capacitance
XCRFP1 INP RFP VSS cap_rfcmim w=75e-6 l=75e-6
XCRFP2 INP RFP VSS cap_rfcmim w=75e-6 l=75e-6
XCRFN1 INN RFN VSS cap_rfcmim w=75e-6 l=75e-6
XCRFN2 INN RFN VSS cap_rfcmim w=75e-6 l=75e-6
* CIF: 3.1 pF across the IF pins, two cap_cmim of 32u x 32u (1.54 pF each) in antiparallel: one top and one bottom
* plate on each pin; a pole near 0.6 GHz with the filter's 50 ohm and the mirror's output resistance a side, against
* the LO leakage (the quad commutating the input pair's offset: M1's threshold and length, and M7's) for little gain
* at 100 MHz
XCIFA IFP IFN cap_cmim w=32e-6 l=32e-6 m=1
XCIFB IFN IFP cap_cmim w=32e-6 l=32e-6 m=1
* core, drawn: input diodes, quad, output mirror
xcore VDD VSS INP INN IFP IFN LOA LOB VBP VCAS ENB fusmir_core
* LO buffer: AC-coupled inverters, gate swing about 0.4 VDD around VBQ
xlo VDD VSS LOP LON LOA LOB VBQ ENB PRE fusmir_lobuf
* precharge of CRF's inner plates: INP and INN up during PRE, while the bias block holds M7 and M8 off, so M7's
* current does not charge CRF from 0 V while M8 already feeds the filter
xpre VDD VSS INP INN PRE fusmir_pre
* bias: IREF mirror, VBP, VCAS, VBQ = 1.5 VG' - 0.5 VDD + RA IREF/2 (VG' a replica of the input diodes), wake one-shot
xbias VDD VSS IREF ENB VBP VCAS VBQ ENDLY fusmir_bias
* control: EN buffer and precharge pulse
xctrl VDD VSS EN ENDLY ENB PRE fusmir_ctrl
*
* wire loads of the routes between blocks, estimated from the floorplan: the core in the middle, CRF (two 82 um
* plates a side) left of it, the LO buffer above, bias and control at its right edge, the IF pins below; each is
* length x capacitance per length to the substrate and neighbours; the core's own wires come from its extraction
* LOA/LOB: Metal3, 1 um wide, 160 um from the LO buffer's CLO to the quad's gate strap, between two shielding Metal3
* supply lines, 0.25 fF/um: 40 fF each; side by side at equal length, so LOA and LOB see equal loads (the quad's
* crossing depends on it)
CWLOA LOA VSS 40f
CWLOB LOB VSS 40f
* INP/INN: Metal4, 3 um wide (RF current, low series R), 100 um from CRF's top plate to M1's drain strap,
* 0.30 fF/um: 30 fF each
CWINP INP VSS 30f
CWINN INN VSS 30f
* IFP/IFN: Metal4, 3 um wide, 80 um from the output mirror's drains to the IF pins, 0.30 fF/um: 24 fF each
CWIFP IFP VSS 24f
CWIFN IFN VSS 24f
* VBP: Metal2, 1 um, 120 um from the bias block to the gates of M7 and M8 (decoupled in the bias), 0.18 fF/um
CWVBP VBP VSS 22f
* VCAS: Metal2, 1 um, 120 um to the cascodes' gate strap, 0.18 fF/um
CWVCAS VCAS VSS 22f
* VBQ: Metal2, 0.5 um, 150 um from the bias block to the LO buffer's RB and precharge switches, 0.15 fF/um
CWVBQ VBQ VSS 23f
* ENB: Metal2, 0.5 um, 300 um from the control to the core's pull-downs, the LO buffer and the bias, 0.15 fF/um
CWENB ENB VSS 45f
* PRE and ENDLY: Metal2, 0.5 um, 150 um each between control, bias and LO buffer, 0.15 fF/um
CWPRE PRE VSS 23f
CWENDLY ENDLY VSS 23f
.ends fusmir
