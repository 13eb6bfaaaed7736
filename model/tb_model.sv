// -----------------------------------------------------------------------------
// tb_model.sv      calibration, ramp and sine record on the stage model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_model;

    localparam real PI = 3.14159265358979;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic [3:0]  avg = 4'd0;
    real         vin = 0.0;
    logic [13:0] code;
    logic [5:0]  trim;
    logic        force_dac;
    logic [5:0]  fcode;
    logic        done;
    logic        err;
    logic [5:0]  thermometer;
    real         residue;

    logic        calibrating = 1'b1;
    logic [5:0]  fixed_trim = 6'd32;

    // CLK high is track
    always #50 clk = ~clk;

    stage_model stage (
        .clk         (clk),
        .pd          (1'b0),
        .vin         (vin),
        .trim        (calibrating ? trim : fixed_trim),
        .force_dac   (calibrating ? force_dac : 1'b0),
        .fcode       (fcode),
        .thermometer (thermometer),
        .residue     (residue)
    );

    backend quantizer (
        .clk     (clk),
        .residue (residue),
        .span    (stage.vr),
        .code    (code)
    );

    cal_logic logic_core (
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

    // -------------------------------------------------------------------------
    // Runs
    // -------------------------------------------------------------------------

    string  params;
    string  mode;
    string  out;
    integer file;
    integer seeds;
    integer first_seed;
    integer points;
    integer bin;
    real    amplitude;
    integer pairs_log2;
    integer limit;
    integer cycles;

    // One calibration from reset, with the input at VR/8
    task automatic calibrate(input integer seed, output integer result, output integer used);
        calibrating = 1'b1;
        stage.seed  = seed;
        vin         = stage.vr / 8.0;
        rst_n       = 1'b0;
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b1;
        used = 0;
        while (done !== 1'b1 && used < limit) begin
            @(posedge clk);
            used = used + 1;
        end
        result = (done === 1'b1) ? int'(trim) : -1;
    endtask

    // One conversion at a fixed trim, entered in track. The residue is read
    // at the next rise of CLK, where the next stage has sampled it.
    task automatic convert(input integer trim_code, input real level, output integer decision,
                           output real value);
        calibrating = 1'b0;
        fixed_trim  = 6'(trim_code);
        vin         = level;
        @(negedge clk);
        @(posedge clk);
        decision = $countones(thermometer) - 3;
        value    = residue;
    endtask

    initial begin
        integer result;
        integer used;
        integer decision;
        real    value;
        real    level;

        if (!$value$plusargs("params=%s", params))
            $fatal(1, "tb_model: +params=FILE is required");
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "tb_model: +mode=cal|ramp|sine is required");
        if (!$value$plusargs("out=%s", out))
            $fatal(1, "tb_model: +out=FILE is required");
        if (!$value$plusargs("avg=%d", pairs_log2))
            pairs_log2 = 0;
        if (!$value$plusargs("seeds=%d", seeds))
            seeds = 1;
        if (!$value$plusargs("seed=%d", first_seed))
            first_seed = 1;

        stage.load(params);
        avg   = 4'(pairs_log2);
        limit = 100 + 6 * (2 * (1 << ((pairs_log2 > 8) ? 8 : pairs_log2)) + 1);
        file  = $fopen(out, "w");
        if (file == 0)
            $fatal(1, "tb_model: cannot write %s", out);

        if (mode == "cal") begin
            $fdisplay(file, "seed trim err cycles");
            for (int seed = first_seed; seed < first_seed + seeds; seed++) begin
                calibrate(seed, result, used);
                $fdisplay(file, "%0d %0d %0d %0d", seed, result, (err === 1'b1) ? 1 : 0, used);
            end

        // Every trim code, without noise, for the gain against code
        end else if (mode == "ramp") begin
            stage.noise = 0.0;
            $fdisplay(file, "trim vin decision residue");
            for (int trim_code = 0; trim_code < 64; trim_code++)
                for (int k = 0; k < 64; k++) begin
                    level = -stage.vr + 2.0 * stage.vr * k / 63.0;
                    convert(trim_code, level, decision, value);
                    $fdisplay(file, "%0d %.9e %0d %.9e", trim_code, level, decision, value);
                end

        end else if (mode == "sine") begin
            if (!$value$plusargs("trim=%d", result))
                $fatal(1, "tb_model: +trim=CODE is required for a sine record");
            if (!$value$plusargs("points=%d", points))
                $fatal(1, "tb_model: +points=N is required for a sine record");
            if (!$value$plusargs("bin=%d", bin))
                $fatal(1, "tb_model: +bin=K is required for a sine record");
            if (!$value$plusargs("amplitude=%f", amplitude))
                $fatal(1, "tb_model: +amplitude=V is required for a sine record");
            stage.seed = first_seed;
            $fdisplay(file, "vin decision residue");
            for (int k = 0; k < points; k++) begin
                level = amplitude * $sin(2.0 * PI * bin * k / points);
                convert(result, level, decision, value);
                $fdisplay(file, "%.9e %0d %.9e", level, decision, value);
            end

        end else begin
            $fatal(1, "tb_model: unknown mode %s", mode);
        end

        $fclose(file);
        $display("END tb_model %s", mode);
        $finish;
    end

endmodule
