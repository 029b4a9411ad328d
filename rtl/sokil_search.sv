// -----------------------------------------------------------------------------
// sokil_search.sv  band search on div_clk counts
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sokil_search #(
    parameter int COUNT_BITS  = 10,
    parameter int FAIL_MARGIN = 4   // fine LSBs beyond a rail before the search fails
) (
    input  logic                  ref_clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  abort,
    input  logic [COUNT_BITS-1:0] count,
    input  logic [7:0]            fscale,
    output logic                  set_band,
    output logic [4:0]            new_band,
    output logic                  done,
    output logic                  fail,
    output logic [5:0]            fine_preset
);

    localparam int         SETTLE       = 2;
    localparam int         PRODUCT_BITS = COUNT_BITS + 11;
    localparam logic [2:0] STEP_WALK    = 3'd5;
    localparam logic [2:0] STEP_FINE    = 3'd6;
    localparam logic [4:0] BAND_MID     = 5'd16;
    localparam logic [4:0] BAND_MAX     = 5'd31;

    localparam logic signed [PRODUCT_BITS-1:0] RAW_MAX  = PRODUCT_BITS'(63);
    localparam logic signed [PRODUCT_BITS-1:0] RAW_HIGH = PRODUCT_BITS'(63 + FAIL_MARGIN);
    localparam logic signed [PRODUCT_BITS-1:0] RAW_LOW  = -PRODUCT_BITS'(FAIL_MARGIN);

    logic                  busy;
    logic                  settling;
    logic [2:0]            step;
    logic [8:0]            timer;
    logic [COUNT_BITS-1:0] origin;
    logic [4:0]            band;
    logic [4:0]            prev_band;
    logic [COUNT_BITS-1:0] prev_deviation;
    logic                  prev_fast;

    // -------------------------------------------------------------------------
    // Window count
    // -------------------------------------------------------------------------

    logic [8:0]            length;
    logic [COUNT_BITS-1:0] measured;
    logic [COUNT_BITS-1:0] target;
    logic                  fast;
    logic [COUNT_BITS-1:0] deviation;
    logic                  ended;

    always_comb begin
        case (step)
            3'd0, 3'd1: length = 9'd8;
            3'd2:       length = 9'd16;
            3'd3:       length = 9'd32;
            3'd4, 3'd5: length = 9'd64;
            default:    length = 9'd256;
        endcase
    end

    // Both ends of a window read the same synchronizer, so its latency
    // cancels and the count is exact to one div_clk cycle.
    assign measured  = count - origin;
    assign target    = COUNT_BITS'(length);
    assign fast      = (measured > target);
    assign deviation = fast ? measured - target : target - measured;
    assign ended     = busy && !settling && (timer == length);

    // -------------------------------------------------------------------------
    // Fine preset from the last window
    // -------------------------------------------------------------------------

    // A 256-cycle count resolves 0.39 %, about 13/4 fine LSB at 0.12 %.
    logic signed [COUNT_BITS+1:0]   error;
    logic signed [PRODUCT_BITS-1:0] product;
    logic signed [PRODUCT_BITS-1:0] raw;

    assign error   = $signed({2'b0, measured}) - $signed((COUNT_BITS+2)'(256));
    assign product = PRODUCT_BITS'(error) * $signed({1'b0, fscale});
    assign raw     = $signed(PRODUCT_BITS'(32)) - ((product + PRODUCT_BITS'(2)) >>> 2);

    logic [5:0] raw_low_bits;

    assign raw_low_bits = raw[5:0];
    assign fine_preset  = raw[PRODUCT_BITS-1] ? 6'd0 : (raw > RAW_MAX) ? 6'd63 : raw_low_bits;

    assign fail = (band == 5'd0 && raw > RAW_HIGH) || (band == BAND_MAX && raw < RAW_LOW);

    // -------------------------------------------------------------------------
    // Next band
    // -------------------------------------------------------------------------

    logic [4:0] bit_mask;
    logic [4:0] next_mask;
    logic [2:0] step_next;
    logic       at_end;

    assign bit_mask  = 5'b10000 >> step;
    assign next_mask = 5'b01000 >> step;
    assign at_end    = fast ? (band == BAND_MAX) : (band == 5'd0);

    always_comb begin
        set_band  = 1'b0;
        new_band  = band;
        step_next = step;
        done      = 1'b0;

        if (start) begin
            set_band = 1'b1;
            new_band = BAND_MID;
        end else if (ended) begin
            set_band = 1'b1;
            case (step)
                // successive approximation, band up means a slower ring
                3'd0, 3'd1, 3'd2, 3'd3: begin
                    new_band  = (fast ? band : band & ~bit_mask) | next_mask;
                    step_next = step + 3'd1;
                end

                // walk from the last trial until the count crosses the target
                3'd4: begin
                    if (at_end) begin
                        step_next = STEP_FINE;
                    end else begin
                        new_band  = fast ? band + 5'd1 : band - 5'd1;
                        step_next = STEP_WALK;
                    end
                end

                STEP_WALK: begin
                    if (fast != prev_fast) begin
                        new_band  = (deviation <= prev_deviation) ? band : prev_band;
                        step_next = STEP_FINE;
                    end else if (at_end) begin
                        step_next = STEP_FINE;
                    end else begin
                        new_band = fast ? band + 5'd1 : band - 5'd1;
                    end
                end

                default: begin
                    set_band = 1'b0;
                    done     = 1'b1;
                end
            endcase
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
            prev_band      <= '0;
            prev_deviation <= '0;
            prev_fast      <= 1'b0;
        end else if (start) begin
            busy     <= 1'b1;
            settling <= 1'b1;
            step     <= '0;
            timer    <= 9'd1;
            band     <= BAND_MID;
        end else if (abort) begin
            busy <= 1'b0;
        end else if (busy) begin
            if (settling) begin
                // the window opens once the new band reaches the synchronizer
                if (timer == 9'(SETTLE)) begin
                    settling <= 1'b0;
                    origin   <= count;
                    timer    <= 9'd1;
                end else begin
                    timer <= timer + 9'd1;
                end
            end else if (ended) begin
                if (done) begin
                    busy <= 1'b0;
                end else begin
                    step     <= step_next;
                    band     <= new_band;
                    settling <= 1'b1;
                    timer    <= 9'd1;
                    if (step == 3'd4 || step == STEP_WALK) begin
                        prev_band      <= band;
                        prev_fast      <= fast;
                        prev_deviation <= deviation;
                    end
                end
            end else begin
                timer <= timer + 9'd1;
            end
        end
    end

endmodule
