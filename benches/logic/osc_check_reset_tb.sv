`timescale 1ns/1fs

module osc_check_reset_tb;

    localparam int CASES = 16;
    localparam realtime REF_PERIOD = 1000.0;
    localparam realtime OSC_PERIOD = 100.0;

    logic clk_ref;
    logic clk_osc;
    logic rst_n;
    logic [CASES-1:0] osc_ok;

    // every combination of en, tm_margin and tm_bypass, with clk_osc running and stopped
    for (genvar i = 0; i < CASES; i++) begin : cases
        logic en, tm_margin, tm_bypass, running;

        assign {running, tm_bypass, tm_margin, en} = 4'(i);

        osc_check dut (
            .clk_ref(clk_ref), .rst_n(rst_n), .en(en), .tm_margin(tm_margin),
            .tm_bypass(tm_bypass), .clk_osc(clk_osc & running), .osc_ok(osc_ok[i]));
    end

    // clocks start 1 ns in, with the reset, so that the asynchronous resets see an edge
    initial begin
        #1;
        clk_ref = 1'b0;
        forever #(REF_PERIOD / 2) clk_ref = ~clk_ref;
    end

    initial begin
        #1;
        clk_osc = 1'b0;
        forever #(OSC_PERIOD / 2) clk_osc = ~clk_osc;
    end

    int log_file;
    int unknowns = 0;

    task automatic sample(input string when);
        int unknown = 0;
        int high = 0;
        for (int i = 0; i < CASES; i++) begin
            if ($isunknown(osc_ok[i]))
                unknown++;
            else if (osc_ok[i])
                high++;
        end
        unknowns += unknown;
        $fdisplay(log_file, "%s reset %0.3f osc_ok low in every case %s (%0d unknown, %0d high)",
                  unknown == 0 && high == 0 ? "pass" : "fail", $realtime / 1e3, when, unknown, high);
    endtask

    initial begin : run
        string log_name;
        if (!$value$plusargs("log=%s", log_name)) begin
            $display("osc_check_reset_tb: +log is required");
            $finish(0);
        end
        log_file = $fopen(log_name, "w");

        #1;
        rst_n = 1'b0;
        #100;
        sample("before the first clock edge in reset");
        #(5 * REF_PERIOD);
        sample("after five cycles in reset");
        rst_n = 1'b1;
        #(3 * REF_PERIOD);
        sample("three cycles after reset");
        #(200 * REF_PERIOD);
        sample("200 cycles after reset");

        $fdisplay(log_file, "reset_unknowns %0d", unknowns);
        $fdisplay(log_file, "end reset");
        $fclose(log_file);
        $finish(0);
    end

endmodule
