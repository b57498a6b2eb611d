`timescale 1ns / 1ps

module sampler_tb;

    localparam int WAIT_TICKS = 24;
    localparam int PERIOD_STATES = 2047;

    logic       clock = 1'b0;
    logic       pd;
    logic [2:0] factor = 3'd0;
    logic       fire;
    wire        gated_clock = clock & ~pd;

    int failures = 0;
    int edges_since_release = 0;
    int first_fire_edge = 0;

    sampler dut (.CLK(gated_clock), .PD(pd), .FACTOR(factor), .FIRE(fire));

    // 500 MHz, rising at 2k ns
    always #1 clock = ~clock;

    // reference model, written from the threshold table
    logic [10:0] model_state;
    logic [2:0]  model_factor;
    int          model_ticks;
    logic        model_fire;

    function automatic int threshold_of(input logic [2:0] code);
        case (code)
            3'd1: return 513;
            3'd2: return 456;
            3'd3: return 373;
            3'd4: return 274;
            3'd5: return 179;
            default: return 2048;
        endcase
    endfunction

    function automatic logic [10:0] advance(input logic [10:0] value, input int steps);
        for (int step = 0; step < steps; step++)
            value = {value[9:0], value[10] ^ value[8]};
        return value;
    endfunction

    always @(posedge gated_clock or posedge pd) begin
        if (pd) begin
            model_state <= 11'd1;
            model_factor <= 3'd0;
            model_ticks <= 0;
            model_fire <= 1'b0;
        end else begin
            model_factor <= factor;
            model_ticks <= model_ticks + 1;
            // two synchroniser ticks, then the wait
            if (model_ticks >= 2)
                model_state <= advance(model_state, 11);
            if (model_ticks < 2 + WAIT_TICKS)
                model_fire <= 1'b0;
            else if (model_ticks == 2 + WAIT_TICKS)
                model_fire <= 1'b1;
            else
                model_fire <= model_state < threshold_of(model_factor);
        end
    end

    // compare every tick, half a period after the edge
    always @(posedge gated_clock) begin
        edges_since_release <= edges_since_release + 1;
        #0.5;
        if (!pd && fire !== model_fire) begin
            failures++;
            if (failures < 10)
                $display("%t: FIRE %b, model %b", $time, fire, model_fire);
        end
        if (!pd && fire === 1'b1 && first_fire_edge == 0)
            first_fire_edge = edges_since_release;
    end

    task automatic power_down_release(input logic [2:0] code, input real phase);
        pd = 1'b1;
        factor = code;
        #(10.0);
        @(posedge clock);
        #(phase);
        edges_since_release = 0;
        first_fire_edge = 0;
        pd = 1'b0;
    endtask

    task automatic check_first_fire(input logic [2:0] code, input real phase);
        repeat (30) @(posedge clock);
        if (first_fire_edge != 3 + WAIT_TICKS) begin
            failures++;
            $display("FACTOR %0d, release %.2f ns into the period: first FIRE at edge %0d, expected %0d",
                     code, phase, first_fire_edge, 3 + WAIT_TICKS);
        end
    endtask

    task automatic check_mean(input logic [2:0] code);
        int count = 0;
        int expected;
        expected = threshold_of(code) == 2048 ? PERIOD_STATES : threshold_of(code) - 1;
        repeat (PERIOD_STATES) begin
            @(posedge clock);
            #0.5;
            count += fire;
        end
        if (count != expected) begin
            failures++;
            $display("FACTOR %0d: %0d fires in %0d ticks, expected %0d", code, count, PERIOD_STATES, expected);
        end
    endtask

    real phases[5] = '{0.1, 0.6, 0.95, 1.3, 1.9};

    initial begin
        pd = 1'b1;

        // first FIRE after the wait, every factor and release phase
        foreach (phases[p])
            for (int code = 0; code < 8; code++) begin
                power_down_release(code[2:0], phases[p]);
                check_first_fire(code[2:0], phases[p]);
            end

        // full LFSR period for every factor
        for (int code = 0; code < 8; code++) begin
            power_down_release(code[2:0], 0.4);
            check_first_fire(code[2:0], 0.4);
            check_mean(code[2:0]);
        end

        // factor changes at run time, checked tick by tick against the model
        power_down_release(3'd5, 0.4);
        repeat (40) @(posedge clock);
        for (int change = 0; change < 24; change++) begin
            #0.7 factor = 3'(change % 8);
            repeat (5) @(posedge clock);
        end

        // uniform after FACTOR 5 fires from the second edge on
        factor = 3'd5;
        repeat (20) @(posedge clock);
        #0.7 factor = 3'd0;
        @(posedge clock);
        @(posedge clock);
        #0.5;
        if (fire !== 1'b1) begin
            failures++;
            $display("uniform mode not in force one tick after FACTOR was registered");
        end

        // PD asserted mid-run clears FIRE at once, in either clock phase
        foreach (phases[p]) begin
            power_down_release(3'd0, 0.4);
            repeat (40) @(posedge clock);
            #(phases[p]);
            pd = 1'b1;
            #0.05;
            if (fire !== 1'b0) begin
                failures++;
                $display("FIRE not cleared by PD at %t", $time);
            end
            #(3.0);
            pd = 1'b0;
            edges_since_release = 0;
            first_fire_edge = 0;
            check_first_fire(3'd0, phases[p]);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
