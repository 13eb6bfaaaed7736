// -----------------------------------------------------------------------------
// cal_logic.sv      start-up trim search for the stage gain
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_logic #(
    parameter int WAIT = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [3:0]  avg,
    input  logic [13:0] code,
    output logic [5:0]  trim,
    output logic        force_dac,
    output logic [5:0]  fcode,
    output logic        done,
    output logic        err
);

    // -------------------------------------------------------------------------
    // Constants and state
    // -------------------------------------------------------------------------

    localparam logic [5:0]         CODE_ZERO  = 6'b000111;
    localparam logic [5:0]         CODE_PLUS  = 6'b001111;
    localparam logic [5:0]         TRIM_RESET = 6'd32;
    localparam logic [13:0]        WORD_LOW   = 14'd0;
    localparam logic [13:0]        WORD_HIGH  = 14'd16383;
    localparam logic signed [23:0] TARGET     = 24'sd8188;
    localparam int                 WAIT_BITS  = $clog2(WAIT + 1) + 1;

    typedef enum logic [1:0] {SETTLE, MEASURE, DECIDE, FINISHED} state_t;

    state_t                 state;
    logic [1:0]             reset_sync;
    logic                   reset_n;
    logic                   interrupted;
    logic [WAIT_BITS-1:0]   settle_count;
    logic [3:0]             avg_shift;
    logic [9:0]             slot;
    logic [5:0]             bit_mask;
    logic [13:0]            word;
    logic signed [23:0]     step_sum;
    logic                   rail_seen;

    // Tag of each conversion, one stage per cycle of latency
    logic                   launch_valid, launch_minus;
    logic                   held_valid, held_minus;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Word capture
    // -------------------------------------------------------------------------

    // The next stage holds the residue only through phi1 of the following
    // cycle, so the word is taken at the falling edge, mid-phi1.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            word <= '0;
        else if (!pd)
            word <= code;
    end

    // -------------------------------------------------------------------------
    // Step accumulation and decision
    // -------------------------------------------------------------------------

    logic signed [23:0] word_value;
    logic signed [23:0] sum_next;
    logic               rail_next;
    logic signed [23:0] threshold;
    logic [9:0]         slot_end;
    logic               keep;
    logic [5:0]         result;
    logic               failed;

    always_comb begin
        word_value = signed'({10'd0, word});
        sum_next   = step_sum;
        rail_next  = rail_seen;
        if (held_valid) begin
            sum_next  = held_minus ? step_sum - word_value : step_sum + word_value;
            rail_next = rail_seen || word == WORD_LOW || word == WORD_HIGH;
        end

        threshold = TARGET <<< avg_shift;
        slot_end  = 10'd2 << avg_shift;
        keep      = sum_next > threshold;
        result    = keep ? trim : (trim & ~bit_mask);
        failed    = rail_next || result == 6'd0 || result == 6'd63;
    end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    // While PD is high every register holds. A search that PD caught before
    // its end starts again at the first edge with PD low, as from reset but
    // without the synchroniser, so the settling wait counts from the fall.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= SETTLE;
            interrupted  <= 1'b0;
            settle_count <= '0;
            avg_shift    <= '0;
            slot         <= '0;
            bit_mask     <= 6'b100000;
            step_sum     <= '0;
            rail_seen    <= 1'b0;
            launch_valid <= 1'b0;
            launch_minus <= 1'b0;
            held_valid   <= 1'b0;
            held_minus   <= 1'b0;
            trim         <= TRIM_RESET;
            force_dac    <= 1'b0;
            fcode        <= CODE_ZERO;
            done         <= 1'b0;
            err          <= 1'b0;
        end else if (pd) begin
            if (state != FINISHED)
                interrupted <= 1'b1;
        end else if (interrupted) begin
            state        <= SETTLE;
            interrupted  <= 1'b0;
            settle_count <= '0;
            slot         <= '0;
            bit_mask     <= 6'b100000;
            step_sum     <= '0;
            rail_seen    <= 1'b0;
            launch_valid <= 1'b0;
            launch_minus <= 1'b0;
            held_valid   <= 1'b0;
            held_minus   <= 1'b0;
            trim         <= TRIM_RESET;
            force_dac    <= 1'b0;
            fcode        <= CODE_ZERO;
            done         <= 1'b0;
            err          <= 1'b0;
        end else begin
            held_valid   <= launch_valid;
            held_minus   <= launch_minus;
            launch_valid <= 1'b0;
            launch_minus <= 1'b0;

            if (held_valid) begin
                step_sum  <= sum_next;
                rail_seen <= rail_next;
            end

            case (state)
                SETTLE: begin
                    avg_shift <= (avg > 4'd8) ? 4'd8 : avg;
                    if (settle_count == WAIT_BITS'(WAIT)) begin
                        force_dac    <= 1'b1;
                        fcode        <= CODE_ZERO;
                        launch_valid <= 1'b1;
                        slot         <= 10'd1;
                        state        <= MEASURE;
                    end else begin
                        settle_count <= settle_count + 1'b1;
                    end
                end

                MEASURE: begin
                    if (slot == slot_end) begin
                        // One spare conversion while the last word of the
                        // pair is still in flight; its word is discarded.
                        fcode <= CODE_ZERO;
                        state <= DECIDE;
                    end else begin
                        fcode        <= slot[0] ? CODE_PLUS : CODE_ZERO;
                        launch_valid <= 1'b1;
                        launch_minus <= slot[0];
                        slot         <= slot + 1'b1;
                    end
                end

                // A word at either end of the back-end's range, or a search
                // that runs out of trim, gives the reset code and err.
                DECIDE: begin
                    step_sum <= '0;
                    if (bit_mask[0]) begin
                        trim      <= failed ? TRIM_RESET : result;
                        err       <= failed;
                        force_dac <= 1'b0;
                        done      <= 1'b1;
                        state     <= FINISHED;
                    end else begin
                        trim         <= result | (bit_mask >> 1);
                        bit_mask     <= bit_mask >> 1;
                        fcode        <= CODE_ZERO;
                        launch_valid <= 1'b1;
                        slot         <= 10'd1;
                        state        <= MEASURE;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
