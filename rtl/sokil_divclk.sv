// -----------------------------------------------------------------------------
// sokil_divclk.sv  div_clk counter and reference watchdog
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sokil_divclk #(
    parameter int COUNT_BITS = 10,
    parameter int IDLE_LIMIT = 1
) (
    input  logic                  div_clk,
    input  logic                  rst_n,
    input  logic [1:0]            ref_gray,
    input  logic                  arm,
    input  logic                  run,
    output logic [COUNT_BITS-1:0] count_gray,
    output logic                  alarm
);

    // -------------------------------------------------------------------------
    // Reset release
    // -------------------------------------------------------------------------

    logic [1:0] reset_pipe;
    logic       local_rst_n;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign local_rst_n = reset_pipe[1];

    // -------------------------------------------------------------------------
    // Gray counter
    // -------------------------------------------------------------------------

    // The Gray code is kept in its own flops, so that the reference domain
    // never samples more than one changing bit.
    logic [COUNT_BITS-1:0] count_bin;
    logic [COUNT_BITS-1:0] count_next;

    assign count_next = count_bin + COUNT_BITS'(1);

    always_ff @(posedge div_clk or negedge local_rst_n) begin
        if (!local_rst_n) begin
            count_bin  <= '0;
            count_gray <= '0;
        end else begin
            count_bin  <= count_next;
            count_gray <= count_next ^ (count_next >> 1);
        end
    end

    // -------------------------------------------------------------------------
    // Watchdog
    // -------------------------------------------------------------------------

    // The watchdog is held clear while the ring is stopped, because div_clk
    // then stops with the last reference code in its flops, and a stop of a
    // multiple of four reference cycles would show that code unchanged after
    // the restart. The clear is released through two div_clk flops.
    logic       hold_n;
    logic [1:0] watch_pipe;
    logic       watch_rst_n;

    assign hold_n = rst_n && run;

    always_ff @(posedge div_clk or negedge hold_n) begin
        if (!hold_n)
            watch_pipe <= '0;
        else
            watch_pipe <= {watch_pipe[0], 1'b1};
    end

    assign watch_rst_n = watch_pipe[1];

    logic [1:0] ref_seen;
    logic [1:0] ref_last;
    logic       arm_seen;
    logic       armed;
    logic [1:0] idle;
    logic       changed;

    sokil_sync #(.WIDTH(2)) ref_sync (
        .clk   (div_clk),
        .rst_n (watch_rst_n),
        .d     (ref_gray),
        .q     (ref_seen)
    );

    sokil_sync #(.WIDTH(1)) arm_sync (
        .clk   (div_clk),
        .rst_n (watch_rst_n),
        .d     (arm),
        .q     (arm_seen)
    );

    assign changed = (ref_seen != ref_last);

    // While both clocks run, the synchronized reference code changes at least
    // every second div_clk edge for any ratio below two, metastable samples
    // included, so two unchanged samples in a row mean a stopped reference.
    // The arm is delayed one more edge, so that a ring restarted together with
    // the arm never compares a code left in the synchronizer when it stopped.
    always_ff @(posedge div_clk or negedge watch_rst_n) begin
        if (!watch_rst_n) begin
            ref_last <= '0;
            armed    <= 1'b0;
            idle     <= '0;
            alarm    <= 1'b0;
        end else begin
            ref_last <= ref_seen;
            armed    <= arm_seen;
            if (!armed || changed) begin
                idle  <= '0;
                alarm <= 1'b0;
            end else if (idle == 2'(IDLE_LIMIT)) begin
                alarm <= 1'b1;
            end else begin
                idle <= idle + 2'd1;
            end
        end
    end

endmodule
