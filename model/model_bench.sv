`timescale 1ns / 1ps

/* verilator lint_off ZERODLY */
module model_bench;

    localparam real COMMON_MODE = 0.8;
    localparam real FRAME       = 200.0;
    localparam longint HALF_CYCLES = 24;
    localparam real WAKE_TIME   = 3000.0;
    // the first sampling instant follows a rising CLKS by five bit-clock half periods
    localparam real SAMPLE_DELAY = FRAME * 5.0 / HALF_CYCLES;

    real  VINP = COMMON_MODE;
    real  VINN = COMMON_MODE;
    real  VREFIN = 0.6;
    real  VDD = 1.2;
    real  VDDA = 3.3;
    logic CLKS = 1'b0;
    logic CLKB = 1'b0;
    logic PD = 1'b1;
    logic RESET = 1'b1;
    logic [9:0] D;
    logic READY;

    sar_adc_model dut (.*);

    // bit clock and frame clock on a 1 ps grid, 24 half periods to exactly one frame
    initial begin
        longint edge_count;
        longint now_ps;
        longint next_ps;
        edge_count = 0;
        forever begin
            now_ps = (edge_count * 200000) / HALF_CYCLES;
            next_ps = ((edge_count + 1) * 200000) / HALF_CYCLES;
            #((next_ps - now_ps) * 1ps);
            edge_count++;
            CLKB = ~CLKB;
            if (edge_count % HALF_CYCLES == 0) CLKS = 1'b1;
            if (edge_count % HALF_CYCLES == HALF_CYCLES / 2) CLKS = 1'b0;
        end
    end

    // stimulus: dc list, ramp or coherent sine, one code per frame
    string  mode;
    string  codes_path;
    string  inputs_path;
    int     points;
    int     cycles;
    real    amplitude;
    real    ramp_start;
    real    ramp_step;
    real    inputs [$];
    int     codes_file;

    function automatic real differential_input(input int index, input real time_ns);
        if (mode == "dc") return inputs[index];
        if (mode == "ramp") return ramp_start + ramp_step * real'(index);
        return 2.0 * amplitude * $sin(6.283185307179586 * real'(cycles) * time_ns / (FRAME * real'(points)));
    endfunction

    task automatic drive(input real difference);
        VINP = COMMON_MODE + difference / 2.0;
        VINN = COMMON_MODE - difference / 2.0;
    endtask

    initial begin
        int  file;
        real value;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_bench: +mode=dc|ramp|sine is needed");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_bench: +codes=FILE is needed");
        if (mode == "dc") begin
            if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "model_bench: +inputs=FILE is needed");
            file = $fopen(inputs_path, "r");
            if (file == 0) $fatal(1, "model_bench: cannot open %s", inputs_path);
            while ($fscanf(file, "%f", value) == 1) inputs.push_back(value);
            $fclose(file);
            if (inputs.size() == 0) $fatal(1, "model_bench: no inputs in %s", inputs_path);
            points = inputs.size();
        end else if (mode == "ramp") begin
            if (!$value$plusargs("points=%d", points) || !$value$plusargs("start=%f", ramp_start)
                    || !$value$plusargs("step=%f", ramp_step))
                $fatal(1, "model_bench: ramp needs +points, +start and +step");
        end else if (mode == "sine") begin
            if (!$value$plusargs("points=%d", points) || !$value$plusargs("cycles=%d", cycles)
                    || !$value$plusargs("amplitude=%f", amplitude))
                $fatal(1, "model_bench: sine needs +points, +cycles and +amplitude");
        end else
            $fatal(1, "model_bench: unknown mode %s", mode);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) $fatal(1, "model_bench: cannot write %s", codes_path);

        // wake-up
        #(20.0);
        PD = 1'b0;
        #(20.0);
        RESET = 1'b0;
        #(WAKE_TIME - 40.0);
        if (!READY) $fatal(1, "model_bench: READY is low %0.0f ns after wake-up", WAKE_TIME);

        // frames: the input moves on a 1 ns grid up to the sampling instant, then holds
        for (int index = 0; index < points; index++) begin
            real frame_start;
            frame_start = $realtime;
            if (mode == "sine") begin
                for (int step = 8; step >= 0; step--) begin
                    real grid;
                    grid = $floor(frame_start + SAMPLE_DELAY) - real'(step);
                    #(grid - $realtime);
                    drive(differential_input(index, grid - WAKE_TIME));
                end
            end else begin
                #(1.0);
                drive(differential_input(index, 0.0));
            end
            #(frame_start + FRAME - $realtime);
        end
    end

    // the code of a frame is registered a bit period after the next frame starts,
    // so it is read at the rising CLKS after that
    int read_count = 0;

    always @(posedge CLKS)
        if ($realtime > WAKE_TIME + 1.0) begin
            if (read_count >= 1) $fwrite(codes_file, "%0d\n", D);
            read_count++;
            if (read_count == points + 1) begin
                $fclose(codes_file);
                $finish;
            end
        end

endmodule
