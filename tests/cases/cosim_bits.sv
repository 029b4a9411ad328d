// -----------------------------------------------------------------------------
// cosim_bits.sv  walking fine code for the d_cosim bit-order test
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module cosim_bits (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       samp,
    output logic [5:0] fine,
    output logic       tracking,
    output logic       rail
);

    integer trace;
    integer cycle;

    assign tracking = 1'b0;
    assign rail     = 1'b0;

    // steps of 7 from 38 set every bit both ways within a few cycles
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            fine <= 6'd38;
        else
            fine <= fine + 6'd7;

    initial begin
        cycle = 0;
        trace = $fopen("ftl_trace.txt", "w");
        $fdisplay(trace, "# cycle time_ns samp fine tracking rail");
        $fflush(trace);
    end

    always @(negedge ref_clk)
        if (rst_n) begin
            $fdisplay(trace, "%0d %0.3f %b %0d %b %b",
                      cycle, $realtime, samp, fine, tracking, rail);
            $fflush(trace);
            cycle = cycle + 1;
        end

endmodule
