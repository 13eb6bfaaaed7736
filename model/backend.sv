// -----------------------------------------------------------------------------
// backend.sv      14-bit back-end quantizer of the calibration testbench
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Same transfer as the transistor testbench: 8192 codes per VR, read against
// the span at the stage pins, sampled at the rise of CLK and held a cycle.
module backend (
    input  logic        clk,
    input  real         residue,
    input  real         span,
    output logic [13:0] code
);

    real level;

    initial code = 'x;

    always @(posedge clk) begin
        level = $floor(8192.0 * (1.0 + residue / span));
        if (level < 0.0)
            level = 0.0;
        if (level > 16383.0)
            level = 16383.0;
        code = 14'($rtoi(level));
    end

endmodule
