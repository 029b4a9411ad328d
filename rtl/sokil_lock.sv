// -----------------------------------------------------------------------------
// sokil_lock.sv  lock windows on div_clk counts and decisions
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sokil_lock #(
    parameter int COUNT_BITS = 10,
    parameter int MIN_WINDOW = 24   // W +/- 1 still tells 7 W / 8 and 9 W / 8 apart
) (
    input  logic                  ref_clk,
    input  logic                  rst_n,
    input  logic                  restart,
    input  logic [COUNT_BITS-1:0] count,
    input  logic [7:0]            window,
    input  logic                  step,
    input  logic                  up,
    input  logic                  slip,
    output logic                  good,
    output logic                  bad,
    output logic                  lost,
    output logic [7:0]            last_count
);

    localparam int SETTLE = 2;

    logic                  settling;
    logic [7:0]            timer;
    logic [COUNT_BITS-1:0] origin;
    logic signed [8:0]     balance;
    logic                  bad_last;
    logic                  slipped;

    // -------------------------------------------------------------------------
    // Window result
    // -------------------------------------------------------------------------

    logic [7:0]            length;
    logic [COUNT_BITS-1:0] measured;
    logic [COUNT_BITS-1:0] target;
    logic                  ended;
    logic                  in_range;
    logic [8:0]            imbalance;
    logic                  balanced;
    logic signed [8:0]     vote;

    assign length    = (window < 8'(MIN_WINDOW)) ? 8'(MIN_WINDOW) : window;
    assign measured  = count - origin;
    assign target    = COUNT_BITS'(length);
    assign ended     = !settling && (timer == length);
    assign in_range  = (measured + COUNT_BITS'(1) >= target) && (measured <= target + COUNT_BITS'(1));
    assign imbalance = balance[8] ? 9'(-balance) : 9'(balance);
    assign balanced  = (imbalance <= 9'(length >> 2));
    assign vote      = !step ? 9'sd0 : up ? 9'sd1 : -9'sd1;

    // A slip of the held crossing spoils its window, whatever the balance.
    assign good = ended && in_range && balanced && !slipped && !slip;
    assign bad  = slip || (ended && !good);
    assign lost = ended && !in_range && bad_last;

    // -------------------------------------------------------------------------
    // State registers
    // -------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            settling   <= 1'b1;
            timer      <= '0;
            origin     <= '0;
            balance    <= '0;
            bad_last   <= 1'b0;
            slipped    <= 1'b0;
            last_count <= '0;
        end else if (restart) begin
            settling <= 1'b1;
            timer    <= '0;
            balance  <= '0;
            bad_last <= 1'b0;
            slipped  <= 1'b0;
        end else if (settling) begin
            if (timer == 8'(SETTLE)) begin
                settling <= 1'b0;
                origin   <= count;
                timer    <= 8'd1;
                balance  <= vote;
                slipped  <= slip;
            end else begin
                timer <= timer + 8'd1;
            end
        end else if (ended) begin
            origin     <= count;
            timer      <= 8'd1;
            balance    <= vote;
            slipped    <= 1'b0;
            bad_last   <= !in_range;
            last_count <= (measured > COUNT_BITS'(255)) ? 8'd255 : measured[7:0];
        end else begin
            timer   <= timer + 8'd1;
            balance <= balance + vote;
            slipped <= slipped || slip;
        end
    end

endmodule
