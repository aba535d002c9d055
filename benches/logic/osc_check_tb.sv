`timescale 1ns/1fs

// the model's parameter file comes in as a macro, because Icarus does not pass a
// parameter of the testbench on to a string parameter of an instance
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "model/tt.params"
`endif

module osc_check_tb;

    // timing of osc_check at its default parameters, in ns
    localparam int SETTLE = 30000;
    localparam int WINDOW = 2048;
    localparam realtime REF_PERIOD = 1000.0;
    localparam realtime WINDOW_NS = WINDOW * REF_PERIOD;
    localparam realtime FIRST_OK = (SETTLE + WINDOW + 3) * REF_PERIOD;
    localparam realtime SLACK = 5 * REF_PERIOD;
    localparam realtime EN_LOW_TIME = 10e6;
    localparam realtime BYPASS_TIME = 3e6;

    logic clk_ref;
    logic rst_n;
    logic en;
    logic tm_margin;
    logic tm_bypass;
    logic osc_ok;

    // inputs start unknown and are driven 1 ns in, so that every asynchronous reset
    // sees an edge; an assignment at time 0 can come before the flops wait for one
    initial begin
        #1;
        rst_n = 1'b0;
        en = 1'b0;
        tm_margin = 1'b0;
        tm_bypass = 1'b0;
        clk_ref = 1'b0;
        forever #(REF_PERIOD / 2) clk_ref = ~clk_ref;
    end

    real bench_half = 50.0;
    logic bench_run = 1'b0;
    logic bench_clk = 1'b0;

    always begin
        if (bench_run)
            #(bench_half) bench_clk = ~bench_clk;
        else
            @(bench_run);
    end

    // the model's clk_out, with the bench's clock on ext_clk, or the bench's clock alone;
    // the scenarios on the bench's clock are built without the model, which would
    // otherwise take most of their CPU time with its envelope steps
    logic ext_clk;
    logic clk_osc;
    real xin_pp;

`ifdef BENCH_CLOCK_ONLY
    assign ext_clk = 1'b0;
    assign clk_osc = bench_clk;
    assign xin_pp = 0.0;
`else
    assign ext_clk = bench_clk;

    sasxo_model #(.PARAMETERS(`MODEL_PARAMETERS)) model (
        .en(en), .tm_margin(tm_margin), .tm_bypass(tm_bypass), .ext_clk(ext_clk),
        .trim0(1'b0), .trim1(1'b0), .trim2(1'b1),
        .clk_out(clk_osc), .xin_pp(xin_pp));
