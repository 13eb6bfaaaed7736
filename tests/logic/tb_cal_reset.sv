// -----------------------------------------------------------------------------
// tb_cal_reset.sv      reset values and unknown outputs in Icarus
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_cal_reset;

    localparam int         WAIT_DEFAULT = 32;
    localparam int         SYNC_EDGES   = 2;
    localparam int         TRIALS       = 6;
    localparam logic [5:0] CODE_ZERO    = 6'b000111;

    `include "checks.svh"

    logic        clk     = 1'b0;
    logic        running = 1'b0;
    logic        rst_n   = 1'b1;
    logic        pd      = 1'b0;
    logic [3:0]  avg     = 4'd0;
    logic [13:0] code;
    logic [5:0]  trim;
    logic        force_dac;
    logic [5:0]  fcode;
    logic        done;
    logic        err;

    // CLK high is track
    always #50 if (running) clk = ~clk;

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

    stage_harness stage (
        .clk       (clk),
        .pd        (pd),
        .trim      (trim),
        .force_dac (force_dac),
        .fcode     (fcode),
        .shift     (0.0),
        .code      (code)
    );

    // -------------------------------------------------------------------------
    // Output watch
    // -------------------------------------------------------------------------

    // Every output is sampled at both clock edges and on any change from the
    // first assertion of reset to the end of the run. Icarus 13 gives a wrong
    // $isunknown on a concatenation, so the outputs are gathered in a vector.
    logic [14:0] outputs;
    assign outputs = {trim, force_dac, fcode, done, err};

    bit  watching      = 1'b0;
    int  x_outputs     = 0;
    int  reset_errors  = 0;
    int  edge_count    = 0;
    int  force_edge    = -1;

    function automatic bit at_reset_values();
        return trim === 6'd32 && force_dac === 1'b0 && fcode === CODE_ZERO && done === 1'b0
            && err === 1'b0;
    endfunction

    task automatic sample(string where);
        if (!watching)
            return;
        if ($isunknown(outputs)) begin
            if (x_outputs < 8)
                $display("unknown output at %0d ns (%s): trim %b force %b fcode %b done %b err %b",
                         $time, where, trim, force_dac, fcode, done, err);
            x_outputs = x_outputs + 1;
        end
        if (rst_n === 1'b0 && !at_reset_values())
            reset_errors = reset_errors + 1;
    endtask

    always @(posedge clk) begin
        edge_count = edge_count + 1;
        #1 sample("rising edge");
    end

    always @(negedge clk) #1 sample("falling edge");

    always @(outputs) #0 sample("change");

    always @(posedge force_dac) if (rst_n) force_edge = edge_count;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic release_reset();
        @(posedge clk);
        #30;
        edge_count = 0;
        force_edge = -1;
        rst_n      = 1'b1;
    endtask

    task automatic reset_at(int offset_ns, string name);
        @(posedge clk);
        #(offset_ns);
        rst_n = 1'b0;
        #1;
        check({name, " immediate"}, at_reset_values(),
              $sformatf("1 ns after reset: trim %b force %b fcode %b done %b err %b",
                        trim, force_dac, fcode, done, err));
        repeat (3) @(posedge clk);
    endtask

    // PD changes 1 ns after a rising edge, as a pin synchronous to CLK
    task automatic set_pd(logic level);
        @(posedge clk);
        #1 pd = level;
    endtask

    task automatic finish_search(string name, int pairs, int expected, bit flagged = 1'b0,
                                 int force_expected = WAIT_DEFAULT + SYNC_EDGES + 1);
        int limit;

        limit = force_expected + TRIALS * (2 * pairs + 1) + 20;
        while (done !== 1'b1 && edge_count < limit)
            @(posedge clk);
        #1;
        check({name, " result"},
              done === 1'b1 && trim === 6'(expected) && err === flagged
                  && force_edge == force_expected,
              $sformatf("trim %0d done %b err %b force at edge %0d, expected trim %0d err %b force at %0d",
                        trim, done, err, force_edge, expected, flagged, force_expected));
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        int fall_edge;

        read_misses();
        stage.set_stage(21.3, 0.0, 1);

        // Asynchronous assertion with the clock stopped and PD high
        pd = 1'b1;
        #5 rst_n = 1'b0;
        #1 watching = 1'b1;
        check("reset without clock", at_reset_values(),
              $sformatf("trim %b force %b fcode %b done %b err %b", trim, force_dac, fcode, done, err));

        // Reset held over running clock while PD toggles, then a whole search
        #4 running = 1'b1;
        repeat (2) @(posedge clk);
        set_pd(1'b0);
        set_pd(1'b1);
        set_pd(1'b0);
        release_reset();
        finish_search("first search", 1, 21);

        // Reset inside the search, once in phi1 and once in phi2
        reset_at(10, "done to reset");
        release_reset();
        repeat (WAIT_DEFAULT + SYNC_EDGES + 8) @(posedge clk);
        reset_at(37, "mid-search in phi1");
        release_reset();
        repeat (WAIT_DEFAULT + SYNC_EDGES + 12) @(posedge clk);
        reset_at(71, "mid-search in phi2");
        release_reset();
        finish_search("search after reset", 1, 21);

        // Reset released with PD high, so the search waits for the fall of PD
        reset_at(20, "done to reset, then pd");
        set_pd(1'b1);
        release_reset();
        repeat (12) @(posedge clk);
        #1;
        check("pd over reset release", at_reset_values() && force_edge == -1,
              $sformatf("after 12 edges with PD high: trim %b force %b fcode %b done %b err %b",
                        trim, force_dac, fcode, done, err));
        set_pd(1'b0);
        fall_edge = edge_count;
        finish_search("search after pd in reset", 1, 21, 1'b0, fall_edge + 1 + WAIT_DEFAULT + 1);

        // Reset asserted in power-down, mid-search and after done
        reset_at(20, "done to reset again");
        release_reset();
        repeat (WAIT_DEFAULT + SYNC_EDGES + 5) @(posedge clk);
        set_pd(1'b1);
        repeat (2) @(posedge clk);
        reset_at(15, "reset in pd mid-search");
        release_reset();
        repeat (5) @(posedge clk);
        set_pd(1'b0);
        fall_edge = edge_count;
        finish_search("search after reset in pd", 1, 21, 1'b0, fall_edge + 1 + WAIT_DEFAULT + 1);
        set_pd(1'b1);
        reset_at(60, "reset in pd after done");
        set_pd(1'b0);

        // Error flag cleared by reset
        stage.set_stage(-3.0, 0.0, 1);
        release_reset();
        finish_search("flagged search", 1, 32, 1'b1);
        reset_at(25, "err to reset");
        stage.set_stage(21.3, 0.0, 1);
        release_reset();
        finish_search("search after err", 1, 21);

        // Reset inside an average, so a partial sum must be dropped
        stage.set_stage(42.7, 0.0, 1);
        reset_at(20, "averaging");
        avg = 4'd4;
        release_reset();
        repeat (WAIT_DEFAULT + SYNC_EDGES + 1 + 2 * 33 + 11) @(posedge clk);
        reset_at(63, "mid-average");
        release_reset();
        finish_search("averaged search after reset", 16, 43);

        check("reset values held", reset_errors == 0,
              $sformatf("%0d samples off the reset values while RST_N was low", reset_errors));
        check("no unknown output", x_outputs == 0,
              $sformatf("%0d samples with an unknown output", x_outputs));

        $display("x_outputs = %0d", x_outputs);
        report("tb_cal_reset");
        $finish;
    end

    initial begin
        #5ms;
        $display("FAIL watchdog: tb_cal_reset did not finish");
        $finish;
    end

endmodule
