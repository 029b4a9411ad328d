// -----------------------------------------------------------------------------
// sokil_ftl.sv  frequency-tracking loop for the fine code
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sokil_ftl #(
    parameter int                   FINE_BITS  = 6,
    parameter int                   FRAC_BITS  = 4,  // tracking gain 2^-FRAC_BITS LSB a decision
    parameter int                   REVERSALS  = 4,  // sign changes that end acquisition
    parameter int                   QUIET      = 16, // cycles without a decision that end it
    parameter int                   GEAR_RUN   = 48, // equal decisions that engage whole-LSB steps
    parameter int                   BACKOFF    = 2,  // LSBs taken back at the reversal after them
    parameter logic [FINE_BITS-1:0] RESET_FINE = FINE_BITS'(32)
) (
    input  logic                 ref_clk,
    input  logic                 rst_n,
    input  logic                 step,
    input  logic                 hold,
    input  logic                 up,
    input  logic                 load,
    input  logic                 load_track,
    input  logic [FINE_BITS-1:0] preset_fine,
    output logic [FINE_BITS-1:0] fine,
    output logic                 tracking,
    output logic                 push_rail
);

    localparam int ACC_BITS   = FINE_BITS + FRAC_BITS;
    localparam int COUNT_BITS = $clog2(REVERSALS + 1);
    localparam int QUIET_BITS = $clog2(QUIET + 1);
    localparam int RUN_BITS   = $clog2(GEAR_RUN + 1);

    localparam logic [FINE_BITS-1:0] FINE_MAX = {FINE_BITS{1'b1}};
    localparam logic [ACC_BITS-1:0]  ACC_MAX  = {FINE_MAX, {FRAC_BITS{1'b0}}};
    localparam logic [FRAC_BITS-1:0] SD_HALF  = {1'b1, {(FRAC_BITS-1){1'b0}}};
    localparam logic [ACC_BITS-1:0]  WHOLE    = ACC_BITS'(1) << FRAC_BITS;
    localparam logic [ACC_BITS-1:0]  BACK     = ACC_BITS'(BACKOFF) << FRAC_BITS;

    logic                  early;
    logic                  last_early;
    logic                  primed;
    logic [COUNT_BITS-1:0] reversals;
    logic [FINE_BITS-1:0]  turn_fine;
    logic [ACC_BITS-1:0]   acc;
    logic [FRAC_BITS-1:0]  sd_error;
    logic [QUIET_BITS-1:0] quiet;
    logic [RUN_BITS-1:0]   run;

    assign early = !up;

    // -------------------------------------------------------------------------
    // Acquisition step and balance detection
    // -------------------------------------------------------------------------

    logic                 at_top;
    logic                 at_bottom;
    logic [FINE_BITS-1:0] step_fine;
    logic                 sign_change;
    logic                 balanced;
    logic [FINE_BITS:0]   turn_sum;

    assign at_top      = (fine == FINE_MAX);
    assign at_bottom   = (fine == '0);
    assign sign_change = primed && (early != last_early);
    assign balanced    = sign_change && (reversals == COUNT_BITS'(REVERSALS - 1));
    assign turn_sum    = {1'b0, fine} + {1'b0, turn_fine};

    always_comb begin
        if (early)
            step_fine = at_bottom ? fine : fine - FINE_BITS'(1);
        else
            step_fine = at_top ? fine : fine + FINE_BITS'(1);
    end

    // -------------------------------------------------------------------------
    // Gear
    // -------------------------------------------------------------------------

    logic                geared;
    logic [ACC_BITS-1:0] delta;
    logic [RUN_BITS-1:0] run_next;

    assign geared = (run == RUN_BITS'(GEAR_RUN));

    // The reversal that ends a geared run finds the code past its target by
    // about the loop delay, so it steps back BACKOFF whole LSBs at once.
    always_comb begin
        if (geared && sign_change)
            delta = BACK;
        else if (geared)
            delta = WHOLE;
        else
            delta = ACC_BITS'(1);
    end

    always_comb begin
        if (sign_change)
            run_next = RUN_BITS'(1);
        else if (run == RUN_BITS'(GEAR_RUN))
            run_next = run;
        else
            run_next = run + RUN_BITS'(1);
    end

    // -------------------------------------------------------------------------
    // Tracking integrator and first-order sigma-delta
    // -------------------------------------------------------------------------

    logic [ACC_BITS-1:0]  acc_next;
    logic [FRAC_BITS:0]   sd_sum;
    logic [FINE_BITS-1:0] modulated;
    logic [FINE_BITS-1:0] track_fine;

    // never past a rail
    always_comb begin
        if (early)
            acc_next = (acc < delta) ? '0 : acc - delta;
        else
            acc_next = (acc >= ACC_MAX - delta) ? ACC_MAX : acc + delta;
    end

    // The integrator stops at FINE_MAX with a zero fraction, so the carry can
    // never take the code past the top rail.
    assign sd_sum    = {1'b0, sd_error} + {1'b0, acc_next[FRAC_BITS-1:0]};
    assign modulated = acc_next[ACC_BITS-1:FRAC_BITS] + FINE_BITS'(sd_sum[FRAC_BITS]);

    // In steady tracking the modulator never steps by more than one code. The
    // clamp only acts in the cycles after the hand-over from acquisition.
    always_comb begin
        if (modulated > fine && !at_top)
            track_fine = fine + FINE_BITS'(1);
        else if (modulated < fine && !at_bottom)
            track_fine = fine - FINE_BITS'(1);
        else
            track_fine = fine;
    end

    // -------------------------------------------------------------------------
    // Rail
    // -------------------------------------------------------------------------

    // A decision that pushes against a rail: the code itself in acquisition,
    // the saturated integrator in tracking.
    always_comb begin
        if (!step)
            push_rail = 1'b0;
        else if (tracking)
            push_rail = early ? (acc == '0) : (acc == ACC_MAX);
        else
            push_rail = early ? at_bottom : at_top;
    end

    // -------------------------------------------------------------------------
    // State registers
    // -------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            fine       <= RESET_FINE;
            tracking   <= 1'b0;
            last_early <= 1'b0;
            primed     <= 1'b0;
            reversals  <= '0;
            turn_fine  <= '0;
            acc        <= '0;
            sd_error   <= '0;
            quiet      <= '0;
            run        <= '0;
        end else if (load || load_track) begin
            fine       <= preset_fine;
            tracking   <= load_track;
            last_early <= 1'b0;
            primed     <= 1'b0;
            reversals  <= '0;
            turn_fine  <= '0;
            acc        <= load_track ? {preset_fine, {FRAC_BITS{1'b0}}} : '0;
            sd_error   <= load_track ? SD_HALF : '0;
            quiet      <= '0;
            run        <= '0;
        end else if (hold && !tracking) begin
            // The injection holds a small frequency error inside the
            // detector's dead zone and no decision comes, so there is no
            // reversal to end acquisition: the quiet code is the lock code.
            if (quiet == QUIET_BITS'(QUIET - 1)) begin
                tracking <= 1'b1;
                acc      <= {fine, {FRAC_BITS{1'b0}}};
                sd_error <= SD_HALF;
                quiet    <= '0;
            end else begin
                quiet <= quiet + QUIET_BITS'(1);
            end
        end else if (step) begin
            last_early <= early;
            primed     <= 1'b1;
            quiet      <= '0;

            if (!tracking) begin
                fine <= step_fine;

                if (sign_change) begin
                    reversals <= reversals + COUNT_BITS'(1);
                    turn_fine <= fine;
                end

                // Acquisition ends in a limit cycle of a few codes, so the
                // integrator starts from the midpoint of its last two turns.
                if (balanced) begin
                    tracking <= 1'b1;
                    acc      <= ACC_BITS'(turn_sum) << (FRAC_BITS - 1);
                    sd_error <= SD_HALF;
                    fine     <= fine;
                end
            end else begin
                acc      <= acc_next;
                sd_error <= sd_sum[FRAC_BITS-1:0];
                fine     <= track_fine;
                run      <= run_next;
            end
        end
    end

endmodule
