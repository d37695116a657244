`timescale 1ns / 1ps

module tb_logic_bench;

    localparam real BIT_PERIOD   = 50.0 / 3.0;
    localparam real FRAME_PERIOD = 12.0 * BIT_PERIOD;
    localparam real COMMON_MODE  = 0.8;
    localparam real VREF         = 0.6;
    localparam real VDDA_ON      = 3.3;
    localparam real VDDA_LOW     = 2.0;
    localparam int  WAKE_FRAMES  = 6;
    localparam real WAKE_LIMIT   = 1600.0;
    localparam int  RANDOM_CODES = 40;
    localparam int  PD_STEPS     = 16;
    localparam int  MIN_CODES    = 80;

    // one unit of the 66 on VREF1/8 is the step of group 1
    localparam real LSB = VREF / 8.0 / 66.0;

    real        VINP   = COMMON_MODE;
    real        VINN   = COMMON_MODE;
    real        VREFIN = VREF;
    real        VDD    = 1.2;
    real        VDDA   = 0.0;
    logic       CLKS   = 1'b0;
    logic       CLKB   = 1'b0;
    logic       PD     = 1'b1;
    logic       RESET  = 1'b0;
    wire  [9:0] D;
    wire        READY;

    sar_adc_model dut (.*);

    int failures = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    // bit clock, frame clock rising with a falling bit clock edge
    always #(BIT_PERIOD / 2.0) CLKB = ~CLKB;

    int falling_edges = 0;

    always @(negedge CLKB) begin
        falling_edges = (falling_edges + 1) % 6;
        if (falling_edges == 0) CLKS = ~CLKS;
    end

    // differential input, one value a frame, set while the switches track
    real input_lsb[$];
    int  inputs_queued = 0;
    real frame_lsb     = 100.5;

    function automatic int ideal_code(input real value_lsb);
        int code = int'($floor(value_lsb)) + 512;
        if (code < 0)    code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    always @(posedge dut.SAMPLE) begin
        #1.0;
        if (inputs_queued > 0) begin
            frame_lsb = input_lsb.pop_front();
            inputs_queued--;
        end
        VINP = COMMON_MODE + 0.5 * frame_lsb * LSB;
        VINN = COMMON_MODE - 0.5 * frame_lsb * LSB;
    end

    // wake-up bookkeeping
    // The count may start at the third rising CLKB edge after PD, RESET and BIASOK all allow it,
    // since the release passes two flops.
    bit      wake_allowed   = 1'b0;
    int      edges_allowed  = 0;
    realtime pd_fall        = 0.0;
    bit      normal_wake    = 1'b0;
    realtime worst_wake     = 0.0;

    int wake_epoch = 0;

    always @(PD or RESET or dut.BIASOK) begin
        wake_allowed = !PD && !RESET && dut.BIASOK;
        if (!wake_allowed) begin
            edges_allowed = 0;
            wake_epoch++;
        end
    end

    always @(negedge PD) pd_fall = $realtime;

    always @(posedge CLKB) if (wake_allowed) edges_allowed++;

    // frame bookkeeping
    // A frame's expected code is taken at its sampling instant. Its code is checked when it
    // ends, if READY was high when it sampled, since the references settle during wake-up.
    bit         frame_open      = 1'b0;
    bit         frame_counted   = 1'b0;
    bit         frame_checked   = 1'b0;
    int         frame_expected  = 0;
    real        frame_input     = 0.0;
    int         counted_done    = 0;
    int         completed_code  = -1;
    realtime    done_time       = -1.0;
    int         codes_checked   = 0;
    int         clipped_checked = 0;
    int         after_clip      = 0;
    logic [9:0] last_code;

    // The end of one frame and the start of the next share a CLKB edge, so everything
    // about a frame is latched at its sampling instant.
    bit start_counted = 1'b0;
    int start_epoch   = 0;
    int frame_epoch   = 0;

    always @(posedge dut.SAMPLE) begin
        start_counted = wake_allowed && edges_allowed >= 3;
        start_epoch   = wake_epoch;
    end

    always @(negedge dut.SAMPLE) if (!PD && !RESET) begin
        frame_open     = 1'b1;
        frame_counted  = start_counted;
        frame_epoch    = start_epoch;
        frame_input    = frame_lsb;
        frame_expected = ideal_code(frame_lsb);
        frame_checked  = READY;
    end

    always @(negedge dut.CONV) begin
        bit aborted;
        aborted = PD || RESET || !frame_open;
        if (!aborted) done_time = $realtime;
        #0.5;
        if (aborted) begin
            frame_open = 1'b0;
        end else begin
            frame_open     = 1'b0;
            completed_code = frame_expected;
            if (frame_counted && frame_epoch == wake_epoch) counted_done++;
            if (frame_checked) begin
                check(D == 10'(frame_expected),
                      $sformatf("code %0d for %0.2f LSB, expected %0d", D, frame_input, frame_expected));
                codes_checked++;
                if (frame_expected == 0 || frame_expected == 1023) begin
                    if (frame_input < -512.0 || frame_input > 512.0) clipped_checked++;
                end else if (after_clip > 0) begin
                    after_clip--;
                end
            end
            last_code = D;
        end
    end

    // D moves only at the end of a whole frame or with RESET
    always @(D) begin
        #0.1;
        check(RESET || $realtime - done_time < 0.2, $sformatf("D changed to %0d outside a frame end", D));
    end

    // READY rises with the code of frame N and never while the wake-up is not allowed
    always @(posedge READY) begin
        #1.0;
        check(wake_allowed, "READY rose while PD, RESET or a low BIASOK held the count");
        check(counted_done == WAKE_FRAMES,
              $sformatf("READY rose after %0d counted frames, expected %0d", counted_done, WAKE_FRAMES));
        check(completed_code >= 0 && D == 10'(completed_code),
              $sformatf("READY code %0d, expected %0d from frame %0d", D, completed_code, WAKE_FRAMES));
        if (normal_wake && $realtime - 1.0 - pd_fall > worst_wake) worst_wake = $realtime - 1.0 - pd_fall;
    end

    always @(negedge READY) counted_done = 0;

    always @(PD or RESET or dut.BIASOK) begin
        if (PD || RESET || !dut.BIASOK) counted_done = 0;
        #0.2;
        check(!(READY === 1'b1 && (PD || RESET || !dut.BIASOK)), "READY high while PD, RESET or a low BIASOK");
    end

    // scenarios
    task automatic wait_ready(input string what);
        fork
            wait (READY === 1'b1);
            #(2.0 * WAKE_LIMIT);
        join_any
        disable fork;
        check(READY === 1'b1, what);
        #2.0;
    endtask

    task automatic run_frames(input int count);
        repeat (count) @(posedge dut.SAMPLE);
    endtask

    task automatic push_input(input real value_lsb);
        input_lsb.push_back(value_lsb);
        inputs_queued++;
    endtask

    task automatic push_code(input int code);
        push_input(real'(code - 512) + 0.5);
    endtask

    // a hung sequence ends the run as a failure
    localparam real RUN_LIMIT = 200000.0;

    initial begin
        #(RUN_LIMIT);
        check(1'b0, "the sequence did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        int         seed;
        logic [9:0] code_held;

        seed = 11;

        // power-up in PD with RESET, then a normal wake-up
        #1.0 RESET = 1'b1;
        VDDA = VDDA_ON;
        #50.0 RESET = 1'b0;
        #150.0 PD = 1'b0;
        normal_wake = 1'b1;
        wait_ready("READY after the first wake-up");
        normal_wake = 1'b0;

        // conversions across the span
        for (int code = 0; code < 1024; code += 93) push_code(code);
        push_code(1);
        push_code(511);
        push_code(512);
        push_code(1022);
        push_code(1023);
        for (int n = 0; n < RANDOM_CODES; n++) push_code($unsigned($random(seed)) % 1024);
        wait (inputs_queued == 0);
        run_frames(3);

        // beyond the span, each followed by an input within it
        push_input(600.0);   push_code(700);
        push_input(-600.0);  push_code(300);
        push_input(2000.0);  push_code(5);
        push_input(-2000.0); push_code(1018);
        push_input(512.3);   push_code(512);
        push_input(-512.3);  push_code(511);
        after_clip = 6;
        wait (inputs_queued == 0);
        run_frames(3);
        check(clipped_checked == 6, $sformatf("%0d of 6 inputs beyond the span converted to 0 or 1023",
                                              clipped_checked));
        check(after_clip == 0, "an input after a clipped one was not converted");

        // PD at steps across a frame
        for (int step = 0; step < PD_STEPS; step++) begin
            @(posedge dut.SAMPLE);
            #(3.0 + step * FRAME_PERIOD / PD_STEPS);
            code_held = D;
            PD = 1'b1;
            #0.2;
            check(!READY, $sformatf("READY falls at once with PD, step %0d", step));
            check(!dut.SAMPLE && !dut.CONV && dut.SWP == '0 && dut.SWN == '0,
                  $sformatf("PD aborts the conversion, step %0d", step));
            check(D === code_held, $sformatf("D holds its code when PD rises, step %0d", step));
            #(400.0 + step * 7.0);
            check(D === code_held && !READY, $sformatf("D holds and READY stays low in PD, step %0d", step));
            PD = 1'b0;
            normal_wake = 1'b1;
            wait_ready($sformatf("READY after PD, step %0d", step));
            normal_wake = 1'b0;
        end

        // wake-up with VDDA low: BIASOK stays low and the count does not run
        @(posedge dut.SAMPLE);
        #40.0 PD = 1'b1;
        VDDA = VDDA_LOW;
        #300.0 PD = 1'b0;
        #3000.0;
        check(!dut.BIASOK, "BIASOK low while VDDA is low");
        check(!READY, "no READY while BIASOK is low");
        VDDA = VDDA_ON;
        wait_ready("READY once VDDA returns");

        // BIASOK falls inside frames
        for (int step = 0; step < 4; step++) begin
            @(posedge dut.SAMPLE);
            #(20.0 + step * 45.0) VDDA = VDDA_LOW;
            #0.2;
            check(!dut.BIASOK, "BIASOK falls at once with VDDA");
            check(!READY, $sformatf("READY falls at once with BIASOK, step %0d", step));
            #(150.0 + step * 11.0) VDDA = VDDA_ON;
            wait_ready($sformatf("READY after a BIASOK fall, step %0d", step));
        end

        // RESET inside a frame and between frames
        for (int step = 0; step < 4; step++) begin
            @(posedge dut.SAMPLE);
            #(7.0 + step * 50.0) RESET = 1'b1;
            #0.2;
            check(!READY, $sformatf("READY falls at once with RESET, step %0d", step));
            check(D === 10'd0, $sformatf("RESET clears D, step %0d", step));
            check(!dut.SAMPLE && !dut.CONV && dut.SWP == '0 && dut.SWN == '0,
                  $sformatf("RESET aborts the conversion, step %0d", step));
            #(3.0 + step * 30.0) RESET = 1'b0;
            wait_ready($sformatf("READY after RESET, step %0d", step));
        end

        run_frames(2);
        check(codes_checked >= MIN_CODES, $sformatf("only %0d codes checked", codes_checked));
        check(worst_wake > 0.0 && worst_wake <= WAKE_LIMIT,
              $sformatf("wake-up took %0.1f ns, at most %0.1f ns allowed", worst_wake, WAKE_LIMIT));
        $display("codes_checked = %0d", codes_checked);
        $display("wake_max_ns = %0.1f", worst_wake);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
