// -----------------------------------------------------------------------------
// sokil_search.sv  band search on div_clk edge counts
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sokil_search #(
    parameter int EDGE_BITS   = 11,
    parameter int TRIAL_LIMIT = 48,   // level trial cycles before the long count
    parameter int LONG_CYCLES = 128,
    parameter int ACCEPT      = 12,   // a preset within this many codes of 32 keeps the band
    parameter int FAIL_MARGIN = 4     // fine LSBs beyond a rail before the search fails
) (
    input  logic                 ref_clk,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic                 abort,
    input  logic [EDGE_BITS-1:0] edges,
    input  logic [7:0]           fscale,
    output logic                 set_band,
    output logic [4:0]           new_band,
    output logic                 done,
    output logic                 fail,
    output logic [5:0]           fine_preset
);

    localparam int         SETTLE       = 2;
    localparam int         ERROR_BITS   = EDGE_BITS + 1;
    localparam int         PRODUCT_BITS = ERROR_BITS + 9;
    localparam logic [2:0] STEP_LONG    = 3'd4;
    localparam logic [4:0] BAND_MID     = 5'd16;
    localparam logic [4:0] BAND_MAX     = 5'd31;

    localparam logic signed [PRODUCT_BITS-1:0] RAW_MID   = PRODUCT_BITS'(32);
    localparam logic signed [PRODUCT_BITS-1:0] RAW_MAX   = PRODUCT_BITS'(63);
    localparam logic signed [PRODUCT_BITS-1:0] RAW_HIGH  = PRODUCT_BITS'(63 + FAIL_MARGIN);
    localparam logic signed [PRODUCT_BITS-1:0] RAW_LOW   = -PRODUCT_BITS'(FAIL_MARGIN);
    localparam logic signed [PRODUCT_BITS-1:0] KEEP_LOW  = PRODUCT_BITS'(32 - ACCEPT);
    localparam logic signed [PRODUCT_BITS-1:0] KEEP_HIGH = PRODUCT_BITS'(32 + ACCEPT);

    logic                 busy;
    logic                 settling;
    logic [2:0]           step;
    logic [7:0]           timer;
    logic [EDGE_BITS-1:0] origin;
    logic [4:0]           band;
    logic                 have_prev;
    logic [4:0]           prev_band;
    logic [5:0]           prev_fine;
    logic                 prev_fast;
    logic [EDGE_BITS-1:0] prev_deviation;

    // -------------------------------------------------------------------------
    // Window count
    // -------------------------------------------------------------------------

    logic                 long_count;
    logic [EDGE_BITS-1:0] measured;
    logic [EDGE_BITS-1:0] target;
    logic                 fast;
    logic [EDGE_BITS-1:0] deviation;
    logic                 ended;
    logic                 undecided;

    // Both edges of div_clk are counted, so the target is two a cycle. A span
    // shorter than n div_clk periods holds at most 2n edges and a longer one
    // at least 2n, whatever the duty cycle, so any other count decides a trial
    // and only a level count waits. A count still level after TRIAL_LIMIT
    // cycles puts the band within 1 % of the target, and the trial then runs
    // on as the long count of that band.
    assign long_count = (step == STEP_LONG);
    assign measured   = edges - origin;
    assign target     = EDGE_BITS'({timer, 1'b0});
    assign fast       = (measured > target);
    assign deviation  = fast ? measured - target : target - measured;
    assign ended      = busy && !settling
        && (long_count ? (timer == 8'(LONG_CYCLES)) : (measured != target));
    assign undecided  = busy && !settling && !long_count && !ended
        && (timer == 8'(TRIAL_LIMIT));

    // -------------------------------------------------------------------------
    // Fine preset from the long count
    // -------------------------------------------------------------------------

    // The long count has 256 edges at the target, so one edge is 0.39 % and
    // fscale gives the fine LSBs for it in quarter LSBs.
    logic signed [ERROR_BITS-1:0]   error;
    logic signed [PRODUCT_BITS-1:0] product;
    logic signed [PRODUCT_BITS-1:0] raw;
    logic [5:0]                     raw_low_bits;
    logic [5:0]                     preset_here;
    logic                           fail_here;
    logic                           kept;

    assign error   = $signed({1'b0, measured}) - $signed(ERROR_BITS'(2 * LONG_CYCLES));
    assign product = PRODUCT_BITS'(error) * $signed({1'b0, fscale});
    assign raw     = RAW_MID - ((product + PRODUCT_BITS'(2)) >>> 2);

    assign raw_low_bits = raw[5:0];
    assign preset_here  = raw[PRODUCT_BITS-1] ? 6'd0 : (raw > RAW_MAX) ? 6'd63 : raw_low_bits;
    assign fail_here    = (band == 5'd0 && raw > RAW_HIGH) || (band == BAND_MAX && raw < RAW_LOW);
    assign kept         = (raw >= KEEP_LOW) && (raw <= KEEP_HIGH);

    // -------------------------------------------------------------------------
    // Next band
    // -------------------------------------------------------------------------

    logic [4:0] bit_mask;
    logic [4:0] next_mask;
    logic       at_end;
    logic       crossed;
    logic       use_prev;
    logic       finish;

    assign bit_mask  = 5'b10000 >> step;
    assign next_mask = 5'b01000 >> step;
    assign at_end    = fast ? (band == BAND_MAX) : (band == 5'd0);
    assign crossed   = have_prev && (fast != prev_fast);
    assign use_prev  = crossed && (prev_deviation < deviation);
    assign finish    = ended && long_count && (crossed || kept || at_end);

    always_comb begin
        set_band    = 1'b0;
        new_band    = band;
        done        = 1'b0;
        fail        = 1'b0;
        fine_preset = preset_here;

        if (start) begin
            set_band = 1'b1;
            new_band = BAND_MID;
        end else if (finish) begin
            // the nearer of the last two bands once the count has crossed
            done = 1'b1;
            if (use_prev) begin
                set_band    = 1'b1;
                new_band    = prev_band;
                fine_preset = prev_fine;
            end else begin
                fail = fail_here;
            end
        end else if (ended) begin
            // a fast count keeps the trial bit, band up lowers the frequency
            set_band = 1'b1;
            if (long_count)
                new_band = fast ? band + 5'd1 : band - 5'd1;
            else
                new_band = (fast ? band : band & ~bit_mask) | next_mask;
        end
    end

    // -------------------------------------------------------------------------
    // State registers
    // -------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            busy           <= 1'b0;
            settling       <= 1'b0;
            step           <= '0;
            timer          <= '0;
            origin         <= '0;
            band           <= BAND_MID;
            have_prev      <= 1'b0;
            prev_band      <= '0;
            prev_fine      <= '0;
            prev_fast      <= 1'b0;
            prev_deviation <= '0;
        end else if (start) begin
            busy      <= 1'b1;
            settling  <= 1'b1;
            step      <= '0;
            timer     <= 8'd1;
            band      <= BAND_MID;
            have_prev <= 1'b0;
        end else if (abort) begin
            busy <= 1'b0;
        end else if (busy) begin
            if (settling) begin
                // the window opens once the new band reaches the synchronizer
                if (timer == 8'(SETTLE)) begin
                    settling <= 1'b0;
                    origin   <= edges;
                    timer    <= 8'd1;
                end else begin
                    timer <= timer + 8'd1;
                end
            end else if (finish) begin
                busy <= 1'b0;
            end else if (undecided) begin
                step  <= STEP_LONG;
                timer <= timer + 8'd1;
            end else if (ended) begin
                band     <= new_band;
                settling <= 1'b1;
                timer    <= 8'd1;
                if (long_count) begin
                    have_prev      <= 1'b1;
                    prev_band      <= band;
                    prev_fine      <= preset_here;
                    prev_fast      <= fast;
                    prev_deviation <= deviation;
                end else begin
                    step <= step + 3'd1;
                end
            end else begin
                timer <= timer + 8'd1;
            end
        end
    end

endmodule
