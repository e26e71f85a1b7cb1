// tb_fusmir: the model's bench (tools/model.py runs it), with the transistor fixture's sources as the model
// takes them:
//   rf    two antiphase sides of RS ohm (50, or the high-impedance check's), open-circuit vrf sin(2 pi frf t) +
//         vrf2 sin(2 pi frf2 t) per side, given to the model as their Norton currents (RFN = -RFP)
//   lo    LOP/LON = VDD/2 +- 0.4 V sin(2 pi flo t): the model takes the sign of LOP - LON, which the fixture's
//         30 ps edges put at the same crossings
//   iref  iref (default 50 uA); EN rises at ten, falls at toff and rises again at ten2 (each optional)
// writes "t v" lines from tsave to tstop every dtout, v = 50 (IFP - IFN): the IF voltage across the filter's
// 100 ohm differential input, as the transistor benches write v(IFP) - v(IFN); prints each edge of EN, ENB, PRE
// and ENDLY as "edge NAME VALUE TIME_S".
// plusargs (seconds, hertz, volts, amperes): +out=FILE +tstop= +tsave= +dtout= +frf= +flo= +vrf= +frf2= +vrf2=
// +ten= +toff= +ten2= +iref=.
`timescale 1ps / 1fs

module tb_fusmir;
    parameter CORNER = "tt";
    parameter real RS = 50.0;           // source per side, ohm: the fixture's 50, or the high-impedance check's
    localparam real PI = 3.14159265358979;

    real rfp = 0.0, rfn = 0.0, lop = 0.6, lon = 0.6, iref = 50e-6;
    real ifp, ifn;
    logic en = 1'b0;

    fusmir #(.CORNER(CORNER), .RS_OHM(RS)) dut (
        .RFP(rfp), .RFN(rfn), .LOP(lop), .LON(lon), .IFP(ifp), .IFN(ifn), .IREF(iref), .EN(en));

    real frf = 2.5e9, flo = 2.4e9, vrf = 14.142e-3, frf2 = 1e9, vrf2 = 0.0;
    real ten = 50e-9, toff = -1.0, ten2 = -1.0, tstop = 550e-9, tsave = 0.0, dtout = 2e-12;
    string out = "model_if.txt";
    integer fd, every, k;
    real t, v1;

    always @(en) $display("edge EN %0d %.6e", en, $realtime * 1e-12);
    always @(dut.u_ctrl.ENB) $display("edge ENB %0d %.6e", dut.u_ctrl.ENB, $realtime * 1e-12);
    always @(dut.u_ctrl.PRE) $display("edge PRE %0d %.6e", dut.u_ctrl.PRE, $realtime * 1e-12);
    always @(dut.ENDLY) $display("edge ENDLY %0d %.6e", dut.ENDLY, $realtime * 1e-12);

    initial begin
        void'($value$plusargs("out=%s", out));
        void'($value$plusargs("frf=%f", frf));
        void'($value$plusargs("flo=%f", flo));
        void'($value$plusargs("vrf=%f", vrf));
        void'($value$plusargs("frf2=%f", frf2));
        void'($value$plusargs("vrf2=%f", vrf2));
        void'($value$plusargs("ten=%f", ten));
        void'($value$plusargs("toff=%f", toff));
        void'($value$plusargs("ten2=%f", ten2));
        void'($value$plusargs("tstop=%f", tstop));
        void'($value$plusargs("tsave=%f", tsave));
        void'($value$plusargs("dtout=%f", dtout));
        void'($value$plusargs("iref=%f", iref));
        every = $rtoi(dtout / 1e-12 + 0.5);
        if (every < 1) $fatal(1, "tb_fusmir: dtout %g is under the 1 ps step", dtout);
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "tb_fusmir: cannot write %s", out);
        if (ten >= 0.0) begin
            #(ten * 1e12) en = 1'b1;
            if (toff > ten) begin
                #((toff - ten) * 1e12) en = 1'b0;
                if (ten2 > toff) #((ten2 - toff) * 1e12) en = 1'b1;
            end
        end
    end

    // Sources: set half a step before each model step (at the values of the step's own time), so no race decides
    // which value a step sees; the output of step k is written a quarter step after it, stamped k ps.
    initial begin
        k = 0;
        #0.5;
        forever begin
            t = ($realtime + 0.5) * 1e-12;
            v1 = vrf * $sin(2.0 * PI * frf * t) + vrf2 * $sin(2.0 * PI * frf2 * t);
            rfp = v1 / RS;
            rfn = -v1 / RS;
            lop = 0.6 + 0.4 * $sin(2.0 * PI * flo * t);
            lon = 0.6 - 0.4 * $sin(2.0 * PI * flo * t);
            #0.75;
            k = k + 1;
            t = k * 1e-12;
            if (t >= tsave - 1e-16 && k % every == 0) $fwrite(fd, "%.6e %.9e\n", t, 50.0 * (ifp - ifn));
            if (t >= tstop - 1e-16) begin
                $fclose(fd);
                $finish;
            end
            #0.25;
        end
    end
endmodule
