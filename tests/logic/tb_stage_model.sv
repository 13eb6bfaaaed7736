// -----------------------------------------------------------------------------
// tb_stage_model.sv      stage model power-down, wake-up and clip
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_stage_model;

    localparam real VR   = 0.8;
    localparam real CLIP = 1.1;

    `include "checks.svh"

    logic       clk   = 1'b0;
    logic       pd    = 1'b0;
    real        vin   = 0.0;
    logic [5:0] trim  = 6'd32;
    logic [5:0] fcode = 6'b000111;
    logic [5:0] thermometer;
    real        residue;

    // CLK high is track
    always #50 clk = ~clk;

    stage_model model (
        .clk         (clk),
        .pd          (pd),
        .vin         (vin),
        .trim        (trim),
        .force_dac   (1'b1),
        .fcode       (fcode),
        .thermometer (thermometer),
        .residue     (residue)
    );

    // -------------------------------------------------------------------------
    // Conversions
    // -------------------------------------------------------------------------

    // Gain of exactly one, no offset or noise, and settling complete, so a
    // conversion at D = 0 gives 4 vin.
    task automatic set_model(int wake);
        model.vr = VR;
        for (int k = 0; k < 6; k++)
            model.threshold[k] = (2 * k - 5) * VR / 8.0;
        for (int c = 0; c < 64; c++)
            model.gain[c] = 1.0;
        model.offset = 0.0;
        model.tau    = 1.0;
        model.slew   = 1.0;
        model.hold   = 47.0;
        model.noise  = 0.0;
        model.clip   = CLIP;
        model.wake   = wake;
        model.seed   = 1;
        model.loaded = 1'b1;
    endtask

    // Called at a rising edge. Input and PD change 1 ns later, and the
    // residue is read at the next rising edge, after the one conversion at
    // the fall between.
    task automatic convert(real level, logic power_down, output real value);
        #1;
        vin = level;
        pd  = power_down;
        @(posedge clk);
        value = residue;
    endtask

    function automatic bit near(real value, real expected);
        return value > expected - 1e-9 && value < expected + 1e-9;
    endfunction

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        real value;
        int  zeros;
        int  wrong;

        read_misses();
        set_model(5);
        @(posedge clk);

        // Clip both ways, none inside the swing
        convert(0.1, 1'b0, value);
        check("model in range", near(value, 0.4), $sformatf("residue %.6f V, expected 0.4 V", value));
        convert(0.3, 1'b0, value);
        check("model clip high", near(value, CLIP), $sformatf("residue %.6f V, expected %.3f V", value, CLIP));
        convert(-0.3, 1'b0, value);
        check("model clip low", near(value, -CLIP), $sformatf("residue %.6f V, expected %.3f V", value, -CLIP));

        // Zero residue in power-down, and also for an unknown PD
        zeros = 0;
        for (int k = 0; k < 4; k++) begin
            convert(0.1, 1'b1, value);
            if (near(value, 0.0))
                zeros = zeros + 1;
        end
        check("model pd residue", zeros == 4, $sformatf("%0d of 4 conversions in power-down at zero", zeros));
        convert(0.1, 1'bx, value);
        check("model unknown pd", near(value, 0.0), $sformatf("residue %.6f V with PD unknown", value));

        // The first five conversions after the fall of PD are not valid
        wrong = 0;
        for (int k = 0; k < 5; k++) begin
            convert(0.1, 1'b0, value);
            if (near(value, 0.0))
                wrong = wrong + 1;
        end
        convert(0.1, 1'b0, value);
        check("model wake", wrong == 5 && near(value, 0.4),
              $sformatf("%0d of 5 wake conversions at zero, then %.6f V (expected 0.4 V)", wrong, value));

        // No wake conversions at all
        set_model(0);
        convert(0.1, 1'b1, value);
        convert(0.1, 1'b0, value);
        check("model wake zero", near(value, 0.4), $sformatf("first conversion %.6f V, expected 0.4 V", value));

        report("tb_stage_model");
        $finish;
    end

    initial begin
        #1ms;
        $display("FAIL watchdog: tb_stage_model did not finish");
        $finish;
    end

endmodule
