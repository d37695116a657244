module sar_logic (
    input  logic       CLKB,
    input  logic       CLKS,
    input  logic       PD,
    input  logic       RESET,
    input  logic       BIASOK,
    input  logic       COMPP,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       COMPN,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic       SAMPLE,
    output logic       CONV,
    output logic [9:1] SWP,
    output logic [9:1] SWN,
    output logic [9:0] D,
    output logic       READY
);

    localparam int WAKE_FRAMES = 6;
    localparam logic [3:0] LAST_CYCLE = 4'd11;

    // reset synchronisers
    // Both chains clear at once and release on the second rising CLKB edge.
    // The wake-up chain is also held by a low BIASOK, so a dip restarts the
    // count. The first stage takes its own released clear as data instead of
    // a constant, so no kit tie cell (whose inner node rests on leakage alone)
    // is needed.
    logic       frame_clear;
    logic       wake_clear;
    logic [1:0] frame_release;
    logic [1:0] wake_release;
    logic       frame_run;
    logic       wake_run;

    assign frame_clear = PD | RESET;
    assign wake_clear  = PD | RESET | ~BIASOK;

    always_ff @(posedge CLKB or posedge frame_clear)
        if (frame_clear) frame_release <= 2'b00;
        else             frame_release <= {frame_release[0], ~frame_clear};

    always_ff @(posedge CLKB or posedge wake_clear)
        if (wake_clear) wake_release <= 2'b00;
        else            wake_release <= {wake_release[0], ~wake_clear};

    assign frame_run = frame_release[1];
    assign wake_run  = wake_release[1];

    // frame sequencer
    logic       clks_seen;
    logic       busy;
    logic [3:0] cycle;
    logic       start;
    logic       done;

    // clks_seen leaves reset high, so a CLKS that is already high at release
    // waits for its next rising edge instead of starting a frame mid-period
    assign start = CLKS & ~clks_seen;
    assign done  = busy & (cycle == LAST_CYCLE);

    // The next frame normally starts on the edge that registers decision 10,
    // so start takes priority here while the code register below still
    // loads on done at that same edge.
    // COMPN is not used because the comparator's hold latch never shows both
    // outputs equal at the register edge, and COMPP alone is the decision.
    always_ff @(posedge CLKB or negedge frame_run)
        if (!frame_run) begin
            clks_seen <= 1'b1;
            busy      <= 1'b0;
            cycle     <= 4'd0;
            SAMPLE    <= 1'b0;
            CONV      <= 1'b0;
            SWP       <= '0;
            SWN       <= '0;
        end else begin
            clks_seen <= CLKS;
            if (start) begin
                busy   <= 1'b1;
                cycle  <= 4'd0;
                SAMPLE <= 1'b1;
                CONV   <= 1'b0;
                SWP    <= '0;
                SWN    <= '0;
            end else if (done) begin
                busy   <= 1'b0;
                CONV   <= 1'b0;
                SWP    <= '0;
                SWN    <= '0;
            end else if (busy) begin
                cycle <= cycle + 4'd1;
                if (cycle == 4'd1) begin
                    SAMPLE <= 1'b0;
                    CONV   <= 1'b1;
                end
                for (int bit_index = 1; bit_index <= 9; bit_index++)
                    if (cycle == 4'(11 - bit_index)) begin
                        SWP[bit_index] <= COMPP;
                        SWN[bit_index] <= ~COMPP;
                    end
            end
        end

    // output code
    // RESET clears D so that no output is unknown after reset, PD keeps it.
    always_ff @(posedge CLKB or posedge RESET)
        if (RESET)     D <= '0;
        else if (done) D <= {SWP, COMPP};

    // wake-up count
    // Only frames that start after the release are counted, so a frame that
    // sampled while BIASOK was still low never counts towards READY.
    logic       armed;
    logic [2:0] frames;

    always_ff @(posedge CLKB or negedge wake_run)
        if (!wake_run) begin
            armed  <= 1'b0;
            frames <= 3'd0;
            READY  <= 1'b0;
        end else begin
            if (start) armed <= 1'b1;
            if (done && armed) begin
                if (frames == 3'(WAKE_FRAMES - 1)) READY <= 1'b1;
                else                               frames <= frames + 3'd1;
            end
        end

endmodule
