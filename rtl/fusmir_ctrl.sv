// fusmir_ctrl: the mixer's control logic (architecture, section 2: "EN buffer; PRE = EN and not ENDLY").
//
// EN is the chip's 1.2 V CMOS enable, asynchronous to everything here: the IP has no clock, so the logic is
// combinational and its timing is a path delay from EN and ENDLY to ENB and PRE (flow/constraint.sdc).
//
//   ENB    = not EN                power-down, active high: VBP to VDD, VCAS and VBQ to VSS, GP/GN pulled low,
//                                  LO buffer off. It is the reset state: EN low (or unknown at power-up, which
//                                  the chip's reset holds low) is power-down.
//   PRE    = EN and not ENDLY      the precharge pulse: ENDLY is the bias block's one-shot (an rppd x cap_cmim
//                                  delay, about 40 ns at tt, started by ENB falling and cleared at once by ENB
//                                  rising), so PRE is high from EN rising until the one-shot ends. PRE shorts
//                                  the LO buffer's feedback and bias resistors so that the coupling capacitors
//                                  reach their bias at once, and boosts VBP (bias block).
//
// The wake sequence this gives: EN rises -> ENB falls (bias, core and LO buffer start) and PRE rises; ENDLY
// rises after the one-shot -> PRE falls -> the mixer runs. EN falling drops PRE and raises ENB at once, whatever
// the one-shot is doing; the one-shot is cleared by ENB, so EN rising again starts a whole new pulse.
module fusmir_ctrl (
    input  logic EN,     // enable from the chip; low: power-down
    input  logic ENDLY,  // end of the wake one-shot, from fusmir_bias (low in power-down)
    output logic ENB,    // power-down to every block (drives about 2 pF: the core's pull-downs, LO buffer, bias)
    output logic PRE     // precharge to the LO buffer and the bias block's VBP boost (about 0.5 pF)
);
    assign ENB = ~EN;
    assign PRE = EN & ~ENDLY;
endmodule
