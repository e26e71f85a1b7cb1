// fusmir: real-number model of the mixer for the receiver's simulations.
// ports: the top netlist's subcircuit fusmir less the supplies. model/params.svh: the fitted table, one row a
// corner (tools/model.py --table writes it from the fit runs of `make model`).
//
// time: one fixed step of 1 ps (timescale 1ps/1fs); each step samples the inputs, advances the states and
// drives IFP/IFN. At the highest LO, 3.9 GHz, a period holds 256 steps.
//
// equations, in the order each step applies them:
//
//  1. lo. s = sign(LOP - LON), the last sign held while they are equal (the buffer squares the LO). Each rising
//     edge of s gives the LO frequency f = 1 / (time since the last rising edge); before the second edge f is the
//     lowest node's. Every table entry below that is given per LO node (NODE_HZ_k, k = 0..3) is taken at f by
//     straight-line interpolation between the two nodes around it, and held at the end node outside them. Each
//     node's entries were fitted with the RF at the node's LO + F_IF_HZ (100 MHz). CIN goes as its susceptance at
//     the node's RF, 2 pi (NODE_HZ + F_IF_HZ) CIN, back to a capacitance at f + F_IF_HZ: the pins' susceptance
//     is nearly flat at the low end of the band, where a capacitance is not.
//  2. input node. RFP and RFN are the driving stage's Norton currents, each behind RS_OHM to ground. The pins'
//     differential voltage v sees the source's differential Norton current i_s = (RFP - RFN) / 2 through
//     1 / (2 RS_OHM) and the input admittance GIN + s CIN (differential, at the RF):
//         CIN dv/dt = i_s - (1 / (2 RS_OHM) + GIN) v + KD GIN c
//     stepped exactly for an input held over the step, c (below) from the step before. So any source resistance
//     divides as the transistors do. KD is the input diodes' share of GIN (the rest is linear: M7, the keepers,
//     the plates); their curvature, the last term, draws less current at the peaks, so a source that forces the
//     current (high RS_OHM) leaves less of it in the diodes' current, which the mirror copies.
//  3. third-order term, the input diodes' current over their conductance:
//         y = x - c,   c = (4/3) x^3 / VIP3^2,   x = v clipped to +-VIP3/2
//     VIP3 is the differential pin amplitude of a tone at the intercept with KD = 0 (for y = a1 x + a3 x^3 it is
//     sqrt(4/3 |a1/a3|)); at the clip the cubic's slope is zero, so y holds at VIP3/3 there.
//  4. commutation and output pole:
//         m = (pi/2) GI s y
//         d i_if / dt = 2 pi F_POLE_HZ (m - i_if)
//     a square wave's fundamental is 4/pi and the difference tone takes half of it, so the IF term of s y is
//     (2/pi) y: GI is the IF current's amplitude over the pins' differential RF amplitude, A/V, below the pole.
//     F_POLE_HZ: CIF with the filter's 100 ohm and the mirror's output resistance. Stepped exactly.
//  5. wake envelope. The control logic is the RTL (fusmir_ctrl: ENB = not EN, PRE = EN and not ENDLY); ENDLY,
//     the bias block's one-shot, rises T_OS_NS after ENB falls and clears at once when ENB rises.
//         g = 0                          while ENB or PRE is high, or IREF < IREF_ON_A
//         dg/dt = (1 - g) / TAU_WAKE      otherwise
//     TAU_WAKE = (T_1DB_NS - T_OS_NS) / ln(1 / (1 - 10^(-1/20))): g is 1 dB below final T_1DB_NS after EN rises.
//     T_1DB_NS is T_WAKE_NS, or T_RISE_MIN_NS (0.5 ns) after PRE falls where the one-shot ends later than that.
//  6. outputs. IFP = g i_if, IFN = -g i_if (A, into the filter's inputs); 0 in power-down. Not modelled: the IF
//     pins' DC, noise, LO leakage, the gain's dependence on IREF (every entry is fitted at 50 uA).
//
// CORNER selects a row of the table; an unknown corner stops the simulation. FUSMIR_PARAMS names another table
// of the same form (the fit's own).
//
// use: iverilog -g2012 -I model model/fusmir.sv rtl/fusmir_ctrl.sv BENCH.sv (the model first: its timescale then
// covers fusmir_ctrl). lint: verilator --lint-only --timing -Wall --timescale 1ps/1fs -Imodel model/fusmir.sv
// rtl/fusmir_ctrl.sv --top-module fusmir.
`timescale 1ps / 1fs

module fusmir #(
    parameter        CORNER    = "tt",    // row of the table (a string)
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

    localparam int  NODES         = 4;
    localparam real F_IF_HZ       = 100e6;                                  // equation 1
    localparam real TSTEP_PS      = 1.0;
    localparam real DT            = TSTEP_PS * 1e-12;
    localparam real PI            = 3.14159265358979;
    localparam real G_SRC         = 1.0 / (2.0 * RS_OHM);                   // equation 2
    localparam real A_POLE        = 1.0 - $exp(-2.0 * PI * F_POLE_HZ * DT); // equation 4
    localparam real G_1DB         = 10.0 ** (-1.0 / 20.0);                  // equation 5
    localparam real T_RISE_MIN_NS = 0.5;
    localparam real T_1DB_NS      = (T_WAKE_NS > T_OS_NS + T_RISE_MIN_NS) ? T_WAKE_NS : T_OS_NS + T_RISE_MIN_NS;
    localparam real TAU_WAKE      = (T_1DB_NS - T_OS_NS) * 1e-9 / $ln(1.0 / (1.0 - G_1DB));
    localparam real A_WAKE        = 1.0 - $exp(-DT / TAU_WAKE);
    localparam real T_OS_PS       = T_OS_NS * 1e3;

    // the table's LO nodes
    real node_hz [NODES];
    real gi_node [NODES];
    real vip3_node [NODES];
    real gin_node [NODES];
    real cin_node [NODES];

    // control logic and the modelled one-shot: each change of ENB counts in os_gen and clears os_done; ENB
    // falling starts a timer that sets os_done T_OS_NS later unless ENB has changed since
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

    // states and the entries at the present LO frequency
    real f_lo, t_rise, gi, vip3, gin, cin, a_in;
    real i_s, v, x, c, y, i_if, g, s, s_new;
    wire awake = (ENB === 1'b0) && (PRE === 1'b0) && (IREF >= IREF_ON_A);

    // equation 1: the entries at LO frequency f, and the input node's step factor
    task automatic at_lo(input real f);
        int  k;
        real w, b_lo, b_hi;
        k = 0;
        while (k < NODES - 2 && f > node_hz[k + 1]) k = k + 1;
        w = (f - node_hz[k]) / (node_hz[k + 1] - node_hz[k]);
        if (w < 0.0) w = 0.0;
        if (w > 1.0) w = 1.0;
        gi   = gi_node[k]   + w * (gi_node[k + 1]   - gi_node[k]);
        vip3 = vip3_node[k] + w * (vip3_node[k + 1] - vip3_node[k]);
        gin  = gin_node[k]  + w * (gin_node[k + 1]  - gin_node[k]);
        b_lo = 2.0 * PI * (node_hz[k] + F_IF_HZ) * cin_node[k];
        b_hi = 2.0 * PI * (node_hz[k + 1] + F_IF_HZ) * cin_node[k + 1];
        cin  = (b_lo + w * (b_hi - b_lo)) / (2.0 * PI * (f + F_IF_HZ));
        a_in = (cin > 0.0) ? 1.0 - $exp(-DT * (G_SRC + gin) / cin) : 1.0;
    endtask

    initial begin
        if (!P_KNOWN) $fatal(1, "fusmir: no parameters for CORNER \"%s\" (params.svh)", CORNER);
        node_hz   = '{NODE_HZ_0, NODE_HZ_1, NODE_HZ_2, NODE_HZ_3};
        gi_node   = '{GI_0, GI_1, GI_2, GI_3};
        vip3_node = '{VIP3_0, VIP3_1, VIP3_2, VIP3_3};
        gin_node  = '{GIN_0, GIN_1, GIN_2, GIN_3};
        cin_node  = '{CIN_0, CIN_1, CIN_2, CIN_3};
        for (int k = 0; k < NODES - 1; k++)
            if (!(node_hz[k + 1] > node_hz[k])) $fatal(1, "fusmir: LO nodes out of order in the table");
        os_done = 1'b0;
        os_gen = 0;
        f_lo = node_hz[0];
        t_rise = -1.0;
        at_lo(f_lo);
        v = 0.0;
        c = 0.0;
        i_if = 0.0;
        g = 0.0;
        s = 1.0;
        IFP = 0.0;
        IFN = 0.0;
    end

    always #(TSTEP_PS) begin
        s_new = (LOP > LON) ? 1.0 : (LOP < LON) ? -1.0 : s;                  // 1
        if (s_new > s) begin
            if (t_rise >= 0.0) begin
                f_lo = 1.0 / (($realtime - t_rise) * 1e-12);
                at_lo(f_lo);
            end
            t_rise = $realtime;
        end
        s = s_new;
        i_s = (RFP - RFN) / 2.0;                                             // 2
        v = v + ((i_s + KD * gin * c) / (G_SRC + gin) - v) * a_in;
        x = (v > vip3 / 2.0) ? vip3 / 2.0 : (v < -vip3 / 2.0) ? -vip3 / 2.0 : v;
        c = (4.0 / 3.0) * x * x * x / (vip3 * vip3);                        // 3
        y = x - c;
        i_if = i_if + ((PI / 2.0) * gi * s * y - i_if) * A_POLE;             // 4
        g = awake ? g + (1.0 - g) * A_WAKE : 0.0;                            // 5
        IFP = g * i_if;                                                      // 6
        IFN = -g * i_if;
    end
endmodule
