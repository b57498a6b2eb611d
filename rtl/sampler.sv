`timescale 1ns / 1ps

module sampler (
    input  logic       CLK,
    input  logic       PD,
    input  logic [2:0] FACTOR,
    output logic       FIRE
);

    localparam logic [10:0] SEED = 11'h001;
    localparam int WAIT_TICKS = 24;

    logic [1:0]  release_sync;
    logic [2:0]  factor_held;
    logic [4:0]  wait_count;
    logic [10:0] state;
    logic [10:0] threshold;
    logic        uniform;
    logic        hit;

    // x^11 + x^9 + 1, eleven single steps per tick
    function automatic logic [10:0] leap(input logic [10:0] value);
        logic [10:0] next;
        next = value;
        for (int step = 0; step < 11; step++)
            next = {next[9:0], next[10] ^ next[8]};
        return next;
    endfunction

    // thresholds per factor
    always_comb begin
        uniform = 1'b0;
        threshold = '0;
        case (factor_held)
            3'd1: threshold = 11'd513;
            3'd2: threshold = 11'd456;
            3'd3: threshold = 11'd373;
            3'd4: threshold = 11'd274;
            3'd5: threshold = 11'd179;
            default: uniform = 1'b1;
        endcase
        hit = uniform || (state < threshold);
    end

    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            release_sync <= '0;
            factor_held <= '0;
            wait_count <= '0;
            state <= SEED;
            FIRE <= 1'b0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            factor_held <= FACTOR;
            if (release_sync[1]) begin
                state <= leap(state);
                if (wait_count != WAIT_TICKS + 1)
                    wait_count <= wait_count + 1'b1;
            end

            // low through the wait, then the first tick fires in every mode
            FIRE <= release_sync[1] && (wait_count == WAIT_TICKS || (wait_count == WAIT_TICKS + 1 && hit));
        end
    end

endmodule
