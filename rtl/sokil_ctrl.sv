// -----------------------------------------------------------------------------
// sokil_ctrl.sv  Sokil controller top level
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sokil_ctrl #(
    parameter int COUNT_BITS = 10,
    parameter int FRAC_BITS  = 4,
    parameter int RING_WAIT  = 4,   // cycles of free running before the search
    parameter int RAIL_HOLD  = 32,  // decisions against a rail that restart tracking
    parameter int STEP_LIMIT = 4    // band steps allowed in one acquisition
) (
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       div_clk,

    input  logic       early_a,
    input  logic       late_a,
    input  logic       early_b,
    input  logic       late_b,
    input  logic       level,
    input  logic       standby,

    output logic       en_bias,
    output logic       wake,
    output logic       en_div,
    output logic       inj_en,
    output logic [2:0] wtrim,
    output logic [4:0] band,
    output logic [5:0] fine,
    output logic       lock,
    output logic       lol,

    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata
);

    typedef enum logic [3:0] {
        S_OFF     = 4'd0,
        S_BIAS    = 4'd1,
        S_RING    = 4'd2,
        S_SEARCH  = 4'd3,
        S_ACQUIRE = 4'd4,
        S_TRACK   = 4'd5,
        S_STANDBY = 4'd6,
        S_WAKE    = 4'd7,
        S_FAIL    = 4'd8
    } state_t;

    localparam logic [4:0] BAND_MID = 5'd16;
    localparam logic [4:0] BAND_MAX = 5'd31;
    localparam logic [5:0] FINE_MID = 6'd32;

    // where wake leaves standby
    typedef enum logic [1:0] {
        R_BIAS    = 2'd0,
        R_ACQUIRE = 2'd1,
        R_TRACK   = 2'd2,
        R_FAIL    = 2'd3
    } resume_t;

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    logic       enable;
    logic       standby_reg;
    logic       preset;
    logic       track;
    logic       force_codes;
    logic       restart;
    logic       rail_clear;
    logic [7:0] window;
    logic [7:0] bias_wait;
    logic [7:0] fscale;
    logic [4:0] test_band;
    logic [5:0] test_fine;
    logic [7:0] status;
    logic [7:0] last_count;

    state_t     state;
    logic       rail_flag;
    logic       cal_fail;

    logic lock_held;
    logic lol_held;
    logic alarm_seen;

    // STATUS reads the synchronized alarm, never the pins' raw one
    assign status = {state, cal_fail, rail_flag, lol_held || alarm_seen, lock_held && !alarm_seen};

    sokil_regs regs (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .status      (status),
        .band        (band),
        .fine        (fine),
        .last_count  (last_count),
        .enable      (enable),
        .standby     (standby_reg),
        .preset      (preset),
        .track       (track),
        .force_codes (force_codes),
        .restart     (restart),
        .rail_clear  (rail_clear),
        .wtrim       (wtrim),
        .window      (window),
        .bias_wait   (bias_wait),
        .fscale      (fscale),
        .test_band   (test_band),
        .test_fine   (test_fine)
    );

    // -------------------------------------------------------------------------
    // Clock-domain crossings
    // -------------------------------------------------------------------------

    localparam int EDGE_BITS = COUNT_BITS + 1;

    logic [1:0]            ref_gray;
    logic                  arm;
    logic [COUNT_BITS-1:0] div_gray;
    logic                  fall_bit;
    logic [EDGE_BITS-1:0]  edge_gray;
    logic [EDGE_BITS-1:0]  gray_seen;
    logic [EDGE_BITS-1:0]  edges;
    logic [COUNT_BITS-1:0] count;
    logic                  alarm;
    logic                  standby_pin;
    logic                  standby_req;

    // one step a reference cycle, read by the watchdog
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ref_gray <= 2'b00;
        else
            ref_gray <= {ref_gray[0], ~ref_gray[1]};
    end

    sokil_divclk #(.COUNT_BITS(COUNT_BITS)) divclk (
        .div_clk    (div_clk),
        .rst_n      (rst_n),
        .ref_gray   (ref_gray),
        .arm        (arm),
        .run        (wake),
        .count_gray (div_gray),
        .alarm      (alarm)
    );

    // Each falling edge sets fall_bit to the inverse of the rise count's
    // parity, so {div_gray, fall_bit} is a Gray count of both edges, one bit
    // changing every half div_clk period, which is its skew limit. fall_bit
    // resets to 1, the value it holds until the first counted rise, so the
    // release of rst_n can never meet it changing.
    always_ff @(negedge div_clk or negedge rst_n) begin
        if (!rst_n)
            fall_bit <= 1'b1;
        else
            fall_bit <= ~^div_gray;
    end

    assign edge_gray = {div_gray, fall_bit};

    sokil_sync #(.WIDTH(EDGE_BITS)) count_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (edge_gray),
        .q     (gray_seen)
    );

    always_comb begin
        for (int i = 0; i < EDGE_BITS; i++)
            edges[i] = ^(gray_seen >> i);
    end

    // rising edges for the lock windows
    assign count = edges[EDGE_BITS-1:1];

    sokil_sync #(.WIDTH(1)) alarm_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (alarm),
        .q     (alarm_seen)
    );

    sokil_sync #(.WIDTH(1)) standby_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (standby),
        .q     (standby_pin)
    );

    assign standby_req = standby_pin || standby_reg;

    // -------------------------------------------------------------------------
    // Decision
    // -------------------------------------------------------------------------

    logic early;
    logic late;
    logic injecting;
    logic injecting_last;
    logic captured;
    logic looping;
    logic decided;
    logic step;
    logic hold;
    logic up;

    assign early   = level ? early_a : early_b;
    assign late    = level ? late_a : late_b;
    assign decided = early != late;

    // The captures read at this edge belong to the previous cycle's pulse.
    // They count only when the ring ran and injection was on for the whole
    // of it, which a change of inj_en or wake at the last edge cannot show.
    assign injecting = inj_en && wake;
    assign captured  = injecting && injecting_last;
    assign looping   = (state == S_ACQUIRE || state == S_TRACK) && !force_codes;
    assign step      = looping && captured && decided;
    assign hold      = looping && captured && !decided;
    assign up        = late;

    // -------------------------------------------------------------------------
    // Slip
    // -------------------------------------------------------------------------

    // level shows which crossing of ph0 the pulses hold, so a change between
    // two captured pulses is a slip of half a ring cycle or more.
    logic level_last;
    logic level_known;
    logic slip;

    assign slip = (state == S_TRACK) && captured && level_known && (level != level_last);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            level_last  <= 1'b0;
            level_known <= 1'b0;
        end else begin
            level_known <= captured;
            if (captured)
                level_last <= level;
        end
    end

    // -------------------------------------------------------------------------
    // Frequency-tracking loop, band search and lock windows
    // -------------------------------------------------------------------------

    logic       ftl_load;
    logic       ftl_load_track;
    logic [5:0] ftl_preset;
    logic       ftl_tracking;
    logic       push_rail;

    sokil_ftl #(.FRAC_BITS(FRAC_BITS)) ftl (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .step        (step),
        .hold        (hold),
        .up          (up),
        .load        (ftl_load),
        .load_track  (ftl_load_track),
        .preset_fine (ftl_preset),
        .fine        (fine),
        .tracking    (ftl_tracking),
        .push_rail   (push_rail)
    );

    logic       search_start;
    logic       search_set_band;
    logic [4:0] search_band;
    logic       search_done;
    logic       search_fail;
    logic [5:0] search_fine;

    sokil_search #(.EDGE_BITS(EDGE_BITS)) search (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .start       (search_start),
        .abort       (state != S_SEARCH),
        .edges       (edges),
        .fscale      (fscale),
        .set_band    (search_set_band),
        .new_band    (search_band),
        .done        (search_done),
        .fail        (search_fail),
        .fine_preset (search_fine)
    );

    logic lock_good;
    logic lock_bad;
    logic lock_lost;

    sokil_lock #(.COUNT_BITS(COUNT_BITS)) lock_window (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .restart    (state != S_TRACK || alarm_seen),
        .count      (count),
        .window     (window),
        .step       (step),
        .up         (up),
        .slip       (slip),
        .good       (lock_good),
        .bad        (lock_bad),
        .lost       (lock_lost),
        .last_count (last_count)
    );

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    state_t     state_next;
    logic [7:0] timer;
    logic [7:0] timer_next;
    logic [4:0] band_next;
    logic       en_bias_next;
    logic       wake_next;
    logic       en_div_next;
    logic       inj_en_next;
    resume_t    resume;
    resume_t    resume_next;
    logic [2:0] steps;
    logic [2:0] steps_next;
    logic [5:0] rail_hold;
    logic [5:0] rail_hold_next;
    logic       cal_fail_next;
    logic       rail_flag_next;
    logic       drift;
    logic       band_end;

    assign band_end = up ? (band == 5'd0) : (band == BAND_MAX);

    // Kept out of the sequencer's process. The search answers start at once
    // and the sequencer reads the answer, and Icarus loops forever in one time
    // step when such a process writes start as a default and then overrides it.
    assign search_start = enable && !restart && !standby_req
        && ((state == S_RING && timer >= 8'(RING_WAIT) && !preset)
         || (state == S_TRACK && !force_codes && lock_lost));

    always_comb begin
        state_next     = state;
        timer_next     = (timer == 8'hFF) ? timer : timer + 8'd1;
        band_next      = search_set_band ? search_band : band;
        en_bias_next   = en_bias;
        wake_next      = wake;
        en_div_next    = en_div;
        inj_en_next    = inj_en;
        resume_next    = resume;
        steps_next     = steps;
        rail_hold_next = rail_hold;
        cal_fail_next  = cal_fail;
        rail_flag_next = rail_flag && !rail_clear;
        ftl_load       = 1'b0;
        ftl_load_track = 1'b0;
        ftl_preset     = FINE_MID;
        drift          = 1'b0;

        if (!enable) begin
            state_next   = S_OFF;
            en_bias_next = 1'b0;
            wake_next    = 1'b0;
            en_div_next  = 1'b0;
            inj_en_next  = 1'b0;
        end else if (restart) begin
            state_next     = S_BIAS;
            timer_next     = '0;
            en_bias_next   = 1'b1;
            wake_next      = 1'b0;
            en_div_next    = 1'b0;
            inj_en_next    = 1'b0;
            cal_fail_next  = 1'b0;
            rail_flag_next = 1'b0;
        end else begin
            case (state)
                S_OFF: begin
                    state_next     = S_BIAS;
                    timer_next     = '0;
                    en_bias_next   = 1'b1;
                    cal_fail_next  = 1'b0;
                end

                // bias settling, then the ring runs and the divider counts
                S_BIAS: begin
                    if (standby_req) begin
                        resume_next = R_BIAS;
                        state_next  = S_STANDBY;
                    end else if (timer >= bias_wait) begin
                        band_next   = preset ? test_band : BAND_MID;
                        en_div_next = 1'b1;
                        ftl_preset  = preset ? test_fine : FINE_MID;
                        if (preset && track) begin
                            ftl_load_track = 1'b1;
                            inj_en_next    = 1'b1;
                            resume_next    = R_TRACK;
                            state_next     = S_WAKE;
                        end else begin
                            ftl_load   = 1'b1;
                            wake_next  = 1'b1;
                            timer_next = '0;
                            state_next = S_RING;
                        end
                    end
                end

                S_RING: begin
                    if (standby_req) begin
                        wake_next   = 1'b0;
                        resume_next = R_BIAS;
                        state_next  = S_STANDBY;
                    end else if (timer >= 8'(RING_WAIT)) begin
                        if (preset) begin
                            inj_en_next = 1'b1;
                            steps_next  = '0;
                            state_next  = S_ACQUIRE;
                        end else begin
                            state_next = S_SEARCH;
                        end
                    end
                end

                // A stopped reference spoils the counts and, with the
                // switched-capacitor bias, the ring current, so the search
                // starts again from the bias wait.
                S_SEARCH: begin
                    if (standby_req) begin
                        wake_next   = 1'b0;
                        resume_next = R_BIAS;
                        state_next  = S_STANDBY;
                    end else if (alarm_seen) begin
                        wake_next   = 1'b0;
                        en_div_next = 1'b0;
                        timer_next  = '0;
                        state_next  = S_BIAS;
                    end else if (search_done) begin
                        if (search_fail) begin
                            cal_fail_next = 1'b1;
                            state_next    = S_FAIL;
                        end else begin
                            ftl_load    = 1'b1;
                            ftl_preset  = search_fine;
                            inj_en_next = 1'b1;
                            steps_next  = '0;
                            state_next  = S_ACQUIRE;
                        end
                    end
                end

                S_ACQUIRE, S_TRACK: begin
                    if (standby_req) begin
                        inj_en_next = 1'b0;
                        wake_next   = 1'b0;
                        state_next  = S_STANDBY;
                        if (state == S_TRACK)
                            resume_next = R_TRACK;
                        else
                            resume_next = R_ACQUIRE;
                    end else if (force_codes) begin
                        band_next      = test_band;
                        ftl_preset     = test_fine;
                        ftl_load       = (state == S_ACQUIRE);
                        ftl_load_track = (state == S_TRACK);
                    end else if (state == S_TRACK && lock_lost) begin
                        // wrong count: a harmonic or a slip, so search again
                        ftl_load    = 1'b1;
                        inj_en_next = 1'b0;
                        state_next  = S_SEARCH;
                    end else if (push_rail && (state == S_ACQUIRE || rail_hold == 6'(RAIL_HOLD - 1))) begin
                        rail_hold_next = '0;
                        if (state == S_TRACK) begin
                            rail_flag_next = 1'b1;
                            drift          = 1'b1;
                        end
                        if (band_end || (state == S_ACQUIRE && steps == 3'(STEP_LIMIT))) begin
                            cal_fail_next = 1'b1;
                            inj_en_next   = 1'b0;
                            state_next    = S_FAIL;
                        end else begin
                            band_next  = up ? band - 5'd1 : band + 5'd1;
                            ftl_load   = 1'b1;
                            steps_next = (state == S_ACQUIRE) ? steps + 3'd1 : 3'd0;
                            state_next = S_ACQUIRE;
                        end
                    end else begin
                        if (push_rail)
                            rail_hold_next = rail_hold + 6'd1;
                        else if (step)
                            rail_hold_next = '0;
                        if (state == S_ACQUIRE && ftl_tracking)
                            state_next = S_TRACK;
                    end
                end

                // Codes stored before a search completed are not a lock's,
                // so such a standby ends in the bias wait. The first pulse
                // after wake releases the ring.
                S_STANDBY: begin
                    if (!standby_req) begin
                        case (resume)
                            R_TRACK, R_ACQUIRE: begin
                                inj_en_next = 1'b1;
                                state_next  = S_WAKE;
                            end
                            R_FAIL: begin
                                wake_next  = 1'b1;
                                state_next = S_FAIL;
                            end
                            default: begin
                                en_div_next = 1'b0;
                                timer_next  = '0;
                                state_next  = S_BIAS;
                            end
                        endcase
                    end
                end

                S_WAKE: begin
                    if (standby_req) begin
                        inj_en_next = 1'b0;
                        state_next  = S_STANDBY;
                    end else begin
                        wake_next = 1'b1;
                        if (resume == R_TRACK)
                            state_next = S_TRACK;
                        else
                            state_next = S_ACQUIRE;
                    end
                end

                // held until restart, reset or enable low
                default: begin
                    inj_en_next = 1'b0;
                    if (standby_req) begin
                        wake_next   = 1'b0;
                        resume_next = R_FAIL;
                        state_next  = S_STANDBY;
                    end
                end
            endcase
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= S_OFF;
            timer          <= '0;
            band           <= BAND_MID;
            en_bias        <= 1'b0;
            wake           <= 1'b0;
            en_div         <= 1'b0;
            inj_en         <= 1'b0;
            resume         <= R_BIAS;
            steps          <= '0;
            rail_hold      <= '0;
            cal_fail       <= 1'b0;
            rail_flag      <= 1'b0;
            injecting_last <= 1'b0;
            arm            <= 1'b0;
        end else begin
            state          <= state_next;
            timer          <= timer_next;
            band           <= band_next;
            en_bias        <= en_bias_next;
            wake           <= wake_next;
            en_div         <= en_div_next;
            inj_en         <= inj_en_next;
            resume         <= resume_next;
            steps          <= steps_next;
            rail_hold      <= rail_hold_next;
            cal_fail       <= cal_fail_next;
            rail_flag      <= rail_flag_next;
            injecting_last <= injecting;
            arm            <= (state_next == S_SEARCH || state_next == S_ACQUIRE
                               || state_next == S_TRACK);
        end
    end

    // -------------------------------------------------------------------------
    // Lock and loss of lock
    // -------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            lock_held <= 1'b0;
            lol_held  <= 1'b0;
        end else if (!enable || restart) begin
            lock_held <= 1'b0;
            lol_held  <= 1'b0;
        end else begin
            if (state != S_TRACK || state_next != S_TRACK || alarm_seen || lock_bad)
                lock_held <= 1'b0;
            else if (lock_good)
                lock_held <= 1'b1;

            if ((state == S_TRACK && lock_lost) || drift || alarm_seen)
                lol_held <= 1'b1;
            else if (state == S_TRACK && state_next == S_TRACK && lock_good)
                lol_held <= 1'b0;
        end
    end

    // The watchdog acts at once, because ref_clk may have stopped.
    assign lock = lock_held && !alarm;
    assign lol  = lol_held || alarm;

endmodule
