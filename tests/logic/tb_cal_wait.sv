// -----------------------------------------------------------------------------
// tb_cal_wait.sv      settling wait set by the WAIT parameter
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_cal_wait;

    localparam int SYNC_EDGES = 2;
    localparam int TRIALS     = 6;
    localparam int AVG        = 1;
    localparam int PAIRS      = 1 << AVG;
    localparam int UNITS      = 3;

    `include "checks.svh"

    logic clk   = 1'b0;
    logic rst_n = 1'b1;

    // CLK high is track
    always #50 clk = ~clk;

    int edge_count = 0;

    always @(posedge clk) edge_count = edge_count + 1;

    // -------------------------------------------------------------------------
    // One logic block and stage model for each wait
    // -------------------------------------------------------------------------

    int force_edge [UNITS];
    int done_edge  [UNITS];

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        localparam int WAIT = (unit == 0) ? 0 : (unit == 1) ? 21 : 40;

        logic [13:0] code;
        logic [5:0]  trim;
        logic        force_dac;
        logic [5:0]  fcode;
        logic        done;
        logic        err;

        cal_logic #(.WAIT(WAIT)) dut (
            .clk       (clk),
            .rst_n     (rst_n),
            .pd        (1'b0),
            .avg       (4'(AVG)),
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
            .shift     (0.0),
            .code      (code)
        );

        always @(posedge force_dac) if (rst_n) force_edge[unit] = edge_count;
        always @(posedge done)      if (rst_n) done_edge[unit]  = edge_count;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    initial begin
        read_misses();
        units[0].stage.set_stage(10.2, 0.0, 1);
        units[1].stage.set_stage(33.8, 0.0, 1);
        units[2].stage.set_stage(55.1, 0.0, 1);
        for (int unit = 0; unit < UNITS; unit++) begin
            force_edge[unit] = -1;
            done_edge[unit]  = -1;
        end

        #20 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #30;
        edge_count = 0;
        rst_n      = 1'b1;
        repeat (40 + SYNC_EDGES + TRIALS * (2 * PAIRS + 1) + 10) @(posedge clk);
        #1;

        check("wait0",  force_edge[0] == 0 + SYNC_EDGES + 1
                        && done_edge[0] == force_edge[0] + TRIALS * (2 * PAIRS + 1)
                        && units[0].trim == 6'd10,
              $sformatf("force at edge %0d, done at %0d, trim %0d", force_edge[0], done_edge[0],
                        units[0].trim));
        check("wait21", force_edge[1] == 21 + SYNC_EDGES + 1
                        && done_edge[1] == force_edge[1] + TRIALS * (2 * PAIRS + 1)
                        && units[1].trim == 6'd34,
              $sformatf("force at edge %0d, done at %0d, trim %0d", force_edge[1], done_edge[1],
                        units[1].trim));
        check("wait40", force_edge[2] == 40 + SYNC_EDGES + 1
                        && done_edge[2] == force_edge[2] + TRIALS * (2 * PAIRS + 1)
                        && units[2].trim == 6'd55,
              $sformatf("force at edge %0d, done at %0d, trim %0d", force_edge[2], done_edge[2],
                        units[2].trim));

        report("tb_cal_wait");
        $finish;
    end

    initial begin
        #1ms;
        $display("FAIL watchdog: tb_cal_wait did not finish");
        $finish;
    end

endmodule
