// -----------------------------------------------------------------------------
// tb_cal_power.sv      power-down during and after the trim search
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_cal_power;

    localparam int         WAIT_DEFAULT = 32;
    localparam int         SYNC_EDGES   = 2;
    localparam int         TRIALS       = 6;
    localparam logic [5:0] CODE_ZERO    = 6'b000111;

    `include "checks.svh"

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd    = 1'b0;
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

    cal_logic dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pd        (pd),
        .avg       (avg),
        .code      (code),
        .trim      (trim),
        .force_dac (force_dac),
        .fcode     (fcode),
        .done      (done),
        .err       (err)
    );

    // The model sees the same PD, so its residue is zero in power-down and
    // for its wake conversions after.
    stage_harness stage (
        .clk       (clk),
        .pd        (pd),
        .trim      (trim),
        .force_dac (force_dac),
        .fcode     (fcode),
        .shift     (shift),
        .code      (code)
    );

    // -------------------------------------------------------------------------
    // Edge bookkeeping
    // -------------------------------------------------------------------------

    logic [14:0] outputs;
    assign outputs = {trim, force_dac, fcode, done, err};

    int edge_count;
    int force_edge;
    int done_edge;
    int force_rises;

    always @(posedge clk) edge_count = edge_count + 1;

    always @(posedge force_dac) if (rst_n) begin
        force_edge  = edge_count;
        force_rises = force_rises + 1;
    end
    always @(posedge done) if (rst_n) done_edge = edge_count;

    function automatic bit at_start_values();
        return trim === 6'd32 && force_dac === 1'b0 && fcode === CODE_ZERO && done === 1'b0
            && err === 1'b0;
    endfunction

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    task automatic start(real balance, int avg_pins);
        @(negedge clk);
        #10 rst_n = 1'b0;
        pd    = 1'b0;
        shift = 0.0;
        avg   = 4'(avg_pins);
        stage.set_stage(balance, 0.0, 1);
        repeat (3) @(posedge clk);
        #30;
        edge_count  = 0;
        force_edge  = -1;
        done_edge   = -1;
        force_rises = 0;
        rst_n       = 1'b1;
    endtask

    // PD rises 1 ns after edge pd_edge and falls 1 ns after edge pd_edge +
    // cycles, so the edges from pd_edge + 1 to pd_edge + cycles see it high.
    // The outputs must hold through them. A search caught before done starts
    // again at the next edge with the reset code, and FORCE rises WAIT + 1
    // edges later. A search already done is left alone.
    task automatic power_case(string name, real balance, int avg_pins, int pd_edge, int cycles,
                              int expected, bit flagged = 1'b0, real far_until_pd = 0.0);
        logic [14:0] held_values;
        bit          finished;
        int          held_errors;
        int          restart_edge;
        int          pairs;
        int          limit;
        int          rises;

        pairs = 1 << avg_pins;
        start(balance, avg_pins);
        shift = far_until_pd;

        while (edge_count < pd_edge)
            @(posedge clk);
        #1;
        held_values = outputs;
        finished    = done;
        rises       = force_rises;
        pd          = 1'b1;

        held_errors = 0;
        repeat (cycles) begin
            @(posedge clk);
            #1;
            if (outputs !== held_values)
                held_errors = held_errors + 1;
        end
        pd    = 1'b0;
        shift = 0.0;
        check({name, " held"}, held_errors == 0 && force_rises == rises,
              $sformatf("%0d of %0d edges in power-down moved the outputs from %b", held_errors,
                        cycles, held_values));

        @(posedge clk);
        #1;
        restart_edge = edge_count;
        if (finished) begin
            repeat (WAIT_DEFAULT + TRIALS * (2 * pairs + 1) + 10) begin
                @(posedge clk);
                #1;
                if (outputs !== held_values)
                    held_errors = held_errors + 1;
            end
            check({name, " kept"}, held_errors == 0 && force_rises == rises
                      && trim === 6'(expected) && done === 1'b1 && err === flagged,
                  $sformatf("%0d edges after power-down moved the outputs from %b, FORCE rose %0d times, trim %0d err %b (expected %0d err %b)",
                            held_errors, held_values, force_rises - rises, trim, err, expected, flagged));
            return;
        end

        check({name, " restart"}, at_start_values(),
              $sformatf("edge %0d after power-down: trim %0d force %b fcode %b done %b err %b",
                        restart_edge, trim, force_dac, fcode, done, err));

        limit = restart_edge + WAIT_DEFAULT + 1 + TRIALS * (2 * pairs + 1) + 20;
        while (done !== 1'b1 && edge_count < limit)
            @(posedge clk);
        #1;
        check({name, " result"},
              done === 1'b1 && trim === 6'(expected) && err === flagged
                  && force_edge == restart_edge + WAIT_DEFAULT + 1
                  && done_edge == force_edge + TRIALS * (2 * pairs + 1),
              $sformatf("trim %0d done %b err %b, force at edge %0d, done at %0d; expected trim %0d err %b, force at %0d, done at %0d",
                        trim, done, err, force_edge, done_edge, expected, flagged,
                        restart_edge + WAIT_DEFAULT + 1,
                        restart_edge + WAIT_DEFAULT + 1 + TRIALS * (2 * pairs + 1)));
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // With one pair a comparison FORCE rises at edge 35, the first trial
    // decides at edge 38, and done rises at edge 53.
    initial begin
        read_misses();

        // During the settling wait, and across the first forced conversion
        power_case("pd in wait",           21.3, 0, 10,   5, 21);
        power_case("pd at first force",    21.3, 0, 34,   3, 21);

        // Inside a comparison, after a decision and before done
        power_case("pd mid-pair",          21.3, 0, 36,   4, 21);
        power_case("pd after a decision",  21.3, 0, 38,   3, 21);
        power_case("pd before done",       21.3, 0, 52,   2, 21);
        power_case("pd one cycle",         44.6, 0, 41,   1, 45);
        power_case("pd long",              44.6, 0, 44, 150, 45);

        // Inside an average of 16 pairs, so the partial sum must be dropped
        power_case("pd mid-average",       42.7, 4, 55,   6, 43);

        // Words at the rail before power-down, none after
        power_case("pd clears rail",       21.3, 0, 40,   4, 21, 1'b0, 8192.0);

        // After done, with and without err
        power_case("pd after done",        21.3, 0, 60,  10, 21);
        power_case("pd after done, err",   -3.0, 0, 60,  10, 32, 1'b1);

        report("tb_cal_power");
        $finish;
    end

    initial begin
        #20ms;
        $display("FAIL watchdog: tb_cal_power did not finish");
        $finish;
    end

endmodule
