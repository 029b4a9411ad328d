// -----------------------------------------------------------------------------
// sokil_dco.sv  behavioural ring, DAC and div8 for the settling run
// -----------------------------------------------------------------------------
// Bench code. Edge times are kept in ps as reals and every edge is emitted
// out_lag_ps before the time at which its analog node must cross mid-swing,
// which covers the d_cosim output delay and half the dac_bridge ramp.

`timescale 1ps / 1fs

module sokil_dco #(
    parameter real out_lag_ps  = 100.0,    // Icarus event to analog mid-swing
    parameter real in_lag_ps   = 10.0,     // analog crossing to Icarus event
    parameter real width_ps    = 150.0,    // pulse width until one is measured
    parameter real beta_late   = 0.5,
    parameter real beta_early  = 0.5,
    parameter real taper       = 6.0,
    parameter real neutral_ps  = 30.0,
    parameter real release_ps  = 100.0,    // run edge to the first ph0 rising crossing
    parameter real skew_ps     = 0.0,      // shadow stage-1 node against the ring's
    parameter real detect_gain = 1.0,      // first stage-1 edge after a pulse, over g
    parameter real detect_offset_ps = 0.0  // and its offset at g = 0
) (
    input  logic       run,
    input  logic       ref_clk,
    input  logic       inj_p,
    input  logic       en_div,
    input  logic [4:0] band,
    input  logic [5:0] fine,
    output logic       ph0,
    output logic       ph4,
    output logic       ph1,
    output logic       ph5,
    output logic       sh1,
    output logic       sh5,
    output logic       div_clk
);

    real band_hz [32];
    real fine_rel [64];

    // ring state
    bit     running;
    real    next_edge;         // intended crossing of the next edge
    integer next_index;        // edge count: pair index mod 4, rising when mod 8 < 4
    real    last_pair0;        // last emitted crossing of ph0 and ph4
    real    pair1_time [0:1];  // last emitted stage-1 crossings, rising and falling

    // correction of the last pulse, waiting for its first edge
    bit     pending;
    integer pending_index;
    real    pending_shift;
    real    shift;             // the same, for the shadow
    integer first_moved;
    integer shadow_index;      // next stage-1 index the shadow emits

    // pulse timing against ref_clk
    bit     armed;             // a pulse came last cycle, so one is expected
    bit     applied;           // this cycle's pull is in, from the predicted centre
    real    ref_rise;
    real    lead;              // ref_clk edge to pulse centre
    real    pulse_rise;
    real    width;
    real    applied_centre;
    real    applied_error;

    integer div_count;
    event   reschedule;

    // pulse record for the bench: model error, pull and edges sent late
    real    centre_ps;
    real    error_ps;
    real    pull_ps;
    integer late_edges;
    event   injected;

    function automatic real period_ps();
        return 1.0e12 / (band_hz[band] * fine_rel[fine]);
    endfunction

    // g(e) of the cycle model: the pull of one pulse on the held crossing
    function automatic real correction(input real error, input real period);
        real held, quarter, x, beta;
        held = error - (period / 2.0) * $floor(error / (period / 2.0) + 0.5);
        quarter = period / 4.0;
        x = held / quarter;
        beta = (held > 0.0) ? beta_late : beta_early;
        return beta * held * (1.0 - ($abs(x) ** taper));
    endfunction

    function automatic real edge_time(input integer index);
        real time_ps;
        time_ps = next_edge + (index - next_index) * period_ps() / 8.0;
        if (pending && index >= pending_index)
            time_ps = time_ps - pending_shift;
        return time_ps;
    endfunction

    function automatic bit is_pair1(input integer index);
        return (index % 4) == 1;
    endfunction

    // The pulse moves stage 0 and all that follows it. At the one stage-1
    // crossing after the first moved stage-0 crossing the shadow, driven
    // from stage 3 ahead of the pulse, stands detect_gain * shift -
    // detect_offset_ps from the ring's, as the fit found on transistors.
    function automatic real shadow_time(input integer index);
        real base;
        base = (index >= next_index) ? edge_time(index) : pair1_time[(index % 8) / 4];
        if (index - first_moved == 1)
            base = base + detect_gain * shift - detect_offset_ps;
        return base + skew_ps;
    endfunction

    function automatic integer next_pair1(input integer after);
        integer index;
        index = after + 1;
        while (!is_pair1(index))
            index = index + 1;
        return index;
    endfunction

    initial begin
        `include "sokil_dco_table.svh"
        running      = 1'b0;
        next_edge    = 0.0;
        next_index   = 0;
        last_pair0   = -1.0e9;
        shift        = 0.0;
        first_moved  = -10;
        shadow_index = 1;
        width        = width_ps;
        pending      = 1'b0;
        pending_index = 0;
        pending_shift = 0.0;
        armed        = 1'b0;
        applied      = 1'b0;
        ref_rise     = 0.0;
        lead         = 0.0;
        pulse_rise   = 0.0;
        applied_centre = 0.0;
        applied_error  = 0.0;
        div_count    = 0;
        late_edges   = 0;
        centre_ps    = 0.0;
        error_ps     = 0.0;
        pull_ps      = 0.0;
        {ph0, ph1} = 2'b00;
        {ph4, ph5} = 2'b11;
        {sh1, sh5} = 2'b01;
        div_clk = 1'b0;
    end

    // ---- start and stop
    // The release line puts ph0's first rising crossing release_ps after run.
    // Edges of that line that come too soon to be emitted are dropped, and
    // the nodes start at the levels that the dropped edges leave.
    always @(posedge run) begin
        real period, now;
        now = $realtime - in_lag_ps;
        period = period_ps();
        next_index = 8 * (next_index / 8 + 1);
        next_edge = now + release_ps - period;
        while (next_edge - out_lag_ps < $realtime) begin
            next_edge = next_edge + period / 8.0;
            next_index = next_index + 1;
        end
        ph0 = rising_last(0, next_index);
        ph4 = !ph0;
        ph1 = rising_last(1, next_index);
        ph5 = !ph1;
        sh1 = ph1;
        sh5 = ph5;
        last_pair0 = -1.0e9;
        shift = 0.0;
        first_moved = -10;
        shadow_index = next_pair1(next_index - 1);
        pending = 1'b0;
        armed = 1'b0;
        applied = 1'b0;
        running = 1'b1;
        -> reschedule;
    end

    // whether the last crossing of pair before edge index was rising
    function automatic bit rising_last(input integer pair, input integer index);
        integer last;
        last = index - 1;
        while (last % 4 != pair)
            last = last - 1;
        return (last % 8) < 4;
    endfunction

    always @(negedge run) begin
        running = 1'b0;
        pending = 1'b0;
        armed = 1'b0;
        applied = 1'b0;
        -> reschedule;
    end

    // ---- injection
    // The pull is put in at the ref_clk edge from the centre that the last
    // pulse's lead predicts, because the d_cosim output delay and half the
    // node ramp would otherwise leave no time to move an early stage-1 edge.
    // Edges due before the pulse starts are left as they are. The pulse
    // itself then corrects the prediction, and a cycle without a pulse takes
    // the pull back.
    always @(posedge ref_clk) begin
        if (applied)
            withdraw();
        ref_rise = $realtime - in_lag_ps;
        if (running && armed)
            pull(ref_rise + lead);
        else
            armed = 1'b0;
    end

    always @(posedge inj_p)
        pulse_rise = $realtime - in_lag_ps;

    always @(negedge inj_p) begin
        real fall, centre;
        fall = $realtime - in_lag_ps;
        centre = (pulse_rise + fall) / 2.0;
        width = fall - pulse_rise;
        if (running) begin
            if (!applied)
                pull(centre);
            else if ($abs(centre - applied_centre) > 0.01)
                repull(centre);
            centre_ps = centre;
            error_ps = applied_error;
            pull_ps = shift;
            -> injected;
            lead = centre - ref_rise;
            armed = 1'b1;
            applied = 1'b0;
        end
    end

    function automatic integer upcoming_pair0();
        integer index;
        index = next_index;
        while (index % 4 != 0)
            index = index + 1;
        return index;
    endfunction

    task automatic pull(input real centre);
        real period, neutral, upcoming, nearest, error, g, start;
        integer index;
        // the crossing held is the one nearer the neutral point
        period = period_ps();
        neutral = centre + neutral_ps;
        upcoming = edge_time(upcoming_pair0());
        nearest = ($abs(upcoming - neutral) < $abs(last_pair0 - neutral)) ? upcoming : last_pair0;
        if ($abs(edge_time(upcoming_pair0() + 4) - neutral) < $abs(nearest - neutral))
            nearest = edge_time(upcoming_pair0() + 4);
        error = nearest - neutral;
        g = correction(error, period);
        start = centre - width / 2.0;
        index = upcoming_pair0();
        while (edge_time(index) < start)
            index = index + 4;
        move(index, g);
        applied = 1'b1;
        applied_centre = centre;
        applied_error = error;
    endtask

    // the pulse came elsewhere than predicted: the same edge, another error
    task automatic repull(input real centre);
        real error, g;
        error = applied_error + applied_centre - centre;
        g = correction(error, period_ps());
        adjust(g - shift);
        shift = g;
        applied_centre = centre;
        applied_error = error;
    endtask

    task automatic withdraw();
        adjust(-shift);
        shift = 0.0;
        applied = 1'b0;
        armed = 1'b0;
    endtask

    task automatic move(input integer index, input real g);
        if (index == next_index) begin
            next_edge = next_edge - g;
        end else begin
            pending = 1'b1;
            pending_index = index;
            pending_shift = g;
        end
        shift = g;
        first_moved = index;
        -> reschedule;
    endtask

    // moves the edges of the last pull that are not yet sent
    task automatic adjust(input real delta);
        if (pending)
            pending_shift = pending_shift + delta;
        else
            next_edge = next_edge - delta;
        -> reschedule;
    endtask

    // ---- edges
    always begin
        real ring_due, shadow_due, wait_ps;
        if (!running)
            @(reschedule);
        else begin
            ring_due = next_edge - out_lag_ps;
            shadow_due = shadow_time(shadow_index) - out_lag_ps;
            wait_ps = ((ring_due < shadow_due) ? ring_due : shadow_due) - $realtime;
            if (wait_ps > 0.0) begin
                fork
                    #(wait_ps);
                    @(reschedule);
                join_any
                disable fork;
            end
            if (running && $realtime >= next_edge - out_lag_ps - 1.0e-3)
                emit_ring();
            if (running && $realtime >= shadow_time(shadow_index) - out_lag_ps - 1.0e-3)
                emit_shadow();
        end
    end

    task automatic emit_ring();
        integer step;
        step = next_index % 8;
        if (step % 4 == 1 && $realtime > next_edge - out_lag_ps + 0.5)
            late_edges = late_edges + 1;
        case (step % 4)
            0: begin ph0 = (step < 4); ph4 = !ph0; last_pair0 = next_edge; end
            1: begin ph1 = (step < 4); ph5 = !ph1; pair1_time[step / 4] = next_edge; end
            2: if (step == 2 && en_div) begin
                   div_count = (div_count + 1) % 4;
                   if (div_count == 0)
                       div_clk = !div_clk;
               end
            default: ;
        endcase
        next_edge = next_edge + period_ps() / 8.0;
        next_index = next_index + 1;
        if (pending && next_index == pending_index) begin
            next_edge = next_edge - pending_shift;
            pending = 1'b0;
        end
    endtask

    task automatic emit_shadow();
        if ($realtime > shadow_time(shadow_index) - out_lag_ps + 0.5)
            late_edges = late_edges + 1;
        sh1 = ((shadow_index % 8) < 4);
        sh5 = !sh1;
        shadow_index = next_pair1(shadow_index);
    endtask

    always @(negedge en_div) begin
        div_count = 0;
        div_clk = 1'b0;
    end

endmodule
