// -----------------------------------------------------------------------------
// cal_cosim.sv      cal_logic packed into vectors for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// vlnggen reorders the ports of the top module, so every signal travels in
// one input vector and one output vector. d_cosim lists a vector MSB first.
module cal_cosim #(
    parameter int WAIT = 32
) (
    input  logic [20:0] din,
    output logic [14:0] dout
);

    logic [5:0] trim;
    logic       force_dac;
    logic [5:0] fcode;
    logic       done;
    logic       err;

    cal_logic #(.WAIT(WAIT)) logic_core (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .avg       (din[5:2]),
        .code      (din[19:6]),
        .pd        (din[20]),
        .trim      (trim),
        .force_dac (force_dac),
        .fcode     (fcode),
        .done      (done),
        .err       (err)
    );

    assign dout = {err, done, fcode, force_dac, trim};

endmodule
