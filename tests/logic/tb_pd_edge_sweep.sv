`timescale 1ns / 1ps

module tb_pd_edge_sweep;

    localparam real BIT_PERIOD  = 50.0 / 3.0;
    localparam real HALF_PERIOD = BIT_PERIOD / 2.0;
    localparam real CLKS_HIGH   = 6.0 * BIT_PERIOD;
    localparam real BIAS_START  = 150.0;
    localparam int  WAKE_FRAMES = 6;
    localparam real WAKE_LIMIT  = 2000.0;
    // a gated clock pulse more than this short of its source pulse is a runt
    localparam real RUNT_MARGIN = 1.0;

    reg        CLKB   = 1'b0;
    reg        CLKS   = 1'b0;
    reg        PD     = 1'b1;
    reg        RESET  = 1'b0;
    reg        BIASOK = 1'b0;
    reg        COMPP  = 1'b0;
    reg        COMPN  = 1'b1;
    wire       CLKC;
    wire       CLKBG;
    wire       CLKSG;
    wire       SAMPLE;
    wire       CONV;
    wire [9:1] SWP;
    wire [9:1] SWN;
    wire [9:0] D;
    wire       READY;

    sar_adc_clocking dut (.*);

    string sdf_file;
    string corner;

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file)) $fatal(1, "no +sdf=FILE given");
        if (!$value$plusargs("corner=%s", corner)) corner = "unnamed";
        $sdf_annotate(sdf_file, dut);
    end

    int failures = 0;
    int cases    = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0.3f ns: %s", corner, $realtime, what);
        end
    endtask

    // clocks at the macro pins
    always #(HALF_PERIOD) CLKB = ~CLKB;

    int falling_edges = 0;

    always @(negedge CLKB) begin
        falling_edges = (falling_edges + 1) % 6;
        if (falling_edges == 0) CLKS = ~CLKS;
    end

    // bias flag: low at once with PD, high a start-up time after PD falls
    always @(posedge PD) BIASOK = 1'b0;
    always @(negedge PD) begin
        #(BIAS_START);
        if (!PD) BIASOK = 1'b1;
    end

    // comparator: decides 2 ns after its clock rises and holds through reset
    real held_lsb = 0.0;
    int  frame_index = 0;

    function automatic real frame_input(input int index);
        return real'((index * 389) % 1024 - 512) + 0.5;
    endfunction

    function automatic real dac_lsb();
        real sum = 0.0;
        for (int k = 1; k <= 9; k++)
            sum += (real'(SWP[k]) - real'(SWN[k])) * real'(1 << (k - 1));
        return sum;
    endfunction

    always @(posedge CLKC) begin
        #2.0;
        COMPP = (held_lsb - dac_lsb()) > 0.0;
        COMPN = ~COMPP;
    end

    // runts on the gated clocks
    realtime last_clear = -100.0;

    always @(posedge PD or posedge RESET) last_clear = $realtime;

    realtime clkbg_rise = 0.0, clkbg_fall = 0.0;
    realtime clksg_rise = 0.0, clksg_fall = 0.0;
    realtime clkc_rise  = 0.0;
    bit      clocks_started = 1'b0;

    always @(posedge CLKBG) begin
        if (clocks_started)
            check($realtime - clkbg_fall > HALF_PERIOD - RUNT_MARGIN,
                  $sformatf("CLKBG low for only %0.3f ns", $realtime - clkbg_fall));
        clkbg_rise = $realtime;
    end

    always @(negedge CLKBG) begin
        if (clocks_started)
            check($realtime - clkbg_rise > HALF_PERIOD - RUNT_MARGIN,
                  $sformatf("CLKBG high for only %0.3f ns", $realtime - clkbg_rise));
        clkbg_fall = $realtime;
    end

    always @(posedge CLKSG) begin
        if (clocks_started)
            check($realtime - clksg_fall > CLKS_HIGH - RUNT_MARGIN,
                  $sformatf("CLKSG low for only %0.3f ns", $realtime - clksg_fall));
        clksg_rise = $realtime;
    end

    always @(negedge CLKSG) begin
        if (clocks_started)
            check($realtime - clksg_rise > CLKS_HIGH - RUNT_MARGIN,
                  $sformatf("CLKSG high for only %0.3f ns", $realtime - clksg_rise));
        clksg_fall = $realtime;
    end

    // PD and RESET may cut a comparator clock pulse short, since they abort the conversion
    always @(posedge CLKC) clkc_rise = $realtime;

    always @(negedge CLKC)
        if (!PD && !RESET && $realtime - last_clear > 5.0)
            check($realtime - clkc_rise > HALF_PERIOD - RUNT_MARGIN,
                  $sformatf("comparator clock high for only %0.3f ns", $realtime - clkc_rise));

    // An unannotated netlist switches in zero time, so the delay from CLKB to SAMPLE shows
    // that the SDF was applied.
    realtime clkb_rise      = 0.0;
    real     sample_delay   = 0.0;

    always @(posedge CLKB) clkb_rise = $realtime;
    always @(posedge SAMPLE) sample_delay = $realtime - clkb_rise;

    // unknown outputs once the first reset has been applied
    bit reset_seen = 1'b0;

    always @(SAMPLE or CONV or SWP or SWN or D or READY or CLKBG or CLKSG or CLKC)
        if (reset_seen)
            check((^{SAMPLE, CONV, SWP, SWN, D, READY, CLKBG, CLKSG, CLKC}) !== 1'bx,
                  $sformatf("unknown output: SAMPLE %b CONV %b SWP %b SWN %b D %b READY %b clocks %b%b%b",
                            SAMPLE, CONV, SWP, SWN, D, READY, CLKBG, CLKSG, CLKC));

    // frame shape and codes
    // Two gated edges of sampling and ten of conversion make a frame, and every frame that
    // ends without PD or RESET must give the code of its own input.
    int  gated_edges    = 0;
    int  sample_start   = 0;
    int  conv_start     = 0;
    bit  frame_open     = 1'b0;
    int  expected_code  = 0;
    int  completed_code = -1;
    int  codes_checked  = 0;

    always @(posedge CLKBG) gated_edges++;

    always @(posedge SAMPLE) sample_start = gated_edges;

    always @(negedge SAMPLE) if (!PD && !RESET) begin
        check(gated_edges - sample_start == 2,
              $sformatf("SAMPLE high for %0d gated CLKB edges", gated_edges - sample_start));
        held_lsb      = frame_input(frame_index);
        frame_index   = frame_index + 1;
        expected_code = int'($floor(held_lsb)) + 512;
        frame_open    = 1'b1;
    end

    always @(posedge CONV) conv_start = gated_edges;

    always @(negedge CONV) begin
        bit aborted;
        aborted = PD || RESET || !frame_open;
        frame_open = 1'b0;
        if (!aborted) begin
            check(gated_edges - conv_start == 10,
                  $sformatf("CONV high for %0d gated CLKB edges", gated_edges - conv_start));
            #1.0;
            check(D == 10'(expected_code), $sformatf("code %0d, expected %0d", D, expected_code));
            check(SWP == '0 && SWN == '0, "switches not released at the frame end");
            completed_code = expected_code;
            codes_checked++;
        end
    end

    // wake-up count
    // The count starts on the third or, when the release reaches the flops after the clock
    // edge, the fourth gated edge after the release, so both counts are accepted.
    bit wake_allowed   = 1'b0;
    int release_edge   = 0;
    int counted_early  = 0;
    int counted_late   = 0;
    bit start_early    = 1'b0;
    bit start_late     = 1'b0;

    always @(PD or RESET or BIASOK) begin
        wake_allowed = !PD && !RESET && BIASOK;
        release_edge = gated_edges;
        if (!wake_allowed) begin
            counted_early = 0;
            counted_late  = 0;
        end
    end

    always @(posedge SAMPLE) begin
        start_early = wake_allowed && gated_edges - release_edge >= 3;
        start_late  = wake_allowed && gated_edges - release_edge >= 4;
    end

    always @(negedge CONV) if (!PD && !RESET && wake_allowed) begin
        if (start_early) counted_early++;
        if (start_late)  counted_late++;
    end

    always @(posedge READY) begin
        #1.5;
        check(wake_allowed, "READY rose while PD, RESET or BIASOK held the count");
        check(counted_early == WAKE_FRAMES || counted_late == WAKE_FRAMES,
              $sformatf("READY after %0d or %0d counted frames", counted_early, counted_late));
        check(D == 10'(completed_code), $sformatf("READY code %0d, expected %0d", D, completed_code));
    end

    // sweep
    real offsets[$];

    task automatic at_offset(input real offset);
        @(posedge CLKB);
        if (offset >= 0.0) #(offset);
        else               #(BIT_PERIOD + offset);
    endtask

    task automatic wait_ready(input string what);
        fork
            wait (READY === 1'b1);
            #(WAKE_LIMIT);
        join_any
        disable fork;
        check(READY === 1'b1, what);
        repeat (2) @(negedge CONV);
        #2.0;
    endtask

    initial begin
        real        near[8] = '{-0.4, -0.2, -0.1, -0.05, 0.05, 0.1, 0.2, 0.4};
        logic [9:0] code_held;
        real        offset;
        int         edges_before;

        for (int k = 0; k < 20; k++) offsets.push_back(k * BIT_PERIOD / 20.0);
        foreach (near[k]) begin
            offsets.push_back(near[k]);
            offsets.push_back(HALF_PERIOD + near[k]);
        end

        // power-up in PD with RESET, then a first wake-up
        #1.0 RESET = 1'b1;
        #1.0 reset_seen = 1'b1;
        #100.0 RESET = 1'b0;
        #100.0 PD = 1'b0;
        clocks_started = 1'b1;
        wait_ready("READY after the first wake-up");

        foreach (offsets[index]) begin
            offset = offsets[index];

            // PD rising at this offset, in cycle index % 12 of a frame
            @(posedge SAMPLE);
            repeat (index % 12) @(posedge CLKB);
            at_offset(offset);
            code_held = D;
            PD = 1'b1;
            #3.0;
            check(!SAMPLE && !CONV && SWP == '0 && SWN == '0 && !READY,
                  $sformatf("PD rising at %0.3f ns does not clear the frame", offset));
            check(D === code_held, $sformatf("PD rising at %0.3f ns changes D", offset));
            #(2.0 * BIT_PERIOD);
            edges_before = gated_edges;
            #(300.0 + (index % 12) * BIT_PERIOD);
            check(gated_edges == edges_before, $sformatf("CLKBG runs in PD after %0.3f ns", offset));
            check(D === code_held && !READY, $sformatf("D or READY moves in PD after %0.3f ns", offset));

            // PD falling at this offset
            at_offset(offset);
            PD = 1'b0;
            wait_ready($sformatf("READY after PD falling at %0.3f ns", offset));
            cases++;

            // RESET released at this offset
            @(posedge SAMPLE);
            repeat ((index + 5) % 12) @(posedge CLKB);
            #(3.0);
            RESET = 1'b1;
            #3.0;
            check(!SAMPLE && !CONV && SWP == '0 && SWN == '0 && !READY && D === 10'd0,
                  "RESET does not clear the frame and D");
            #(40.0 + (index % 12) * BIT_PERIOD);
            at_offset(offset);
            RESET = 1'b0;
            wait_ready($sformatf("READY after RESET falling at %0.3f ns", offset));
            cases++;
        end

        check(sample_delay > 0.1, $sformatf("CLKB to SAMPLE takes %0.3f ns, so no delays were annotated",
                                            sample_delay));
        $display("corner = %s", corner);
        $display("clkb_to_sample_ns = %0.3f", sample_delay);
        $display("offsets = %0d", offsets.size());
        $display("cases = %0d", cases);
        $display("codes_checked = %0d", codes_checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
