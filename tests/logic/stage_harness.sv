// -----------------------------------------------------------------------------
// stage_harness.sv      stage model and back-end for the logic testbenches
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module stage_harness (
    input  logic        clk,
    input  logic        pd,
    input  logic [5:0]  trim,
    input  logic        force_dac,
    input  logic [5:0]  fcode,
    input  real         shift,
    output logic [13:0] code
);

    localparam real VR    = 0.8;
    localparam int  WAKE  = 20;
    localparam real CLIP  = 1.2;

    // The input is held at VR/8, the threshold of comparator 3, as in the
    // product. Shift moves it by a number of back-end codes at the residue.
    real        vin;
    logic [5:0] thermometer;
    real        residue;

    assign vin = VR / 8.0 + shift * VR / 8192.0 / 4.0;

    stage_model model (
        .clk         (clk),
        .pd          (pd),
        .vin         (vin),
        .trim        (trim),
        .force_dac   (force_dac),
        .fcode       (fcode),
        .thermometer (thermometer),
        .residue     (residue)
    );

    backend quantizer (
        .clk     (clk),
        .residue (residue),
        .span    (VR),
        .code    (code)
    );

    // Step of 8192 codes at the balance code, falling 7.9 codes a trim code,
    // and settling complete long before the back-end samples. Sigma is the
    // noise on each word in back-end codes, referred to the input through the
    // gain of four. Wake is the limit of the stage's wake-up row, and the
    // clip lies beyond the back-end's span, so the back-end clips first.
    task automatic set_stage(real balance, real sigma, int seed);
        model.vr = VR;
        for (int k = 0; k < 6; k++)
            model.threshold[k] = (2 * k - 5) * VR / 8.0;
        for (int c = 0; c < 64; c++)
            model.gain[c] = 1.0 + 7.9 / 8192.0 * (balance - c);
        model.offset = 37.0 * VR / 8192.0;
        model.tau    = 1.0;
        model.slew   = 1.0;
        model.hold   = 47.0;
        model.noise  = sigma * VR / 8192.0 / 4.0;
        model.clip   = CLIP;
        model.wake   = WAKE;
        model.seed   = seed;
        model.loaded = 1'b1;
    endtask

endmodule
