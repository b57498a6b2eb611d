`timescale 1ns / 1ps

module sampler_reset_tb;

    logic       clock = 1'b0;
    logic       pd;
    logic [2:0] factor;
    logic       fire;
    wire        gated_clock = clock & ~pd;

    int unknown_outputs = 0;

    sampler dut (.CLK(gated_clock), .PD(pd), .FACTOR(factor), .FIRE(fire));

    task automatic check(input string moment);
        if ($isunknown(fire)) begin
            unknown_outputs++;
            $display("%t: FIRE is %b %s", $time, fire, moment);
        end
    endtask

    initial begin
        // power-up in power-down, no clock, FACTOR still floating
        pd = 1'b1;
        factor = 3'bz;
        #1 check("after reset without a clock");

        // clock runs outside, the gate keeps it stopped
        fork
            forever #1 clock = ~clock;
        join_none
        #20 check("in power-down with the outside clock running");

        factor = 3'd3;
        #0.3 pd = 1'b0;
        repeat (200) begin
            @(posedge clock);
            #0.5 check("after release");
        end

        // reset again mid-run
        #0.2 pd = 1'b1;
        #0.1 check("after PD asserted mid-run");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
