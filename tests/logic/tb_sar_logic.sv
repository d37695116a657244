`timescale 1ns / 1ps

module tb_sar_logic;

    localparam real BIT_PERIOD   = 50.0 / 3.0;
    localparam real WAKE_LIMIT   = 1600.0;
    localparam int  RANDOM_CODES = 40;
    localparam int  PD_STEPS     = 48;
    localparam int  MIN_CODES    = 200;
    localparam int  REPORT_LIMIT = 20;

    logic       clkb_raw    = 1'b0;
    logic       clks_raw    = 1'b0;
    logic       clks_stop   = 1'b0;
    logic       clkb_enable = 1'b0;
    logic       clks_enable = 1'b0;
    logic       PD;
    logic       RESET;
    logic       BIASOK;
    logic       COMPP       = 1'b0;
    logic       COMPN       = 1'b1;
    wire        CLKB;
    wire        CLKS;
    wire        SAMPLE;
    wire        CONV;
    wire  [9:1] SWP;
    wire  [9:1] SWN;
    wire  [9:0] D;
    wire        READY;

    int      failures        = 0;
    int      unknown_outputs = 0;
    int      codes_checked   = 0;
    bit      reset_seen      = 1'b0;
    realtime worst_wake      = 0.0;

    sar_logic dut (.*);

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit outputs_unknown();
        return $isunknown({SAMPLE, CONV, SWP, SWN, D, READY});
    endfunction

    // bit clock, frame clock aligned to a falling bit clock edge
    always #(BIT_PERIOD / 2.0) clkb_raw = ~clkb_raw;

    int falling_edges = 0;

    always @(negedge clkb_raw) begin
        falling_edges = (falling_edges + 1) % 6;
        if (falling_edges == 0 && !(clks_stop && !clks_raw))
            clks_raw = ~clks_raw;
    end

    // clock gates as built from sg13g2_lgcp_1
    always @(clkb_raw or PD) if (!clkb_raw) clkb_enable = ~PD;
    always @(clks_raw or PD) if (!clks_raw) clks_enable = ~PD;

    assign CLKB = clkb_raw & clkb_enable;
    assign CLKS = clks_raw & clks_enable;

    // input sequence
    real input_list[$] = '{0.25, -0.25, 0.75, -0.75, 1.5, -1.5, 2.25, -2.25,
                           255.5, -255.5, 256.25, -256.25, 511.5, -511.5,
                           511.75, -511.75, 600.0, -600.0, 100.25, -37.75,
                           341.5, -170.5, 63.5, -64.5, 127.75, -128.25};
    int  input_index = 0;
    real input_lsb   = 0.0;

    initial begin
        int seed;

        seed = 20;
        for (int n = 0; n < RANDOM_CODES; n++)
            input_list.push_back(($random(seed) % 51200) / 100.0 + 0.125);
    end

    always @(posedge SAMPLE) begin
        input_lsb   = input_list[input_index];
        input_index = (input_index + 1) % input_list.size();
    end

    // comparator
    // It resolves 2 ns into the low half of CLKB and holds its decision
    // through reset, as the transistor comparator's output latch does.
    real held_lsb      = 0.0;
    int  expected_code = 0;

    function automatic int ideal_code(input real value);
        int code = int'($floor(value)) + 512;
        if (code < 0)    code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    function automatic real dac_lsb(input logic [9:1] p, input logic [9:1] n);
        real sum = 0.0;
        for (int k = 1; k <= 9; k++)
            sum += (real'(p[k]) - real'(n[k])) * real'(1 << (k - 1));
        return sum;
    endfunction

    wire comparator_clock = ~CLKB & CONV & ~PD;

    always @(negedge SAMPLE) begin
        held_lsb      = input_lsb;
        expected_code = ideal_code(held_lsb);
    end

    always @(posedge comparator_clock) begin
        #2.0;
        COMPP = (held_lsb - dac_lsb(SWP, SWN)) > 0.0;
        COMPN = ~COMPP;
    end

    // wake-up bookkeeping
    bit      wake_valid       = 1'b0;
    realtime wake_time        = 0.0;
    int      edges_since_wake = 0;
    int      counted_starts   = 0;

    always @(PD or RESET or BIASOK)
        if (!PD && !RESET && BIASOK) begin
            if (!wake_valid) begin
                wake_valid       = 1'b1;
                wake_time        = $realtime;
                edges_since_wake = 0;
                counted_starts   = 0;
            end
        end else
            wake_valid = 1'b0;

    always @(posedge READY) begin
        #1.0;
        check(wake_valid && counted_starts == 7,
              "READY rises with the code of the sixth whole frame");
        if (wake_valid && $realtime - 1.0 - wake_time > worst_wake)
            worst_wake = $realtime - 1.0 - wake_time;
    end

    // frame checker
    int         frame_edge = -1;
    bit         sample_before;
    logic [9:0] code_before;
    realtime    clks_rise = 0.0;

    always @(posedge CLKS) clks_rise = $realtime;

    always @(posedge PD or posedge RESET) frame_edge = -1;

    task automatic check_edge(input int edge_index);
        bit switched;

        if (edge_index == 1)
            check(SAMPLE && !CONV, "SAMPLE high for two cycles");
        else if (edge_index == 2)
            check(!SAMPLE && CONV, "SAMPLE falls and CONV rises at cycle 2");
        else if (edge_index <= 11)
            check(!SAMPLE && CONV, "CONV high through the decisions");

        if (edge_index == 12) begin
            check(!CONV && SWP == '0 && SWN == '0, "switches released after decision 10");
            check(D == 10'(expected_code),
                  $sformatf("code %0d for %0.3f LSB, expected %0d", D, held_lsb, expected_code));
            codes_checked++;
            return;
        end

        for (int k = 1; k <= 9; k++) begin
            switched = edge_index >= 12 - k;
            if (switched)
                check(SWP[k] == expected_code[k] && SWN[k] == !expected_code[k],
                      $sformatf("group %0d switched to the wrong side", k));
            else
                check(!SWP[k] && !SWN[k], $sformatf("group %0d switched early", k));
        end
    endtask

    // A PD or RESET between the edge and the check closes the frame, so its
    // edge is no longer checked.
    always @(posedge CLKB) begin
        int edge_index;

        sample_before = SAMPLE;
        code_before   = D;
        if (wake_valid) edges_since_wake++;
        if (frame_edge >= 0) frame_edge++;
        edge_index = frame_edge;

        #1.0;
        if (reset_seen && outputs_unknown()) unknown_outputs++;

        if (edge_index > 0 && frame_edge == edge_index) check_edge(edge_index);
        if (edge_index != 12 && !RESET)
            check(D === code_before, "D changes only with decision 10");
        if (frame_edge == 12) frame_edge = -1;

        if (SAMPLE && !sample_before && !PD && !RESET) begin
            frame_edge = 0;
            check(!CONV && SWP == '0 && SWN == '0, "switches on the references while sampling");
            check($realtime - 1.0 - clks_rise > BIT_PERIOD / 2.0 - 0.01 &&
                  $realtime - 1.0 - clks_rise < BIT_PERIOD / 2.0 + 0.01,
                  "frame starts on the first rising CLKB edge after CLKS");
            if (wake_valid && edges_since_wake >= 3) counted_starts++;
        end
    end

    always @(SAMPLE or CONV or SWP or SWN or D or READY)
        if (reset_seen && outputs_unknown()) unknown_outputs++;

    always @(SWP or SWN)
        check((SWP & SWN) == '0, "a group switched on both sides");

    // scenarios
    task automatic expect_ready(input string what);
        fork
            wait (READY === 1'b1);
            #(WAKE_LIMIT);
        join_any
        disable fork;
        check(READY === 1'b1, what);
    endtask

    task automatic expect_cleared(input string what, input logic [9:0] code);
        #0.2;
        check(!SAMPLE && !CONV && SWP == '0 && SWN == '0 && !READY && D === code, what);
    endtask

    initial begin
        logic [9:0] code_held;
        int         codes_before;

        // power-up in PD, then reset
        // The control inputs are driven from 1 ns so that the asynchronous
        // clears see an edge in simulation.
        #1.0;
        PD     = 1'b1;
        RESET  = 1'b0;
        BIASOK = 1'b0;
        #9.0 RESET = 1'b1;
        #1.0 reset_seen = 1'b1;
        check(!outputs_unknown(), "outputs known once RESET is asserted");
        #40.0 BIASOK = 1'b1;
        #100.0 PD = 1'b0;
        #50.0 RESET = 1'b0;
        expect_ready("READY after RESET");

        wait (codes_checked >= input_list.size());

        // PD at every phase of the frame
        for (int step = 0; step < PD_STEPS; step++) begin
            @(posedge SAMPLE);
            #(3.0 + step * 4.3);
            code_held = D;
            PD = 1'b1;
            expect_cleared("PD clears the frame, D holds", code_held);
            #(400.0 + step * 4.3);
            check(D === code_held && !READY, "D holds and READY stays low through PD");
            PD = 1'b0;
            expect_ready($sformatf("READY after PD, step %0d", step));
        end

        // RESET inside a frame
        @(posedge SAMPLE);
        #50.0 RESET = 1'b1;
        expect_cleared("RESET clears the frame and D", 10'd0);
        #30.0 RESET = 1'b0;
        expect_ready("READY after RESET inside a frame");

        // BIASOK falls while converting
        @(posedge SAMPLE);
        #37.0 BIASOK = 1'b0;
        #0.2;
        check(!READY, "READY falls with BIASOK");
        codes_before = codes_checked;
        #1000.0;
        check(codes_checked >= codes_before + 4, "conversions continue while BIASOK is low");
        check(!READY, "READY stays low while BIASOK is low");
        @(posedge SAMPLE);
        #90.0 BIASOK = 1'b1;
        expect_ready("READY after BIASOK rises inside a frame");

        // short BIASOK dip between CLKB edges
        @(posedge SAMPLE);
        #121.0 BIASOK = 1'b0;
        #3.0 BIASOK = 1'b1;
        check(!READY, "a BIASOK dip drops READY");
        expect_ready("READY after a BIASOK dip");

        // wake-up with the bias still off
        @(posedge SAMPLE);
        #70.0 PD = 1'b1;
        BIASOK = 1'b0;
        #500.0 PD = 1'b0;
        #2000.0;
        check(!READY, "no READY before BIASOK");
        BIASOK = 1'b1;
        expect_ready("READY after a late BIASOK");

        // frame clock paused
        @(posedge SAMPLE);
        clks_stop = 1'b1;
        #500.0;
        check(!SAMPLE && !CONV && SWP == '0 && SWN == '0 && READY, "idle without CLKS");
        clks_stop = 1'b0;
        codes_before = codes_checked;
        #1000.0;
        check(codes_checked >= codes_before + 4, "frames resume with CLKS");

        check(codes_checked >= MIN_CODES, "enough codes checked");
        check(worst_wake > 0.0 && worst_wake <= WAKE_LIMIT, "wake-up within 1.6 us");
        $display("codes_checked = %0d", codes_checked);
        $display("ready_latency_max_ns = %0.1f", worst_wake);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
