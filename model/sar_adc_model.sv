`timescale 1ns / 1ps

// event-driven model: edge processes update reals with blocking assignments on purpose
/* verilator lint_off BLKSEQ */
/* verilator lint_off SYNCASYNCNET */
module sar_adc_model (
    input  real        VINP,
    input  real        VINN,
    input  real        VREFIN,
    /* verilator lint_off UNUSEDSIGNAL */
    input  real        VDD,
    /* verilator lint_on UNUSEDSIGNAL */
    input  real        VDDA,
    input  logic       CLKS,
    input  logic       CLKB,
    input  logic       PD,
    input  logic       RESET,
    output logic [9:0] D,
    output logic       READY
);

    localparam real COMMON_MODE    = 0.8;
    localparam real BIASOK_VDDA    = 2.5;
    localparam real SETTLED_AFTER  = 5.0;

    // parameters, design values unless +model_params names a file
    real weight_p [1:9];
    real weight_n [1:9];
    real weight_slope_p;
    real weight_slope_n;
    real coupling_p [1:9];
    real coupling_n [1:9];
    real vref1_ratio;
    real tap_p [2:4];
    real tap_n [2:4];
    real sample_offset_p, sample_gain_p, sample_square_p, sample_cube_p;
    real sample_offset_n, sample_gain_n, sample_square_n, sample_cube_n;
    real track_tau_p, track_tau_slope_p;
    real track_tau_n, track_tau_slope_n;
    real comparator_offset;
    real comparator_noise;
    real sample_noise;
    real noise_on;
    real kickback;
    real kick_imbalance;
    real kick_scale;
    real memory;
    real bias_start;
    real ref_tau;

    function automatic void set_defaults();
        int units [1:9] = '{1, 1, 1, 1, 2, 4, 8, 16, 32};
        for (int group = 1; group <= 9; group++) begin
            weight_p[group] = real'(units[group]) / 66.0;
            weight_n[group] = real'(units[group]) / 66.0;
            coupling_p[group] = 0.0;
            coupling_n[group] = 0.0;
        end
        weight_slope_p = 0.0;
        weight_slope_n = 0.0;
        vref1_ratio = 1.0;
        for (int tap = 2; tap <= 4; tap++) begin
            tap_p[tap] = 1.0 / real'(1 << (tap - 1));
            tap_n[tap] = 1.0 / real'(1 << (tap - 1));
        end
        sample_offset_p = 0.0;  sample_gain_p = 1.0;  sample_square_p = 0.0;  sample_cube_p = 0.0;
        sample_offset_n = 0.0;  sample_gain_n = 1.0;  sample_square_n = 0.0;  sample_cube_n = 0.0;
        track_tau_p = 0.0;  track_tau_slope_p = 0.0;
        track_tau_n = 0.0;  track_tau_slope_n = 0.0;
        comparator_offset = 0.0;
        comparator_noise = 0.0;
        sample_noise = 0.0;
        noise_on = 1.0;
        kickback = 0.0;
        kick_imbalance = 0.0;
        kick_scale = 0.0;
        memory = 0.0;
        bias_start = 150.0;
        ref_tau = 60.0;
    endfunction

    function automatic bit set_parameter(input string name, input real value);
        for (int group = 1; group <= 9; group++) begin
            if (name == $sformatf("weight_p_%0d", group)) begin weight_p[group] = value; return 1; end
            if (name == $sformatf("weight_n_%0d", group)) begin weight_n[group] = value; return 1; end
            if (name == $sformatf("coupling_p_%0d", group)) begin coupling_p[group] = value; return 1; end
            if (name == $sformatf("coupling_n_%0d", group)) begin coupling_n[group] = value; return 1; end
        end
        for (int tap = 2; tap <= 4; tap++) begin
            if (name == $sformatf("tap_p_%0d", tap)) begin tap_p[tap] = value; return 1; end
            if (name == $sformatf("tap_n_%0d", tap)) begin tap_n[tap] = value; return 1; end
        end
        if (name == "weight_slope_p") weight_slope_p = value;
        else if (name == "weight_slope_n") weight_slope_n = value;
        else if (name == "vref1_ratio") vref1_ratio = value;
        else if (name == "sample_offset_p") sample_offset_p = value;
        else if (name == "sample_gain_p") sample_gain_p = value;
        else if (name == "sample_square_p") sample_square_p = value;
        else if (name == "sample_cube_p") sample_cube_p = value;
        else if (name == "sample_offset_n") sample_offset_n = value;
        else if (name == "sample_gain_n") sample_gain_n = value;
        else if (name == "sample_square_n") sample_square_n = value;
        else if (name == "sample_cube_n") sample_cube_n = value;
        else if (name == "track_tau_p") track_tau_p = value;
        else if (name == "track_tau_slope_p") track_tau_slope_p = value;
        else if (name == "track_tau_n") track_tau_n = value;
        else if (name == "track_tau_slope_n") track_tau_slope_n = value;
        else if (name == "comparator_offset") comparator_offset = value;
        else if (name == "comparator_noise") comparator_noise = value;
        else if (name == "sample_noise") sample_noise = value;
        else if (name == "noise_on") noise_on = value;
        else if (name == "kickback") kickback = value;
        else if (name == "kick_imbalance") kick_imbalance = value;
        else if (name == "kick_scale") kick_scale = value;
        else if (name == "memory") memory = value;
        else if (name == "bias_start") bias_start = value;
        else if (name == "ref_tau") ref_tau = value;
        else return 0;
        return 1;
    endfunction

    // parameter file, one "name value" a line
    // Lines are read whole and split with $sscanf, so a garbled line stops the run
    // instead of shifting every later value by one field.
    task automatic read_parameters(input string path);
        int    file;
        int    count;
        int    line_number;
        string line;
        string name;
        real   value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "sar_adc_model: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            name = "";
            count = $sscanf(line, "%s %f", name, value);
            if (count <= 0 || name == "") continue;
            if (count != 2)
                $fatal(1, "sar_adc_model: %s line %0d has no value: %s", path, line_number, line);
            if (!set_parameter(name, value))
                $fatal(1, "sar_adc_model: %s line %0d names no parameter: %s", path, line_number, name);
        end
        $fclose(file);
    endtask

    // comparator noise, xorshift64* and Box-Muller
    longint unsigned noise_state;

    function automatic real uniform();
        noise_state = noise_state ^ (noise_state >> 12);
        noise_state = noise_state ^ (noise_state << 25);
        noise_state = noise_state ^ (noise_state >> 27);
        return (real'((noise_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        real angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        return radius * $cos(angle);
    endfunction

    initial begin
        string  path;
        longint seed;
        set_defaults();
        if ($value$plusargs("model_params=%s", path)) read_parameters(path);
        seed = 1;
        if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
        noise_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
        if (noise_state == 0) noise_state = 64'h1;
    end

    // bias start-up
    // BIASOK falls at once with PD or a low VDDA and rises bias_start after both are good.
    logic        vdda_good;
    logic        BIASOK;
    int unsigned bias_request;
    int unsigned bias_ready;
    realtime     bias_rise_time;

    assign vdda_good = VDDA > BIASOK_VDDA;

    initial begin
        BIASOK = 1'b0;
        bias_request = 0;
        bias_ready = 0;
        bias_rise_time = 0.0;
    end

    always @(PD or vdda_good) begin
        bias_request = bias_request + 1;
        BIASOK = 1'b0;
        /* verilator lint_off ZERODLY */
        if (!PD && vdda_good) bias_ready <= #(bias_start) bias_request;
        /* verilator lint_on ZERODLY */
    end

    always @(bias_ready)
        if (bias_ready == bias_request && !PD && vdda_good) begin
            BIASOK = 1'b1;
            bias_rise_time = $realtime;
        end

    // references, settling after BIASOK rises
    function automatic real vref1();
        if (!BIASOK) return 0.0;
        return vref1_ratio * VREFIN * (1.0 - $exp(-($realtime - bias_rise_time) / ref_tau));
    endfunction

    function automatic real reference(input bit side_n, input int group);
        if (group >= 4) return vref1();
        return vref1() * (side_n ? tap_n[5 - group] : tap_p[5 - group]);
    endfunction

    // clock gates as in the macro, latch-based on NOT PD
    logic clkb_enable;
    logic clks_enable;
    logic clkb_gated;
    logic clks_gated;

    always_latch if (!CLKB) clkb_enable = ~PD;
    always_latch if (!CLKS) clks_enable = ~PD;

    assign clkb_gated = CLKB & clkb_enable;
    assign clks_gated = CLKS & clks_enable;

    // logic
    logic       SAMPLE;
    logic       CONV;
    logic [9:1] SWP;
    logic [9:1] SWN;
    logic       COMPP;
    logic       COMPN;

    sar_logic logic_core (
        .CLKB   (clkb_gated),
        .CLKS   (clks_gated),
        .PD     (PD),
        .RESET  (RESET),
        .BIASOK (BIASOK),
        .COMPP  (COMPP),
        .COMPN  (COMPN),
        .SAMPLE (SAMPLE),
        .CONV   (CONV),
        .SWP    (SWP),
        .SWN    (SWN),
        .D      (D),
        .READY  (READY)
    );

    // input slope for the tracking term
    // An input that has not moved for SETTLED_AFTER counts as settled, because the top plate
    // follows a step within a few time constants and only a moving input leaves a lag.
    real     last_vinp, slope_vinp;
    real     last_vinn, slope_vinn;
    realtime last_time_vinp, last_time_vinn;

    initial begin
        last_vinp = 0.0;  slope_vinp = 0.0;  last_time_vinp = 0.0;
        last_vinn = 0.0;  slope_vinn = 0.0;  last_time_vinn = 0.0;
    end

    always @(VINP) begin
        if ($realtime > last_time_vinp) slope_vinp = (VINP - last_vinp) / ($realtime - last_time_vinp);
        last_vinp = VINP;
        last_time_vinp = $realtime;
    end

    always @(VINN) begin
        if ($realtime > last_time_vinn) slope_vinn = (VINN - last_vinn) / ($realtime - last_time_vinn);
        last_vinn = VINN;
        last_time_vinn = $realtime;
    end

    function automatic real moving(input real slope, input realtime since);
        return (since <= SETTLED_AFTER) ? slope : 0.0;
    endfunction

    // sampling transfer: held sample against input, less the tracking lag
    function automatic real held(input real vin, input real slope, input real offset, input real gain,
                                 input real square, input real cube, input real tau, input real tau_slope);
        real x;
        x = vin - COMMON_MODE;
        return COMMON_MODE + offset + gain * x + square * x * x + cube * x * x * x
               - (tau + tau_slope * x) * slope;
    endfunction

    // top plates by charge conservation
    // Each group that leaves its reference moves its top plate by its weight times that reference,
    // with the weight taken at the plate's level midway through the step, and moves the other
    // plate by that group's coupling share of the step.
    real        topp;
    real        topn;
    real        imbalance;
    logic [9:1] switched_p;
    logic [9:1] switched_n;

    function automatic real step(input bit side_n, input int group, input real plate);
        real weight;
        real slope;
        real nominal;
        weight = side_n ? weight_n[group] : weight_p[group];
        slope = side_n ? weight_slope_n : weight_slope_p;
        nominal = weight * reference(side_n, group);
        return nominal * (1.0 + slope * (plate - 0.5 * nominal - COMMON_MODE));
    endfunction

    initial begin
        topp = COMMON_MODE;
        topn = COMMON_MODE;
        imbalance = 0.0;
        switched_p = '0;
        switched_n = '0;
    end

    // A frame is held only after SAMPLE was high, since Icarus also sees its release from reset
    // (unknown to low) as a falling edge.
    logic tracking;

    initial tracking = 1'b0;

    always @(posedge SAMPLE) tracking = 1'b1;

    always @(negedge SAMPLE) if (tracking) begin
        tracking = 1'b0;
        imbalance = 0.0;
        topp = held(VINP, moving(slope_vinp, $realtime - last_time_vinp), sample_offset_p, sample_gain_p, sample_square_p, sample_cube_p,
                    track_tau_p, track_tau_slope_p);
        topn = held(VINN, moving(slope_vinn, $realtime - last_time_vinn), sample_offset_n, sample_gain_n, sample_square_n, sample_cube_n,
                    track_tau_n, track_tau_slope_n);
        if (noise_on != 0.0 && sample_noise > 0.0) begin
            topp = topp + sample_noise * gaussian();
            topn = topn + sample_noise * gaussian();
        end
        switched_p = '0;
        switched_n = '0;
    end

    always @(SWP or SWN) begin
        for (int group = 9; group >= 1; group--) begin
            real change;
            if (SWP[group] && !switched_p[group]) begin
                change = step(1'b0, group, topp);
                topp = topp - change;
                imbalance = imbalance + change;
                topn = topn - coupling_p[group] * change;
            end
            if (SWN[group] && !switched_n[group]) begin
                change = step(1'b1, group, topn);
                topn = topn - change;
                imbalance = imbalance - change;
                topp = topp - coupling_n[group] * change;
            end
        end
        switched_p = switched_p | SWP;
        switched_n = switched_n | SWN;
    end

    // comparator with output hold latch
    // The threshold moves towards the previous decision by the memory and kickback figures,
    // the sign that lets a decision repeat itself. While it evaluates, the comparator's kick
    // on the reference reaches each plate through the groups still on VREF1, so the plates
    // move apart in proportion to the weight already switched on each side (kick_imbalance),
    // and the input itself is scaled by kick_scale.
    real last_sign;

    initial begin
        COMPP = 1'b0;
        COMPN = 1'b1;
        last_sign = 1.0;
    end

    always @(negedge clkb_gated)
        if (CONV && !PD) begin
            real difference;
            difference = (topp - topn) * (1.0 + kick_scale) + kick_imbalance * imbalance
                         + comparator_offset + (memory + kickback) * last_sign;
            if (noise_on != 0.0 && comparator_noise > 0.0)
                difference = difference + comparator_noise * gaussian();
            COMPP = difference > 0.0;
            COMPN = !COMPP;
            last_sign = COMPP ? 1.0 : -1.0;
        end

endmodule
/* verilator lint_on SYNCASYNCNET */
/* verilator lint_on BLKSEQ */
