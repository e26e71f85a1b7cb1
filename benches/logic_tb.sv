// logic_tb: self-checking bench of the control logic (rtl/fusmir_ctrl.sv) inside the mixer's model
// (model/fusmir.sv, typical corner's parameters): enable, precharge pulse, power-down, EN toggling in the one-shot
// prints: "FAIL at <time> ..." for each failed check, one added to the count; last line "failures = N" (row
// logic_bench); run by benches/logic.sh
// checks:
//  - at every 100 ps (and 2 ps after each EN edge): ENB is not EN, PRE is EN and not ENDLY, PRE never high in
//    power-down, the IF outputs are zero in power-down and during precharge (from the model's next step, 2 ps
//    after an EN edge), no output unknown;
//  - EN rising starts a precharge pulse at once, whose width (the modelled one-shot) lies within 10 to 200 ns;
//  - the mixer gives IF after wake: the 100 MHz tone over 100 ns is within 1 dB of the same window measured
//    again 200 ns later (settled) and not zero;
//  - EN falling stops the IF within 2 ps and raises ENB at once;
//  - EN falling half way through the one-shot drops PRE at once; EN rising 10 ns later gives a whole new pulse
//    (within 1 ns of the first), not the rest of the old one;
//  - a 1 ns EN pulse gives a 1 ns precharge pulse and leaves the mixer in power-down.
`timescale 1ps / 1fs

module logic_tb;
    localparam real PI = 3.14159265358979;
    localparam real F_RF = 2.5e9, F_LO = 2.4e9, F_IF = 100e6;
    localparam real I_RF = 14.142e-3 / 50.0;   // Norton current per pin of the gain bench's -30 dBm source

    real rfp = 0.0, rfn = 0.0, lop = 0.0, lon = 0.0, iref = 50e-6;
    real ifp, ifn;
    logic en = 1'b0;
    integer failures = 0;
    realtime t_edge = 0;   // time of the last EN edge

    fusmir #(.CORNER("tt")) dut (.RFP(rfp), .RFN(rfn), .LOP(lop), .LON(lon), .IFP(ifp), .IFN(ifn),
                                 .IREF(iref), .EN(en));

    // sources: RF and LO sampled every 1 ps (the model's step)
    always #1 begin
        rfp = I_RF * $sin(2.0 * PI * F_RF * $realtime * 1e-12);
        rfn = -rfp;
        lop = 0.6 + 0.4 * $sin(2.0 * PI * F_LO * $realtime * 1e-12);
        lon = 1.2 - lop;
    end

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL at %.3f ns: %s", $realtime * 1e-3, what);
    endtask

    // the logic's own equations and what power-down means for the outputs, checked all the time
    task automatic check_state();
        if ((^{dut.ENB, dut.PRE, dut.ENDLY}) === 1'bx) fail("an output is unknown");
        else begin
            if (dut.ENB !== ~en) fail("ENB is not the inverse of EN");
            if (dut.PRE !== (en & ~dut.ENDLY)) fail("PRE is not EN and not ENDLY");
            if (dut.PRE && dut.ENB) fail("PRE high in power-down");
            // the model's outputs move on its 1 ps step: judged from 2 ps after an EN edge
            if ((dut.ENB || dut.PRE) && ($realtime - t_edge) >= 2.0 && (ifp != 0.0 || ifn != 0.0))
                fail("IF not zero in power-down or precharge");
        end
        if (ifp != ifp || ifn != ifn) fail("IF is not a number");
    endtask
    always @(en) t_edge = $realtime;
    initial begin #37; forever begin check_state(); #100; end end   // 37 ps off the ns grid of the EN edges
    always @(en) #2 check_state();

    // IF tone amplitude (A, differential) over [t0, t0 + 100 ns): single-bin DFT of 10 ps samples
    task automatic if_tone(input real t0_ns, output real amp);
        real re, im, t;
        integer k;
        re = 0.0; im = 0.0;
        #((t0_ns * 1e3) - $realtime);
        for (k = 0; k < 10000; k = k + 1) begin
            t = $realtime * 1e-12;
            re = re + 0.5 * (ifp - ifn) * $cos(2.0 * PI * F_IF * t);
            im = im - 0.5 * (ifp - ifn) * $sin(2.0 * PI * F_IF * t);
            #10;
        end
        amp = 2.0 * $sqrt(re * re + im * im) / 10000.0;
    endtask

    // time from now until PRE falls (ns); -1 if it does not within limit_ns
    task automatic pre_width(input real limit_ns, output real w_ns);
        real t0;
        t0 = $realtime;
        w_ns = -1.0;
        fork
            begin @(negedge dut.PRE) w_ns = ($realtime - t0) * 1e-3; end
            begin #(limit_ns * 1e3); end
        join_any
        disable fork;
    endtask

    real w1, w2, w3, a1, a2, t_en;
    initial begin
        // power-down from the start
        #100_000;
        if (dut.ENB !== 1'b1 || dut.PRE !== 1'b0) fail("not in power-down with EN low");

        // enable: precharge pulse, then the mixer runs
        en = 1'b1; t_en = $realtime * 1e-3;
        #1;
        if (dut.PRE !== 1'b1) fail("no precharge pulse at EN rising");
        pre_width(500.0, w1);
        w1 = w1 + 1e-3;
        if (w1 < 10.0 || w1 > 200.0) fail($sformatf("precharge pulse %.3f ns, outside 10 to 200 ns", w1));
        if_tone(t_en + 400.0, a1);
        if_tone(t_en + 600.0, a2);
        if (a2 <= 0.0) fail("no IF after wake");
        else if (a1 <= 0.0 || 20.0 * $log10(a1 / a2) < -1.0 || 20.0 * $log10(a1 / a2) > 1.0)
            fail($sformatf("IF 400 ns after EN is %.3g A, not within 1 dB of the settled %.3g A", a1, a2));
        $display("pulse %.3f ns; IF tone %.4g A at 400 ns and %.4g A at 600 ns after EN", w1, a1, a2);

        // power-down while running
        en = 1'b0;
        #2;
        if (ifp != 0.0 || ifn != 0.0) fail("IF not zero 2 ps after EN fell");
        if (dut.ENB !== 1'b1) fail("ENB not high after EN fell");
        #100_000;

        // EN falls half way through the one-shot, rises again 10 ns later: a whole new pulse
        en = 1'b1;
        #(w1 * 500.0);
        if (dut.PRE !== 1'b1) fail("precharge ended before half its width");
        en = 1'b0;
        #1;
        if (dut.PRE !== 1'b0) fail("PRE still high 1 ps after EN fell during the one-shot");
        #9_999;
        en = 1'b1;
        #1;
        if (dut.PRE !== 1'b1) fail("no precharge pulse at EN rising again during the one-shot's reset");
        pre_width(500.0, w2);
        w2 = w2 + 1e-3;
        if (w2 < w1 - 1.0 || w2 > w1 + 1.0)
            fail($sformatf("pulse after a toggle %.3f ns, not the whole one-shot (%.3f ns)", w2, w1));
        $display("pulse after EN toggled during the one-shot: %.3f ns", w2);
        #300_000;

        // a 1 ns EN pulse: 1 ns of precharge, then power-down, no IF
        en = 1'b0;
        #100_000;
        en = 1'b1;
        #1_000;
        en = 1'b0;
        #1;
        if (dut.PRE !== 1'b0 || dut.ENB !== 1'b1) fail("a 1 ns EN pulse did not end in power-down");
        #200_000;
        if (ifp != 0.0 || ifn != 0.0) fail("IF after a 1 ns EN pulse");

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
