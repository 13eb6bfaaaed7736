// -----------------------------------------------------------------------------
// stage_behav.sv      behavioural stage with back-end quantizer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module stage_behav (
    input  logic        clk,
    input  logic [5:0]  trim,
    input  logic        force_dac,
    input  logic [5:0]  fcode,
    output logic [13:0] code
);

    localparam logic [5:0] CODE_ZERO = 6'b000111;
    localparam logic [5:0] CODE_PLUS = 6'b001111;
    localparam real        MIDSCALE  = 8192.0;
    localparam real        SLOPE     = 7.9;     // codes of step per trim code
    localparam real        OFFSET    = 37.0;    // residue offset in codes
    localparam real        WORD_FROM = 2.0;     // ns after the rising edge
    localparam real        WORD_TO   = 60.0;
    localparam int         MAX_RUNS  = 16;

    // -------------------------------------------------------------------------
    // Settings from the testbench
    // -------------------------------------------------------------------------

    real    balance = 31.0;     // trim code where the step is exactly 8192
    real    sigma   = 0.0;      // noise on each word, in codes
    real    dither  = 0.0;      // step offset, + on even pairs and - on odd
    integer seed    = 1;

    // -------------------------------------------------------------------------
    // Record of forced conversions
    // -------------------------------------------------------------------------

    // A run is a stretch of forced conversions at one trim code.
    int         runs;
    int         run_length [MAX_RUNS];
    logic [5:0] run_trim   [MAX_RUNS];
    int         pattern_errors;
    int         position;

    task automatic clear();
        runs           = 0;
        pattern_errors = 0;
        position       = 0;
        for (int i = 0; i < MAX_RUNS; i++) begin
            run_length[i] = 0;
            run_trim[i]   = '0;
        end
    endtask

    initial clear();

    // -------------------------------------------------------------------------
    // Conversion
    // -------------------------------------------------------------------------

    logic [5:0] held_trim;
    logic [5:0] held_fcode;
    logic       held_force;

    // Controls pass latches that close at the fall of phi1
    always @(negedge clk) begin
        held_trim  = trim;
        held_force = force_dac;
        held_fcode = fcode;
    end

    function automatic logic [13:0] quantize(real residue);
        if (residue < 0.0)
            return 14'd0;
        if (residue > 16383.0)
            return 14'd16383;
        return 14'($rtoi(residue + 0.5));
    endfunction

    // The next stage samples at the end of phi2 and holds through phi1. The
    // word is unknown outside that hold, so a capture at the wrong edge
    // reaches the logic as X.
    initial code = 'x;

    always @(posedge clk) begin : convert
        real step;
        real residue;
        int  pair;

        if (held_force === 1'b1) begin
            if (runs == 0 || held_trim !== run_trim[runs - 1] || position == 0) begin
                if (runs < MAX_RUNS) begin
                    run_trim[runs] = held_trim;
                    runs = runs + 1;
                end
                position = 0;
            end
            if (held_fcode !== (position[0] ? CODE_PLUS : CODE_ZERO))
                pattern_errors = pattern_errors + 1;

            pair = position / 2;
            step = MIDSCALE + SLOPE * (balance - real'(held_trim));
            if (held_fcode === CODE_ZERO)
                residue = MIDSCALE + OFFSET + step / 2.0 + ((pair % 2 == 1) ? -dither : dither);
            else if (held_fcode === CODE_PLUS)
                residue = MIDSCALE + OFFSET - step / 2.0;
            else
                residue = 0.0;

            position = position + 1;
            if (runs > 0)
                run_length[runs - 1] = position;
        end else begin
            // With the input on a sub-ADC threshold, either decision can come.
            position = 0;
            residue  = MIDSCALE + OFFSET + (($random(seed) & 1) ? 4096.0 : -4096.0);
        end

        if (sigma > 0.0)
            residue = residue + sigma * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;

        code = 'x;
        #(WORD_FROM);
        code = quantize(residue);
        #(WORD_TO - WORD_FROM);
        code = 'x;
    end

endmodule
