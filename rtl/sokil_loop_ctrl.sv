// -----------------------------------------------------------------------------
// sokil_loop_ctrl.sv  fine-code logic for the transistor loop run
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sokil_loop_ctrl #(
    parameter logic [5:0] PRESET_FINE = 6'd32,
    parameter int         FRAC_BITS   = 4,
    parameter int         HOLD_CYCLES = 2   // cycles the preset is held after reset
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       samp,
    output logic [5:0] fine,
    output logic       tracking,
    output logic       rail
);

    localparam int HOLD_BITS = $clog2(HOLD_CYCLES + 1);

    logic [HOLD_BITS-1:0] hold_count;
    logic                 load;
    logic                 enable;

    // ---------------------------------------------------------------------------
    // Preset release
    // ---------------------------------------------------------------------------

    // The preset is loaded while the count runs, which also discards the
    // decisions of the first cycles, taken before the first injection.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            hold_count <= '0;
        else if (hold_count != HOLD_BITS'(HOLD_CYCLES))
            hold_count <= hold_count + HOLD_BITS'(1);
    end

    assign load   = (hold_count != HOLD_BITS'(HOLD_CYCLES));
    assign enable = !load;

    // ---------------------------------------------------------------------------
    // Frequency-tracking loop
    // ---------------------------------------------------------------------------

    sokil_ftl #(
        .FINE_BITS  (6),
        .FRAC_BITS  (FRAC_BITS),
        .RESET_FINE (PRESET_FINE)
    ) ftl (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .enable      (enable),
        .samp        (samp),
        .preset_fine (PRESET_FINE),
        .load        (load),
        .fine        (fine),
        .tracking    (tracking),
        .rail        (rail)
    );

endmodule
