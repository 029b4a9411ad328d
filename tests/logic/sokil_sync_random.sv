// -----------------------------------------------------------------------------
// sokil_sync_random.sv  synchronizer model that resolves at random
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Replaces rtl/sokil_sync.sv in simulation. A data bit that changes within
// APERTURE of a clock edge, before or after it, is captured as its old or
// its new value at random.
module sokil_sync #(
    parameter int               WIDTH       = 1,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    localparam realtime APERTURE = 0.020;

    logic [WIDTH-1:0] meta;
    logic [WIDTH-1:0] d_last;
    logic [WIDTH-1:0] d_old;
    logic [WIDTH-1:0] sample;
    realtime          changed_at [WIDTH];
    realtime          clocked_at;

    integer           resolved;
    integer           random_picks;

    initial begin
        d_last       = '0;
        d_old        = '0;
        clocked_at   = -1.0;
        random_picks = 0;
        for (int i = 0; i < WIDTH; i++)
            changed_at[i] = -1.0;
    end

    always @(d) begin
        for (int i = 0; i < WIDTH; i++) begin
            if (d[i] !== d_last[i]) begin
                d_old[i]      = d_last[i];
                changed_at[i] = $realtime;
                // a change just after the edge may still have been caught
                if (rst_n && clocked_at >= 0.0 && $realtime - clocked_at < APERTURE) begin
                    random_picks = random_picks + 1;
                    if ($random & 1)
                        meta[i] <= d[i];
                end
            end
        end
        d_last = d;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= RESET_VALUE;
            q    <= RESET_VALUE;
        end else begin
            for (int i = 0; i < WIDTH; i++) begin
                sample[i] = d[i];
                if (changed_at[i] >= 0.0 && $realtime - changed_at[i] < APERTURE) begin
                    random_picks = random_picks + 1;
                    resolved     = $random & 1;
                    sample[i]    = resolved[0] ? d[i] : d_old[i];
                end
            end
            meta       <= sample;
            q          <= meta;
            clocked_at  = $realtime;
        end
    end

endmodule