`endif

    osc_check dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .en(en), .tm_margin(tm_margin),
        .tm_bypass(tm_bypass), .clk_osc(clk_osc), .osc_ok(osc_ok));

    // records
    realtime rose_at = -1.0;
    realtime en_at = -1.0;
    realtime started_at = -1.0;
    int osc_edges = 0;

    always @(posedge osc_ok) rose_at = $realtime;

    always @(posedge en) begin
        en_at = $realtime;
        started_at = -1.0;
    end

    always @(posedge clk_osc) begin
        osc_edges++;
        if (en_at >= 0 && started_at < 0)
            started_at = $realtime;
    end

    // checks
    string scenario;
    int log_file;

    function automatic void report(bit ok, string what);
        $fdisplay(log_file, "%s %s %0.3f %s", ok ? "pass" : "fail", scenario, $realtime / 1e3, what);
    endfunction

    function automatic void note(string what);
        $fdisplay(log_file, "note %s %s", scenario, what);
    endfunction

    task automatic hold_low(input realtime last, input string what);
        realtime bad = -1.0;
        if (last <= $realtime) begin
            report(0, {what, ", but its interval was empty"});
            return;
        end
        while ($realtime < last) begin
            @(negedge clk_ref);
            if (osc_ok !== 1'b0 && bad < 0)
                bad = $realtime;
        end
        if (bad < 0)
            report(1, what);
        else
            report(0, $sformatf("%s, but osc_ok was %b at %0.3f us", what, osc_ok, bad / 1e3));
    endtask

    task automatic hold_high(input realtime last, input string what);
        realtime bad = -1.0;
        if (last <= $realtime) begin
            report(0, {what, ", but its interval was empty"});
            return;
        end
        while ($realtime < last) begin
            @(negedge clk_ref);
            if (osc_ok !== 1'b1 && bad < 0)
                bad = $realtime;
        end
        if (bad < 0)
            report(1, what);
        else
            report(0, $sformatf("%s, but osc_ok was %b at %0.3f us", what, osc_ok, bad / 1e3));
    endtask

    task automatic rise_by(input realtime deadline, input string what);
        while (osc_ok !== 1'b1 && $realtime < deadline)
            @(negedge clk_ref);
        report(osc_ok === 1'b1, what);
    endtask

    task automatic fall_by(input realtime deadline, input string what);
        while (osc_ok !== 1'b0 && $realtime < deadline)
            @(negedge clk_ref);
        report(osc_ok === 1'b0, what);
    endtask

    task automatic wait_until(input realtime moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    // osc_ok must stay low through settle and come up at the end of the first window
    task automatic settle_and_pass(input realtime start, input string after);
        hold_low(start + FIRST_OK - SLACK, {"low through settle and the first window ", after});
        rise_by(start + FIRST_OK + SLACK, {"high after settle and one window ", after});
    endtask

    task automatic note_start();
        if (started_at >= 0)
            note($sformatf("clk_osc started %0.3f ms after en", (started_at - en_at) / 1e6));
        else
            note("clk_osc did not start");
        note($sformatf("xin at %0.3f Vpp", xin_pp));
    endtask

    // scenarios

    // on the model: a normal start, then tm_margin, tm_bypass and en changed while osc_ok
    // is high, each in mid-window; en stays low for 10 ms, so the last is a tm_margin start
    task automatic model_sequence();
        realtime change_at;
        int edges_at_change;

        hold_low(100.3e3, "low while en is low");
        en = 1'b1;
        settle_and_pass($realtime, "after en rose");
        note_start();
        hold_high(rose_at + 0.5 * WINDOW_NS, "stays high in normal mode");

        tm_margin = 1'b1;
        change_at = $realtime;
        fall_by(change_at + SLACK, "low within 5 cycles of tm_margin rising");
        settle_and_pass(change_at, "after tm_margin rose");
        hold_high(rose_at + 0.5 * WINDOW_NS, "stays high in tm_margin");

        bench_run = 1'b1;
        tm_bypass = 1'b1;
        change_at = $realtime;
        edges_at_change = osc_edges;
        fall_by(change_at + SLACK, "low within 5 cycles of tm_bypass rising");
        hold_low(change_at + BYPASS_TIME, "low in bypass with ext_clk running");
        report(osc_edges - edges_at_change > 25000,
               $sformatf("clk_osc followed ext_clk in bypass (%0d edges)", osc_edges - edges_at_change));
        tm_bypass = 1'b0;
        bench_run = 1'b0;
        settle_and_pass($realtime, "after tm_bypass fell");
        hold_high(rose_at + 0.5 * WINDOW_NS, "stays high after bypass");

        en = 1'b0;
        change_at = $realtime;
        fall_by(change_at + SLACK, "low within 5 cycles of en falling");
        hold_low(change_at + EN_LOW_TIME, "low while en is low for 10 ms");
        en = 1'b1;
        settle_and_pass($realtime, "after en rose in tm_margin");
        note_start();
        hold_high(rose_at + WINDOW_NS, "stays high for a window in tm_margin");
    endtask

    // stop at 40% of a window and restart at 40% of the next, so that a count that
    // froze with the oscillator would add up to exactly one window
    task automatic stop_restart();
        realtime ok_at;
        wait_until(100.3e3);
        bench_run = 1'b1;
        en = 1'b1;
        settle_and_pass($realtime, "after en rose");
        ok_at = rose_at;
        wait_until(ok_at + 0.4 * WINDOW_NS);
        bench_run = 1'b0;
        fall_by(ok_at + WINDOW_NS + SLACK, "low after the window in which clk_osc stopped");
        fork
            begin
                wait_until(ok_at + 1.4 * WINDOW_NS);
                bench_run = 1'b1;
            end
            hold_low(ok_at + 3 * WINDOW_NS - SLACK, "low through the window in which clk_osc restarted");
        join
        rise_by(ok_at + 3 * WINDOW_NS + SLACK, "high again after the first whole window");
        hold_high(rose_at + WINDOW_NS, "stays high for a window after the restart");
    endtask

    task automatic stays_low(input real half_period, input string clock);
        bench_half = half_period;
        wait_until(100.3e3);
        bench_run = half_period > 0;
        en = 1'b1;
        hold_low($realtime + FIRST_OK + 2 * WINDOW_NS, {"low through settle and two windows with ", clock});
    endtask

    initial begin : run
        string log_name;
        if (!$value$plusargs("scenario=%s", scenario) || !$value$plusargs("log=%s", log_name)) begin
            $display("osc_check_tb: +scenario and +log are required");
            $finish(0);
        end
        log_file = $fopen(log_name, "w");

        #4.3e3;
        rst_n = 1'b1;

        if (scenario == "model")
            model_sequence();
        else if (scenario == "stop_restart")
            stop_restart();
        else if (scenario == "double")
            stays_low(25.0, "clk_osc at 20 MHz");
        else if (scenario == "half")
            stays_low(100.0, "clk_osc at 5 MHz");
        // 667 edges a window, which a 9-bit count that wrapped would read as 155, in band
        else if (scenario == "fast")
            stays_low(12.0, "clk_osc at 41.7 MHz");
        else if (scenario == "dead")
            stays_low(0.0, "clk_osc stopped");
        else begin
            $display("osc_check_tb: unknown scenario %s", scenario);
            $finish(0);
        end

        $fdisplay(log_file, "end %s", scenario);
        $fclose(log_file);
        $finish(0);
    end

endmodule
