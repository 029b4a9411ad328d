// -----------------------------------------------------------------------------
// cosim_bits.sv  walking codes for the d_cosim bit-order test
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module cosim_bits (
    input  logic       ref_clk,
    input  logic       rst_n,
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
    output logic       lol
);

    integer trace;
    integer cycle;

    assign en_bias = 1'b0;
    assign wake    = 1'b0;
    assign en_div  = 1'b0;
    assign inj_en  = 1'b0;
    assign lock    = 1'b0;
    assign lol     = 1'b0;

    // steps of 7, 3 and 5 from odd starts set every bit both ways within a few cycles
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            fine  <= 6'd38;
            band  <= 5'd9;
            wtrim <= 3'd2;
        end else begin
            fine  <= fine + 6'd7;
            band  <= band + 5'd3;
            wtrim <= wtrim + 3'd5;
        end

    initial begin
        cycle = 0;
        trace = $fopen("bits_trace.txt", "w");
        $fdisplay(trace, "# cycle time_ns wtrim band fine");
        $fflush(trace);
    end

    always @(negedge ref_clk)
        if (rst_n) begin
            $fdisplay(trace, "%0d %0.3f %0d %0d %0d", cycle, $realtime, wtrim, band, fine);
            $fflush(trace);
            cycle = cycle + 1;
        end

endmodule
