module osc_check #(
    parameter int SETTLE = 30000,
    parameter int WINDOW = 2048,
    parameter int DIVIDER_BITS = 7,
    parameter int RATIO = 10
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic en,
    input  logic tm_margin,
    input  logic tm_bypass,
    input  logic clk_osc,
    output logic osc_ok
);

    // SETTLE is meant for a slow tm_margin start-up. At the 90 ohm floor the envelope grows
    // with a time constant of 1.4 ms, and no run gives the length of such a start. The
    // divider keeps every half period of its output over three clk_ref cycles at twice the
    // nominal frequency, so that no edge is lost in the synchroniser, and a window holds
    // 160 edges at the nominal.

    // band edges at the geometric midpoints towards half and twice the nominal count, so
    // that any clk_ref from 0.71 to 1.40 times its nominal passes the nominal frequency in
    // every window and still rejects half and twice it; at 1.41 the nominal fails about
    // half its windows
    localparam int NOMINAL = WINDOW * RATIO / (2 ** DIVIDER_BITS);
    localparam int BAND_LOW = (NOMINAL * 707 + 999) / 1000;
    localparam int BAND_HIGH = NOMINAL * 1414 / 1000;
    localparam int COUNT_BITS = $clog2(BAND_HIGH + 1) + 1;
    localparam int TIMER_BITS = $clog2((SETTLE > WINDOW ? SETTLE : WINDOW) + 1);
    localparam logic [COUNT_BITS-1:0] COUNT_FULL = '1;

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} phase_t;

    // oscillator divider
    logic divider_rst_n;
    logic [DIVIDER_BITS-1:0] divider;

    assign divider_rst_n = rst_n & en;

    // the reset is released asynchronously to clk_osc, which is harmless because the
    // divider's phase carries no information
    always_ff @(posedge clk_osc or negedge divider_rst_n)
        if (!divider_rst_n)
            divider <= '0;
        else
            divider <= divider + 1'b1;

    // synchronisers into clk_ref
    logic [2:0] wave_sync;
    logic [1:0] en_sync;
    logic [2:0] margin_sync;
    logic [2:0] bypass_sync;

    always_ff @(posedge clk_ref)
        wave_sync <= {wave_sync[1:0], divider[DIVIDER_BITS-1]};

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            en_sync <= '0;
            margin_sync <= '0;
            bypass_sync <= '0;
        end else begin
            en_sync <= {en_sync[0], en};
            margin_sync <= {margin_sync[1:0], tm_margin};
            bypass_sync <= {bypass_sync[1:0], tm_bypass};
        end

    logic enabled, bypass, margin_changed, bypass_changed, wave_edge;

    assign enabled = en_sync[1];
    assign bypass = bypass_sync[1];
    assign margin_changed = margin_sync[2] != margin_sync[1];
    assign bypass_changed = bypass_sync[2] != bypass_sync[1];
    assign wave_edge = wave_sync[1] & ~wave_sync[2];

    // settle, then count window after window
    phase_t phase;
    logic [TIMER_BITS-1:0] timer;
    logic [COUNT_BITS-1:0] count;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            osc_ok <= 1'b0;
        end else if (!enabled || bypass) begin
            phase <= IDLE;
            osc_ok <= 1'b0;
        end else if (margin_changed || bypass_changed) begin
            phase <= SETTLING;
            osc_ok <= 1'b0;
        end else if (phase == IDLE) begin
            phase <= SETTLING;
        end else if (phase == SETTLING) begin
            if (timer == TIMER_BITS'(SETTLE - 1))
                phase <= COUNTING;
        end else if (timer == TIMER_BITS'(WINDOW - 1)) begin
            osc_ok <= count >= COUNT_BITS'(BAND_LOW) && count <= COUNT_BITS'(BAND_HIGH);
        end

    always_ff @(posedge clk_ref)
        if (!enabled || bypass || margin_changed || bypass_changed || phase == IDLE) begin
            timer <= '0;
            count <= '0;
        end else if (phase == SETTLING) begin
            count <= '0;
            if (timer == TIMER_BITS'(SETTLE - 1))
                timer <= '0;
            else
                timer <= timer + 1'b1;
        end else if (timer == TIMER_BITS'(WINDOW - 1)) begin
            timer <= '0;
            count <= COUNT_BITS'(wave_edge);
        end else begin
            timer <= timer + 1'b1;
            if (wave_edge && count != COUNT_FULL)
                count <= count + 1'b1;
        end

endmodule
