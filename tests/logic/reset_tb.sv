// -----------------------------------------------------------------------------
// reset_tb.sv  unknown outputs of sokil_ctrl through reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    logic       rst_n;
    logic       ref_clk;
    logic       div_clk;
    logic       early_a, late_a, early_b, late_b, level;
    logic       standby;
    logic       psel, penable, pwrite;
    logic [3:0] paddr;
    logic [7:0] pwdata;

    logic       en_bias, wake, en_div, inj_en, lock, lol;
    logic [2:0] wtrim;
    logic [4:0] band;
    logic [5:0] fine;
    logic [7:0] prdata;

    sokil_ctrl dut (.*);

    logic [31:0] outputs;
    integer      unknown;
    integer      checks;

    assign outputs = {en_bias, wake, en_div, inj_en, lock, lol, wtrim, band, fine, prdata};

    // Count every output bit that is X or Z at this instant.
    task automatic count_unknown(input string where);
        integer found;
        found = 0;
        for (int i = 0; i < 32; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                found = found + 1;
        if (found != 0)
            $display("unknown at %s: %0d bits, outputs %b", where, found, outputs);
        unknown = unknown + found;
        checks  = checks + 1;
    endtask

    // ref_clk at 100 MHz, div_clk at 100.4 MHz once it runs
    logic div_run;

    always #5 ref_clk = ~ref_clk;
    always #4.98 if (div_run) div_clk = ~div_clk;

    initial begin
        unknown = 0;
        checks  = 0;
        div_run = 1'b0;
        ref_clk = 1'b0;
        div_clk = 1'b0;
        {early_a, late_a, early_b, late_b, level, standby} = '0;
        {psel, penable, pwrite, paddr, pwdata} = '0;

        // rst_n starts unknown, as at power-up, and falls with both clocks still
        #1   rst_n = 1'b0;
        #0.5 count_unknown("reset, no clock edge");
        #40  count_unknown("reset, ref_clk running");
        #2   rst_n = 1'b1;
        repeat (40) @(posedge ref_clk);
        #1   count_unknown("released, div_clk stopped");

        // every register through the APB port
        for (int address = 0; address < 16; address++) begin
            @(posedge ref_clk);
            #1 paddr = 4'(address);
            psel = 1'b1;
            @(posedge ref_clk);
            #1 penable = 1'b1;
            #1 count_unknown("APB read");
            @(posedge ref_clk);
            #1 psel = 1'b0;
            penable = 1'b0;
        end

        div_run = 1'b1;
        repeat (200) @(posedge ref_clk);
        #1 count_unknown("released, div_clk running");

        $display("reset checks: %0d", checks);
        $display("reset unknown outputs: %0d", unknown);
        $finish;
    end

endmodule
