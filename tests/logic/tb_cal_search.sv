// -----------------------------------------------------------------------------
// tb_cal_search.sv      trim search against the stage model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_cal_search;

    localparam int         WAIT_DEFAULT = 32;
    localparam int         SYNC_EDGES   = 2;
    localparam int         TRIALS       = 6;
    localparam int         MAX_RUNS     = 16;
    localparam logic [5:0] CODE_ZERO    = 6'b000111;
    localparam logic [5:0] CODE_PLUS    = 6'b001111;

    `include "checks.svh"

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  avg   = 4'd0;
    logic [13:0] code;
    logic [5:0]  trim;
    logic        force_dac;
    logic [5:0]  fcode;
    logic        done;
    logic        err;
    real         shift = 0.0;

    // CLK high is track
    always #50 clk = ~clk;

    // WAIT is left at its default on purpose
    cal_logic dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pd        (1'b0),
        .avg       (avg),
        .code      (code),
        .trim      (trim),
        .force_dac (force_dac),
        .fcode     (fcode),
        .done      (done),
        .err       (err)
    );

    stage_harness stage (
        .clk       (clk),
        .pd        (1'b0),
        .trim      (trim),
        .force_dac (force_dac),
        .fcode     (fcode),
        .shift     (shift),
        .code      (code)
    );

    // -------------------------------------------------------------------------
    // Forced conversions and input
    // -------------------------------------------------------------------------

    // A run is a stretch of forced conversions at one trim code. Offset moves
    // the input for the whole case, in back-end codes at the residue.
    real        dither = 0.0;
    real        input_offset = 0.0;
    int         runs;
    int         run_length [MAX_RUNS];
    logic [5:0] run_trim   [MAX_RUNS];
    int         pattern_errors;
    int         position;

    task automatic clear_runs();
        runs           = 0;
        pattern_errors = 0;
        position       = 0;
        for (int i = 0; i < MAX_RUNS; i++) begin
            run_length[i] = 0;
            run_trim[i]   = '0;
        end
    endtask

    initial clear_runs();

    // The controls set at a rise of CLK are latched by the model at the next
    // fall, so the conversion is booked and its input placed 1 ns after the
    // rise. Dither moves the D = 0 residue by +dither codes on even pairs of a
    // run and by -dither on odd ones, through the input.
    always @(posedge clk) begin : next_conversion
        int pair;

        #1;
        shift = input_offset;
        if (force_dac === 1'b1) begin
            if (runs == 0 || trim !== run_trim[runs - 1] || position == 0) begin
                if (runs < MAX_RUNS) begin
                    run_trim[runs] = trim;
                    runs = runs + 1;
                end
                position = 0;
            end
            if (fcode !== (position[0] ? CODE_PLUS : CODE_ZERO))
                pattern_errors = pattern_errors + 1;

            pair = position / 2;
            if (fcode === CODE_ZERO)
                shift = input_offset + ((pair % 2 == 1) ? -dither : dither);

            position = position + 1;
            if (runs > 0)
                run_length[runs - 1] = position;
        end else begin
            position = 0;
        end
    end

    // -------------------------------------------------------------------------
    // Edge bookkeeping
    // -------------------------------------------------------------------------

    int  edge_count;
    int  force_edge;
    int  release_edge;
    int  done_edge;
    int  err_edge;
    int  off_edge_changes;
    time last_rise;

    always @(posedge clk) begin
        last_rise  = $time;
        edge_count = edge_count + 1;
    end

    always @(posedge force_dac) if (rst_n) force_edge   = edge_count;
    always @(negedge force_dac) if (rst_n) release_edge = edge_count;
    always @(posedge done)      if (rst_n) done_edge    = edge_count;
    always @(posedge err)       if (rst_n) err_edge     = edge_count;

    always @(trim or force_dac or fcode or done or err)
        if (rst_n === 1'b1 && $time != last_rise)
            off_edge_changes = off_edge_changes + 1;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    // residue offset in back-end codes
    real residue_offset = 37.0;

    // A flagged search ends with err, done and the reset code, and its last
    // trial shows where the search itself would have ended.
    task automatic search_case(string name, real balance, int avg_pins, real sigma,
                               real dither_codes, real offset_codes, int seed,
                               int expected, bit flagged, int last_trial);
        int         pairs;
        int         limit;
        int         length_errors;
        logic [5:0] final_trim;
        bit         held;

        pairs = 1 << ((avg_pins > 8) ? 8 : avg_pins);
        limit = WAIT_DEFAULT + SYNC_EDGES + 1 + TRIALS * (2 * pairs + 1) + 20;

        // Reset and settings
        @(negedge clk);
        #10 rst_n = 1'b0;
        avg          = 4'(avg_pins);
        dither       = dither_codes;
        input_offset = offset_codes;
        stage.set_stage(balance, sigma, seed);
        stage.model.offset = residue_offset * stage.VR / 8192.0;
        repeat (3) @(posedge clk);
        clear_runs();
        #30;
        edge_count       = 0;
        force_edge       = -1;
        release_edge     = -1;
        done_edge        = -1;
        err_edge         = -1;
        off_edge_changes = 0;
        rst_n            = 1'b1;

        // Search
        while (done !== 1'b1 && edge_count < limit)
            @(posedge clk);
        final_trim = trim;
        held = 1'b1;
        repeat (10) begin
            @(posedge clk);
            #1;
            if (trim !== final_trim || done !== 1'b1 || force_dac !== 1'b0 || err !== flagged)
                held = 1'b0;
        end

        // Result
        check({name, " result"}, done === 1'b1 && final_trim == 6'(expected) && err === flagged,
              $sformatf("balance %.2f avg %0d offset %.0f gave trim %0d (done %b err %b), expected %0d (err %b)",
                        balance, avg_pins, offset_codes, final_trim, done, err, expected, flagged));
        if (flagged)
            check({name, " last trial"}, runs == TRIALS && run_trim[TRIALS - 1] == 6'(last_trial),
                  $sformatf("%0d runs, last at trim %0d, expected %0d runs, last at %0d",
                            runs, run_trim[runs - 1], TRIALS, last_trial));

        // Conversions
        length_errors = 0;
        for (int i = 0; i < TRIALS; i++)
            if (run_length[i] != 2 * pairs + 1)
                length_errors = length_errors + 1;
        check({name, " conversions"},
              runs == TRIALS && length_errors == 0 && pattern_errors == 0
                  && run_trim[0] == 6'd32,
              $sformatf("%0d runs, first %0d long at trim %0d, %0d runs of wrong length, %0d codes out of order (expected %0d runs of %0d)",
                        runs, run_length[0], run_trim[0], length_errors,
                        pattern_errors, TRIALS, 2 * pairs + 1));

        // Timing
        check({name, " timing"},
              force_edge == WAIT_DEFAULT + SYNC_EDGES + 1
                  && done_edge == force_edge + TRIALS * (2 * pairs + 1)
                  && release_edge == done_edge && err_edge == (flagged ? done_edge : -1)
                  && off_edge_changes == 0 && held,
              $sformatf("force at edge %0d, done at %0d, force off at %0d, err at %0d, %0d changes off the rising edge, held %b",
                        force_edge, done_edge, release_edge, err_edge, off_edge_changes, held));
    endtask

    task automatic run_case(string name, real balance, int avg_pins, real sigma,
                            real dither_codes, int seed, int expected);
        search_case(name, balance, avg_pins, sigma, dither_codes, 0.0, seed, expected, 1'b0, 0);
    endtask

    task automatic flag_case(string name, real balance, real offset_codes, int last_trial);
        search_case(name, balance, 0, 0.0, 0.0, offset_codes, 1, 32, 1'b1, last_trial);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        read_misses();

        // Balance between codes, one pair per comparison
        run_case("b31.3",     31.3, 0, 0.0, 0.0, 1, 31);
        run_case("b31.7",     31.7, 0, 0.0, 0.0, 1, 32);
        run_case("b32.0",     32.0, 0, 0.0, 0.0, 1, 32);
        run_case("b5.3",       5.3, 0, 0.0, 0.0, 1, 5);
        run_case("b5.7",       5.7, 0, 0.0, 0.0, 1, 6);
        run_case("b16.4",     16.4, 0, 0.0, 0.0, 1, 16);
        run_case("b16.6",     16.6, 0, 0.0, 0.0, 1, 17);
        run_case("b47.2",     47.2, 0, 0.0, 0.0, 1, 47);
        run_case("b60.4",     60.4, 0, 0.0, 0.0, 1, 60);
        run_case("b60.6",     60.6, 0, 0.0, 0.0, 1, 61);
        run_case("b0.7",       0.7, 0, 0.0, 0.0, 1, 1);
        run_case("b62.3",     62.3, 0, 0.0, 0.0, 1, 62);

        // Half a code of residue offset, so that each word truncates apart
        residue_offset = 37.5;
        run_case("b16.6h",    16.6, 0, 0.0, 0.0, 1, 17);
        run_case("b60.6h",    60.6, 0, 0.0, 0.0, 1, 61);
        residue_offset = 37.0;

        // Searches that end at code 0 or 63 give err and the reset code
        flag_case("b0.2",       0.2,     0.0,  1);
        flag_case("b62.9",     62.9,     0.0, 63);
        flag_case("below",     -3.0,     0.0,  1);
        flag_case("above",     66.0,     0.0, 63);

        // Input far from VR/8, so the words of D = 0 or of D = +1 clip
        flag_case("far above", 31.0,  8192.0,  1);
        flag_case("far below", 31.0, -8192.0,  1);

        // One word at a rail in the first trial only, the search ending at 50
        flag_case("rail high", 50.0,  3950.0, 51);
        flag_case("rail low",  50.0, -4020.0, 51);

        // Averaging with seeded noise
        run_case("avg0n20.0", 20.0, 0, 0.3, 0.0, 11, 20);
        run_case("avg0n43.1", 43.1, 0, 0.3, 0.0, 12, 43);
        run_case("avg4n44.25",44.25, 4, 1.0, 0.0, 21, 44);
        run_case("avg4n9.75",  9.75, 4, 1.0, 0.0, 22, 10);
        run_case("avg8n38.2", 38.2, 8, 4.0, 0.0, 31, 38);
        run_case("avg8n12.8", 12.8, 8, 4.0, 0.0, 32, 13);

        // A step offset that cancels only over the whole count
        run_case("avg4d27.3", 27.3, 4, 0.0, 48.0, 41, 27);
        run_case("avg8d50.7", 50.7, 8, 0.0, 48.0, 42, 51);

        // Counts above 8 act as 8
        run_case("avg12n3.3",  3.3, 12, 2.0, 0.0, 51, 3);
        run_case("avg15b58.7", 58.7, 15, 0.0, 0.0, 52, 59);

        report("tb_cal_search");
        $finish;
    end

    initial begin
        #50ms;
        $display("FAIL watchdog: tb_cal_search did not finish");
        $finish;
    end

endmodule
