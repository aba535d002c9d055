`timescale 1ns/1fs

module startup_tb;
    parameter PARAMETERS = "model.params";
    parameter int CODE = 4;
    parameter int MARGIN = 0;
    parameter int RUN_US = 5000;
    parameter real TRACE_NS = 1000.0;

    logic en = 1'b0;
    logic tm_margin = MARGIN[0];
    logic [2:0] trim = CODE[2:0];
    logic clk_out;
    real xin_pp;
    string trace_path;
    integer trace, code, mode;
    real rest;

    sasxo_model #(.PARAMETERS(PARAMETERS)) dut (
        .en(en), .tm_margin(tm_margin), .tm_bypass(1'b0), .ext_clk(1'b0),
        .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]),
        .clk_out(clk_out), .xin_pp(xin_pp));

    // small-signal figures at the rest current, every code and mode
    initial begin
        #1;
        rest = dut.rest_current();
        $display("rest_icore = %.6e", rest);
        for (mode = 0; mode < 2; mode++)
            for (code = 0; code < 8; code++)
                $display("negres_%0d_%03b = %.6e", mode, code[2:0], dut.negres(code, mode, rest));
        $display("freq_%03b = %.9e", trim, dut.frequency(CODE, MARGIN, rest));
    end

    // start-up from rest, en rising at zero
    initial begin
        if (!$value$plusargs("trace=%s", trace_path))
            trace_path = "model_envelope.dat";
        trace = $fopen(trace_path, "w");
        if (trace == 0)
            $fatal(1, "cannot write %s", trace_path);
        #10 en = 1'b1;
        repeat (RUN_US) begin
            #(TRACE_NS);
            $fdisplay(trace, "%.6f %.9e %.9e %.9e %.12e", $realtime, xin_pp, dut.hold, dut.icore, dut.freq_hz);
        end
        $fclose(trace);
        $display("startup_tb done");
        $finish;
    end
endmodule
