`timescale 1ns / 1ps

module tb_sar_logic_reset;

    localparam real BIT_PERIOD = 50.0 / 3.0;
    localparam int  FRAMES_AFTER_RELEASE = 4;

    logic       clkb_raw    = 1'b0;
    logic       clks_raw    = 1'b0;
    logic       clkb_enable;
    logic       clks_enable;
    logic       PD;
    logic       RESET;
    logic       BIASOK;
    logic       COMPP;
    logic       COMPN;
    wire        CLKB;
    wire        CLKS;
    wire        SAMPLE;
    wire        CONV;
    wire  [9:1] SWP;
    wire  [9:1] SWN;
    wire  [9:0] D;
    wire        READY;

    sar_logic dut (.*);

    // clocks as at the macro pins, gated as by sg13g2_lgcp_1
    always #(BIT_PERIOD / 2.0) clkb_raw = ~clkb_raw;

    int falling_edges = 0;

    always @(negedge clkb_raw) begin
        falling_edges = (falling_edges + 1) % 6;
        if (falling_edges == 0) clks_raw = ~clks_raw;
    end

    always @(clkb_raw or PD) if (!clkb_raw) clkb_enable = ~PD;
    always @(clks_raw or PD) if (!clks_raw) clks_enable = ~PD;

    assign CLKB = clkb_raw & clkb_enable;
    assign CLKS = clks_raw & clks_enable;

    // comparator decisions from a fixed-seed sequence, held through reset
    int seed = 7;

    always @(negedge CLKB) if (CONV) begin
        #2.0;
        COMPP = $random(seed) & 1;
        COMPN = ~COMPP;
    end

    // every output pin that is ever unknown once RESET has been asserted
    logic [30:0] unknown_seen = '0;
    bit          reset_seen   = 1'b0;
    int          frames_seen  = 0;

    function automatic logic [30:0] outputs();
        return {SAMPLE, CONV, SWP, SWN, D, READY};
    endfunction

    task automatic sample_outputs();
        logic [30:0] now = outputs();
        for (int k = 0; k < 31; k++)
            if (now[k] !== 1'b0 && now[k] !== 1'b1) unknown_seen[k] = 1'b1;
    endtask

    always #0.5 if (reset_seen) sample_outputs();
    always @(SAMPLE or CONV or SWP or SWN or D or READY) if (reset_seen) #0 sample_outputs();
    always @(posedge SAMPLE) frames_seen++;

    task automatic assert_reset();
        RESET = 1'b1;
        #0.1;
        reset_seen = 1'b1;
        sample_outputs();
    endtask

    task automatic run_frames(input int count);
        int start = frames_seen;
        fork
            wait (frames_seen >= start + count);
            #(count * 250.0);
        join_any
        disable fork;
    endtask

    int          unknown_at_start;
    logic [30:0] start_outputs;

    initial begin
        // inputs and every register unknown until 1 ns
        #0.5;
        unknown_at_start = 0;
        start_outputs = outputs();
        for (int k = 0; k < 31; k++)
            if (start_outputs[k] !== 1'b0 && start_outputs[k] !== 1'b1) unknown_at_start++;
        #0.5;
        COMPP  = 1'b0;
        COMPN  = 1'b1;
        PD     = 1'b0;
        RESET  = 1'b0;
        BIASOK = 1'b1;

        // reset with the clocks running
        #20.0 assert_reset();
        #60.0 RESET = 1'b0;
        run_frames(FRAMES_AFTER_RELEASE);

        // reset between clock edges, shorter than a bit period
        @(posedge SAMPLE);
        #(3.0 * BIT_PERIOD + 4.0) assert_reset();
        #2.0 RESET = 1'b0;
        run_frames(FRAMES_AFTER_RELEASE);

        // reset on a rising CLKB edge inside a frame
        @(posedge SAMPLE);
        repeat (5) @(posedge clkb_raw);
        assert_reset();
        #40.0 RESET = 1'b0;
        run_frames(FRAMES_AFTER_RELEASE);

        // reset in power-down with the bias flag low, released before PD
        @(posedge SAMPLE);
        #70.0 PD = 1'b1;
        BIASOK = 1'b0;
        #30.0 assert_reset();
        #100.0 RESET = 1'b0;
        #200.0 PD = 1'b0;
        #300.0 BIASOK = 1'b1;
        run_frames(8);

        $display("outputs_unknown_at_start = %0d", unknown_at_start);
        $display("frames_after_reset = %0d", frames_seen);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        for (int k = 30; k >= 0; k--)
            if (unknown_seen[k]) $display("unknown output bit %0d of {SAMPLE, CONV, SWP, SWN, D, READY}", k);
        $finish;
    end

endmodule
