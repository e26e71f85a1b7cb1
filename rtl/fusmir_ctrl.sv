// fusmir_ctrl: the mixer's control logic, EN buffer and precharge pulse
//
// no clock: EN, the chip's 1.2 V CMOS enable, is asynchronous to everything here, so the logic is combinational,
// timed as path delays from EN and ENDLY to ENB and PRE (flow/constraint.sdc)
//
//   ENB = not EN            power-down, active high: VBP to VDD, VCAS and VBQ to VSS, GP/GN pulled low, LO buffer
//                           off; the reset state: EN low (or unknown at power-up, when the chip's reset holds it
//                           low) is power-down
//   PRE = EN and not ENDLY  precharge pulse, from EN rising until the bias block's one-shot ends (ENDLY: rppd x
//                           cap_cmim, about 40 ns, started by ENB falling, cleared at once by ENB rising); shorts
//                           the LO buffer's feedback and bias resistors, so the coupling capacitors reach their bias
//                           at once, and boosts VBP (bias block)
//
// wake: EN rises -> ENB falls (bias, core and LO buffer start), PRE rises; ENDLY rises after the one-shot -> PRE
// falls -> the mixer runs; EN falling drops PRE and raises ENB at once, whatever the one-shot is doing; ENB clears
// the one-shot, so EN rising again starts a whole new pulse
module fusmir_ctrl (
    input  logic EN,     // enable from the chip; low: power-down
    input  logic ENDLY,  // end of the wake one-shot, from fusmir_bias (low in power-down)
    output logic ENB,    // power-down to every block (about 2 pF: the core's pull-downs, LO buffer, bias)
    output logic PRE     // precharge to the LO buffer and the bias block's VBP boost (about 0.5 pF)
);
    assign ENB = ~EN;
    assign PRE = EN & ~ENDLY;
endmodule
