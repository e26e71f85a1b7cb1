// fusmir: real-number model of the double-balanced current-mode downconversion mixer, for the chip's receiver
// simulations (specification, section Model). Ports as the IP's (the top netlist's subcircuit fusmir) less the
// supplies. It carries the conversion gain, a third-order term, the input resistance and the wake delay, each
// fitted per corner from transistor runs by the model bench (its command writes the parameter table that
// params.svh holds); the control logic is the real one (fusmir_ctrl, the RTL), around a modelled one-shot.
//
// Time: one fixed internal step of TSTEP_PS = 1 ps (timescale 1ps/1fs): every step samples the inputs, advances
// the states and drives IFP/IFN. The IF is 100 MHz and the LO up to 3.9 GHz, so 1 ps puts at least 256 samples
// in an LO period; the commutation's edges fall on the step grid (up to 1 ps late).
//
// Equations, in the order the step applies them (each parameter's source in brackets):
//
//  1. Source division. RFP and RFN are the driving stage's Norton currents per pin (A), each behind RS_OHM
//     (50 ohm per side by default: the specification's source). The open-circuit differential voltage is
//     (RFP - RFN) RS_OHM and the loop holds 2 RS_OHM + RIN_OHM, so the differential current into the mixer is
//         i_in = (RFP - RFN) RS_OHM / (2 RS_OHM + RIN_OHM)
//     RIN_OHM [fitted: the differential input resistance at 2.5 GHz, mean of the two held LO phases, from the
//     return-loss bench's AC analysis on the extracted core]. The common mode of RFP and RFN is dropped: the
//     input pair takes the RF differentially.
//  2. Third-order term, on the input current (the square-law input diodes driven from the source):
//         y = x - (4/3) x^3 / I_IP3^2,   x = i_in clipped to +-I_IP3/2
//     I_IP3 is the differential input-current amplitude of a tone at the intercept; for y = a1 x + a3 x^3 it is
//     sqrt(4/3 |a1/a3|). The clip is where the cubic's slope reaches zero, so y saturates at I_IP3/3 there
//     instead of turning back. I_IP3 comes from IIP3_DBM, the cubic's intercept [fitted: the one that makes the
//     iip3 bench's two tones (2.50/2.51 GHz, -20 dBm a tone) read the transistors' IIP3 there; it lies above the
//     bench's figure by the fundamentals' own compression at that level, about 0.05 dB] through the fit's own
//     source: a tone of IIP3_DBM available from 2 x RS_FIT_OHM has an open-circuit differential amplitude
//     sqrt(8 (2 RS_FIT_OHM) P), so
//         I_IP3 = sqrt(16 RS_FIT_OHM P_IP3) / (2 RS_FIT_OHM + RIN_OHM),   P_IP3 = 1 mW x 10^(IIP3_DBM/10)
//     (the intercept is a property of the mixer's input current, so it keeps the bench's 50 ohm whatever RS_OHM).
//  3. Commutation. The LO buffer squares the LO, so the quad's phase is s = sign(LOP - LON) (+1 phase A, -1 phase
//     B; when LOP equals LON the last phase holds). The mirrored, commutated current is
//         m = (pi/2) GI s y
//     A square wave's fundamental is 4/pi, and a product's difference tone takes half of it, so the IF term of
//     s y is (2/pi) y: GI is the conversion current gain, IF current amplitude over RF input-current amplitude
//     (both differential) below the output pole. GI [fitted: the gain bench, 2.5 GHz RF, 2.4 GHz LO, -30 dBm,
//     extracted core: GI makes this model's power conversion gain equal the transistors' there, through every
//     equation here; it holds the mirror ratio, the quad's response and the output resistance's division].
//  4. Output pole (CIF across the IF pins with the filter's 100 ohm and the mirror's output resistance):
//         d i_if / dt = 2 pi F_POLE_HZ (m - i_if)
//     stepped exactly for a constant input over the step: i_if += (m - i_if) (1 - exp(-2 pi F_POLE_HZ dt)).
//     F_POLE_HZ [from the gain bench's output resistance per side rout at 100 MHz and CIF (3.1 pF, top netlist,
//     scaled by the corner's capacitor deviation): 1 / (2 pi (100 || 2 rout) CIF)].
//  5. Wake envelope, from the control logic. u_ctrl (rtl/fusmir_ctrl.sv) gives ENB = not EN and PRE = EN and
//     not ENDLY. ENDLY models the bias block's one-shot: it rises T_OS_NS after ENB falls [fitted: the wake
//     bench's time from EN rising to PRE falling, transistors] and clears at once when ENB rises, so EN
//     falling during the pulse starts a whole new one at the next rise. The gain envelope is
//         g = 0                                    while ENB or PRE is high, or IREF < IREF_ON_A
//         dg/dt = (1 - g) / TAU_WAKE                otherwise (g rises from 0 when PRE falls)
//     with TAU_WAKE = (T_1DB_NS - T_OS_NS) / ln(1 / (1 - 10^(-1/20))), so that g reaches 10^(-1/20) (gain
//     within 1 dB of final) T_1DB_NS after EN rises. T_1DB_NS is the wake delay T_WAKE_NS [fitted: the wake
//     bench's time from EN to gain within 1 dB of final, in its 10 ns windows, transistors], or T_RISE_MIN_NS
//     (0.5 ns) after PRE falls where the one-shot ends later than that: at ff_hot the transistors' windows read
//     30 ns for a one-shot of 30.2 ns (their gain is 13 dB below final during precharge and recovers within a
//     nanosecond of PRE's fall), and the model's envelope, rising 0.5 ns after PRE, reads the same 30 ns in the
//     same windows. The model bench checks, from this equation, that its windows read T_WAKE_NS at each corner,
//     and prints what the model's own run reads. Stepped exactly like the pole.
//  6. Outputs: IFP = g i_if, IFN = -g i_if (A, into the filter's inputs): the differential IF current
//     (IFP - IFN)/2 = g i_if flows through the filter's 100 ohm differential input. IF = 0 in power-down. The
//     model carries no IF DC (the transistors' DC into the filter, up to 0.76 mA a pin, is not modelled), no
//     noise, no LO leakage and no dependence of the gain on RF frequency (the transistors' gain rises 1.2 to
//     1.9 dB from 0.5 to 4.0 GHz: the project page, Results, row band_spread).
//
// IREF: below IREF_ON_A (5 uA: "a few uA", the bias block's mirror then starves) the mixer is off: g is held at 0
// and restarts from 0 (time constant TAU_WAKE, no precharge) when IREF comes back. Above it the gain does not
// follow IREF: every parameter was fitted at the specification's 50 uA (the transistors' gain moves -0.20 and
// +0.11 dB for -10 and +10 % of IREF at tt: the project page, Results).
//
// CORNER selects a row of params.svh (tt, ss_cold, ss_hot, ff_hot); an unknown corner stops the simulation. The
// model bench compiles the model with FUSMIR_PARAMS naming its own one-corner file of the same form.
//
// Use: iverilog -g2012 -I model model/fusmir.sv rtl/fusmir_ctrl.sv BENCH.sv (the model first: its timescale then
// covers fusmir_ctrl, which has none; -I model finds params.svh). Lint: verilator --lint-only --timing -Wall
// --timescale 1ps/1fs -Imodel model/fusmir.sv rtl/fusmir_ctrl.sv --top-module fusmir.
`timescale 1ps / 1fs

module fusmir #(
    parameter        CORNER    = "tt",    // row of the parameter table (a string)
    parameter real   RS_OHM    = 50.0,    // source resistance per side behind the RF Norton currents, ohm
    parameter real   IREF_ON_A = 5e-6     // bias on at or above this reference current, A
) (
    input  real  RFP,   // RF Norton current, A (positive into the pin)
    input  real  RFN,
    input  real  LOP,   // LO voltages, V: only the sign of LOP - LON is used
    input  real  LON,
    output real  IFP,   // IF currents into the filter's inputs, A
    output real  IFN,
    input  real  IREF,  // reference current into the pin, A
    input  logic EN     // enable; low (or unknown) is power-down
);
`ifdef FUSMIR_PARAMS
    `include `FUSMIR_PARAMS
