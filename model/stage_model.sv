// -----------------------------------------------------------------------------
// stage_model.sv      real-number model of the first stage
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module stage_model (
    input  logic        clk,
    input  logic        pd,
    input  real         vin,
    input  logic [5:0]  trim,
    input  logic        force_dac,
    input  logic [5:0]  fcode,
    output logic [5:0]  thermometer,
    output real         residue
);

    // -------------------------------------------------------------------------
    // Parameters of one corner
    // -------------------------------------------------------------------------

    // Every value is loaded from a file written from the block testbenches
    // of one corner. Until then the model does not convert and its
    // thermometer output stays X.
    real    vr;                     // V, VREFP - VREFN at the stage pins
    real    threshold [6];          // V, input at which comparator k trips
    real    gain      [64];         // output per volt of 4 vin - D VR, by trim code
    real    offset;                 // V, residue at zero input and D = 0
    real    tau;                    // ns, small-signal time constant in hold
    real    slew;                   // V/ns, largest rate of the output
    real    hold;                   // ns, from the start of hold to the sample
    real    noise;                  // V rms, referred to the input
    real    clip;                   // V, largest residue either way, differential
    integer wake;                   // conversions after PD falls that are not valid
    integer seed;
    bit     loaded = 1'b0;

    localparam int COUNT = 1 + 6 + 64 + 7;

    task automatic load(input string path);
        integer file;
        integer count;
        integer index;
        string  name;
        real    value;
        int     seen;
        bit     given [COUNT];
        int     slot;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "stage_model: cannot open %s", path);
        seen = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %f\n", name, index, value);
            if (count != 3)
                $fatal(1, "stage_model: line %0d of %s is not 'name index value'", seen + 1, path);
            slot = -1;
            if (name == "vr") begin
                vr   = value;
                slot = 0;
            end else if (name == "threshold" && index >= 0 && index < 6) begin
                threshold[index] = value;
                slot             = 1 + index;
            end else if (name == "gain" && index >= 0 && index < 64) begin
                gain[index] = value;
                slot        = 7 + index;
            end else if (name == "offset") begin
                offset = value;
                slot   = 71;
            end else if (name == "tau") begin
                tau  = value;
                slot = 72;
            end else if (name == "slew") begin
                slew = value;
                slot = 73;
            end else if (name == "hold") begin
                hold = value;
                slot = 74;
            end else if (name == "noise") begin
                noise = value;
                slot  = 75;
            end else if (name == "clip") begin
                if (value <= 0.0)
                    $fatal(1, "stage_model: clip %g in %s is not positive", value, path);
                clip = value;
                slot = 76;
            end else if (name == "wake") begin
                if (value < 0.0 || value != $floor(value))
                    $fatal(1, "stage_model: wake %g in %s is not a count", value, path);
                wake = $rtoi(value);
                slot = 77;
            end
            if (slot < 0)
                $fatal(1, "stage_model: unknown parameter %s %0d in %s", name, index, path);
            if (given[slot])
                $fatal(1, "stage_model: %s %0d appears twice in %s", name, index, path);
            given[slot] = 1'b1;
            seen = seen + 1;
        end
        $fclose(file);
        if (seen != COUNT)
            $fatal(1, "stage_model: %s holds %0d values, expected %0d", path, seen, COUNT);
        loaded = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------

    function automatic int decision(input logic [5:0] levels);
        return $countones(levels) - 3;
    endfunction

    // Output after the hold phase, starting from the reset of track. The
    // output slews while the remaining step exceeds slew * tau, then settles
    // with one pole.
    function automatic real settled(input real target);
        real step;
        real linear;
        real slewing;
        real error;

        step   = (target < 0.0) ? -target : target;
        linear = slew * tau;
        if (step <= linear) begin
            error = step * $exp(-hold / tau);
        end else begin
            slewing = (step - linear) / slew;
            if (slewing >= hold)
                error = step - slew * hold;
            else
                error = linear * $exp(-(hold - slewing) / tau);
        end
        return (target < 0.0) ? target + error : target - error;
    endfunction

    function automatic real gaussian();
        return real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
    endfunction

    // -------------------------------------------------------------------------
    // Conversion
    // -------------------------------------------------------------------------

    // Track ends and the comparators latch at the fall of CLK, where the
    // control latches close too. The residue is the value at the sample
    // instant, hold after the start of hold. It is assigned at the fall of
    // CLK, because nothing reads it before CLK rises.
    real        sampled;
    real        target;
    logic [5:0] levels;
    logic [5:0] held_trim;
    integer     waking = 0;

    initial begin
        thermometer = 'x;
        residue     = 0.0;
    end

    function automatic real clipped(input real value);
        if (value > clip)
            return clip;
        if (value < -clip)
            return -clip;
        return value;
    endfunction

    // An unknown PD counts as power-down. The first wake conversions after
    // PD falls leave the residue at zero, as a stage whose amplifier is not
    // yet biased, while the comparators decide from the first one.
    always @(negedge clk) begin
        if (loaded) begin
            if (pd !== 1'b0) begin
                waking  = wake;
                residue = 0.0;
            end else begin
                sampled   = vin + noise * gaussian();
                held_trim = trim;
                for (int k = 0; k < 6; k++)
                    thermometer[k] = (sampled > threshold[k]);
                levels = (force_dac === 1'b1) ? fcode : thermometer;
                target = gain[held_trim] * (4.0 * sampled - decision(levels) * vr) + offset;
                if (waking > 0) begin
                    waking  = waking - 1;
                    residue = 0.0;
                end else begin
                    residue = clipped(settled(target));
                end
            end
        end
    end

endmodule
