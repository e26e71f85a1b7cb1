// reset_tb: reset test of the control logic (rtl/fusmir_ctrl.sv) inside the mixer's model (model/fusmir.sv)
// why: power-down is the reset state, so EN is held low from time 0 (as the chip's reset holds it)
// checks: every output known (not x or z; the IF reals a number) at every 1 ns sample from 1 ps to 200 ns, and
//     the power-down state at the end (ENB high, PRE low, IF zero); then EN unknown for 10 ns and low: outputs
//     known from 1 ps after EN is
// prints: one count for each unknown output at a sample; last line "unknown_outputs = N" (row logic_reset);
//     run by benches/logic.sh
`timescale 1ps / 1fs

module reset_tb;
    real rfp = 0.0, rfn = 0.0, lop = 0.9, lon = 0.3, iref = 50e-6;
    real ifp, ifn;
    logic en;
    integer unknown = 0, k;

    fusmir #(.CORNER("tt")) dut (.RFP(rfp), .RFN(rfn), .LOP(lop), .LON(lon), .IFP(ifp), .IFN(ifn),
                                 .IREF(iref), .EN(en));

    task automatic sample(input string when);
        if (dut.ENB !== 1'b0 && dut.ENB !== 1'b1) begin unknown = unknown + 1; $display("UNKNOWN ENB %s", when); end
        if (dut.PRE !== 1'b0 && dut.PRE !== 1'b1) begin unknown = unknown + 1; $display("UNKNOWN PRE %s", when); end
        if (dut.ENDLY !== 1'b0 && dut.ENDLY !== 1'b1) begin unknown = unknown + 1; $display("UNKNOWN ENDLY %s", when); end
        if (ifp != ifp) begin unknown = unknown + 1; $display("UNKNOWN IFP %s", when); end
        if (ifn != ifn) begin unknown = unknown + 1; $display("UNKNOWN IFN %s", when); end
    endtask

    initial begin
        // EN low from time 0
        en = 1'b0;
        #1 sample("at 1 ps");
        for (k = 1; k <= 200; k = k + 1) begin
            #1000 sample($sformatf("at %0d ns", k));
        end
        if (dut.ENB !== 1'b1 || dut.PRE !== 1'b0 || ifp != 0.0 || ifn != 0.0) begin
            unknown = unknown + 1;
            $display("NOT POWER-DOWN after 200 ns with EN low");
        end
        // EN unknown, then low: known 1 ps after
        en = 1'bx;
        #10_000;
        en = 1'b0;
        #1 sample("1 ps after EN went from x to 0");
        for (k = 1; k <= 20; k = k + 1) begin
            #1000 sample($sformatf("%0d ns after EN went from x to 0", k));
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