`else
    `include "params.svh"
`endif

    localparam real TSTEP_PS    = 1.0;                 // the fixed internal step
    localparam real DT          = TSTEP_PS * 1e-12;    // s
    localparam real PI          = 3.14159265358979;
    localparam real RS_FIT_OHM  = 50.0;                // source per side of the transistor benches
    localparam real P_IP3_W     = 1e-3 * 10.0 ** (IIP3_DBM / 10.0);
    localparam real I_IP3       = $sqrt(16.0 * RS_FIT_OHM * P_IP3_W) / (2.0 * RS_FIT_OHM + RIN_OHM);
    localparam real DIV         = RS_OHM / (2.0 * RS_OHM + RIN_OHM);        // equation 1
    localparam real A_POLE      = 1.0 - $exp(-2.0 * PI * F_POLE_HZ * DT);   // equation 4
    localparam real G_1DB       = 10.0 ** (-1.0 / 20.0);                    // 1 dB below final
    localparam real T_RISE_MIN_NS = 0.5;
    localparam real T_1DB_NS    = (T_WAKE_NS > T_OS_NS + T_RISE_MIN_NS) ? T_WAKE_NS : T_OS_NS + T_RISE_MIN_NS;
    localparam real TAU_WAKE    = (T_1DB_NS - T_OS_NS) * 1e-9 / $ln(1.0 / (1.0 - G_1DB));
    localparam real A_WAKE      = 1.0 - $exp(-DT / TAU_WAKE);                // equation 5
    localparam real T_OS_PS     = T_OS_NS * 1e3;

    // Control logic (the RTL) and the modelled one-shot. Each change of ENB counts in os_gen and clears os_done;
    // ENB falling (1 or X to 0) starts a timer that sets os_done T_OS_NS later unless ENB has changed since.
    // ENDLY is os_done while ENB is low: ENB rising clears ENDLY at once, and EN falling during the pulse makes
    // the next rise start a whole new one.
    logic ENB, PRE, ENDLY, os_done;
    int   os_gen;
    fusmir_ctrl u_ctrl (.EN(EN), .ENDLY(ENDLY), .ENB(ENB), .PRE(PRE));
    assign ENDLY = (ENB === 1'b0) && os_done;

    task automatic one_shot(input int gen);
        #(T_OS_PS);
        if (gen == os_gen) os_done = 1'b1;
    endtask

    always @(ENB) begin
        os_gen = os_gen + 1;
        os_done = 1'b0;
        if (ENB === 1'b0) fork
            one_shot(os_gen);
        join_none
    end

    // States.
    real i_in, x, y, i_if, g, s;
    wire awake = (ENB === 1'b0) && (PRE === 1'b0) && (IREF >= IREF_ON_A);

    initial begin
        os_done = 1'b0;
        os_gen = 0;
        i_if = 0.0;
        g = 0.0;
        s = 1.0;
        IFP = 0.0;
        IFN = 0.0;
        if (!P_KNOWN) $fatal(1, "fusmir: no parameters for CORNER \"%s\" (params.svh)", CORNER);
    end

    always #(TSTEP_PS) begin
        i_in = (RFP - RFN) * DIV;                                            // 1
        x = (i_in > I_IP3 / 2.0) ? I_IP3 / 2.0 : (i_in < -I_IP3 / 2.0) ? -I_IP3 / 2.0 : i_in;
        y = x - (4.0 / 3.0) * x * x * x / (I_IP3 * I_IP3);                  // 2
        if (LOP > LON) s = 1.0;                                              // 3
        else if (LOP < LON) s = -1.0;
        i_if = i_if + ((PI / 2.0) * GI * s * y - i_if) * A_POLE;             // 3, 4
        g = awake ? g + (1.0 - g) * A_WAKE : 0.0;                            // 5
        IFP = g * i_if;                                                      // 6
        IFN = -g * i_if;
    end
endmodule
