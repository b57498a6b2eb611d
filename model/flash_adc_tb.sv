`timescale 1ns / 1ps

module flash_adc_tb;

    localparam real PERIOD_NS = 2.0;
    localparam real COMMON_MODE = 0.75;
    localparam int  LATENCY_TICKS = 2;
    localparam int  WAKE_TICKS = 64;
    localparam int  HISTORY = 8;
    localparam real PI = 3.14159265358979323846;

    real        inp = COMMON_MODE;
    real        inn = COMMON_MODE;
    logic       clock = 1'b0;
    logic       pd = 1'b0;
    logic [2:0] factor = 3'd0;
    logic [3:0] code;
    logic       valid;

    flash_adc dut (.INP(inp), .INN(inn), .CLK(clock), .PD(pd), .FACTOR(factor), .CODE(code), .VALID(valid));

    // stimulus from plusargs
    string output_path;
    int    samples;
    int    factor_value = 0;
    real   amplitude_mv = 0.0;
    real   frequency_mhz = 0.0;
    real   phase_deg = 0.0;
    real   amplitude2_mv = 0.0;
    real   frequency2_mhz = 0.0;
    real   phase2_deg = 0.0;
    real   ramp_from_mv = 0.0;
    real   ramp_to_mv = 0.0;
    bit    ramp = 1'b0;

    int    tick = -1;
    int    written = 0;
    int    mismatches = 0;
    int    output_file;
    bit    fired [0:HISTORY-1];

    function automatic real input_mv(input int index);
        real time_us;
        if (ramp)
            return ramp_from_mv + (ramp_to_mv - ramp_from_mv) * index / (samples - 1);
        time_us = index * PERIOD_NS * 1.0e-3;
        return amplitude_mv * $sin(2.0 * PI * frequency_mhz * time_us + phase_deg * PI / 180.0)
             + amplitude2_mv * $sin(2.0 * PI * frequency2_mhz * time_us + phase2_deg * PI / 180.0);
    endfunction

    // 500 MHz grid, tick n samples at its falling edge, 2n + 2 ns
    always #(PERIOD_NS / 2.0) clock = ~clock;

    // The input is stepped once a tick, at the rising edge, to its value at the coming falling
    // edge, because the model looks at it only there.
    always @(posedge clock) begin
        real differential_v;
        tick++;
        differential_v = 1.0e-3 * input_mv(tick);
        inp = COMMON_MODE + differential_v / 2.0;
        inn = COMMON_MODE - differential_v / 2.0;
    end

    // VALID against the sampler's FIRE two ticks before, and the record
    always @(negedge clock) begin
        if (!pd) begin
            fired[tick % HISTORY] = dut.fire;
            if (tick >= LATENCY_TICKS && valid !== fired[(tick - LATENCY_TICKS) % HISTORY]) begin
                mismatches++;
                if (mismatches <= 10)
                    $display("tick %0d: VALID %b, FIRE at tick %0d was %b", tick, valid, tick - LATENCY_TICKS,
                             fired[(tick - LATENCY_TICKS) % HISTORY]);
            end
            // Icarus 13 reports a concatenation as unknown whatever its bits, so each is checked alone
            if ($isunknown(valid) || $isunknown(code))
                $fatal(1, "tick %0d: CODE %b VALID %b unknown", tick, code, valid);
            if (valid === 1'b1 && written < samples) begin
                $fwrite(output_file, "%0d %0d\n", tick - LATENCY_TICKS, code);
                written++;
            end
        end
    end

    initial begin
        if (!$value$plusargs("out=%s", output_path))
            $fatal(1, "no +out=FILE given");
        if (!$value$plusargs("samples=%d", samples) || samples < 2)
            $fatal(1, "no +samples=N (N >= 2) given");
        void'($value$plusargs("factor=%d", factor_value));
        if (factor_value < 0 || factor_value > 7)
            $fatal(1, "+factor=%0d out of 0..7", factor_value);
        if ($value$plusargs("ramp_from_mv=%f", ramp_from_mv)) begin
            if (!$value$plusargs("ramp_to_mv=%f", ramp_to_mv))
                $fatal(1, "+ramp_from_mv needs +ramp_to_mv");
            ramp = 1'b1;
        end else begin
            if (!$value$plusargs("amplitude_mv=%f", amplitude_mv) || !$value$plusargs("frequency_mhz=%f", frequency_mhz))
                $fatal(1, "a tone needs +amplitude_mv and +frequency_mhz");
            void'($value$plusargs("phase_deg=%f", phase_deg));
            if ($value$plusargs("amplitude2_mv=%f", amplitude2_mv)
                    && !$value$plusargs("frequency2_mhz=%f", frequency2_mhz))
                $fatal(1, "+amplitude2_mv needs +frequency2_mhz");
            void'($value$plusargs("phase2_deg=%f", phase2_deg));
        end
        output_file = $fopen(output_path, "w");
        if (output_file == 0)
            $fatal(1, "cannot write '%s'", output_path);

        // PD rises after time zero so that the asynchronous clears see an edge, and falls between edges
        factor = 3'(factor_value);
        #(0.1) pd = 1'b1;
        #(10.2) pd = 1'b0;

        // first VALID, then the record; an idle converter must not hang the run
        fork
            wait (written == samples);
            begin
                repeat (WAKE_TICKS + 64 * samples) @(posedge clock);
                $fatal(1, "%0d of %0d samples after %0d ticks", written, samples, tick);
            end
        join_any
        disable fork;
        $fclose(output_file);

        if (mismatches != 0)
            $fatal(1, "%0d ticks whose VALID disagrees with FIRE", mismatches);
        $display("samples = %0d", written);
        $finish;
    end

endmodule
