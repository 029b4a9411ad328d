// -----------------------------------------------------------------------------
// sokil_regs.sv  APB register block of the controller
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sokil_regs (
    input  logic       ref_clk,
    input  logic       rst_n,

    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,

    input  logic [7:0] status,
    input  logic [4:0] band,
    input  logic [5:0] fine,
    input  logic [7:0] last_count,

    output logic       enable,
    output logic       standby,
    output logic       preset,
    output logic       track,
    output logic       force_codes,
    output logic       restart,
    output logic       rail_clear,
    output logic [2:0] wtrim,
    output logic [7:0] window,
    output logic [7:0] bias_wait,
    output logic [7:0] fscale,
    output logic [4:0] test_band,
    output logic [5:0] test_fine
);

    // -------------------------------------------------------------------------
    // Address map
    // -------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CTRL     = 4'h0;
    localparam logic [3:0] ADDR_STATUS   = 4'h1;
    localparam logic [3:0] ADDR_BAND     = 4'h2;
    localparam logic [3:0] ADDR_FINE     = 4'h3;
    localparam logic [3:0] ADDR_WTRIM    = 4'h4;
    localparam logic [3:0] ADDR_WINDOW   = 4'h5;
    localparam logic [3:0] ADDR_BIASWAIT = 4'h6;
    localparam logic [3:0] ADDR_FSCALE   = 4'h7;
    localparam logic [3:0] ADDR_TBAND    = 4'h8;
    localparam logic [3:0] ADDR_TFINE    = 4'h9;
    localparam logic [3:0] ADDR_COUNT    = 4'hA;

    localparam int STATUS_RAIL = 2;
    localparam int CTRL_RESTART = 7;

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------

    logic write;

    assign write = psel && penable && pwrite;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b1;
            standby     <= 1'b0;
            preset      <= 1'b0;
            track       <= 1'b0;
            force_codes <= 1'b0;
            restart     <= 1'b0;
            rail_clear  <= 1'b0;
            wtrim       <= 3'd4;
            window      <= 8'd64;
            bias_wait   <= 8'd16;
            fscale      <= 8'd13;
            test_band   <= 5'd16;
            test_fine   <= 6'd32;
        end else begin
            restart    <= write && paddr == ADDR_CTRL && pwdata[CTRL_RESTART];
            rail_clear <= write && paddr == ADDR_STATUS && pwdata[STATUS_RAIL];

            if (write) begin
                case (paddr)
                    ADDR_CTRL: begin
                        enable      <= pwdata[0];
                        standby     <= pwdata[1];
                        preset      <= pwdata[2];
                        track       <= pwdata[3];
                        force_codes <= pwdata[4];
                    end
                    ADDR_WTRIM:    wtrim     <= pwdata[2:0];
                    ADDR_WINDOW:   window    <= pwdata;
                    ADDR_BIASWAIT: bias_wait <= pwdata;
                    ADDR_FSCALE:   fscale    <= pwdata;
                    ADDR_TBAND:    test_band <= pwdata[4:0];
                    ADDR_TFINE:    test_fine <= pwdata[5:0];
                    default: ;
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------

    logic [7:0] selected;

    always_comb begin
        case (paddr)
            ADDR_CTRL:     selected = {3'b0, force_codes, track, preset, standby, enable};
            ADDR_STATUS:   selected = status;
            ADDR_BAND:     selected = {3'b0, band};
            ADDR_FINE:     selected = {2'b0, fine};
            ADDR_WTRIM:    selected = {5'b0, wtrim};
            ADDR_WINDOW:   selected = window;
            ADDR_BIASWAIT: selected = bias_wait;
            ADDR_FSCALE:   selected = fscale;
            ADDR_TBAND:    selected = {3'b0, test_band};
            ADDR_TFINE:    selected = {2'b0, test_fine};
            ADDR_COUNT:    selected = last_count;
            default:       selected = 8'h00;
        endcase
    end

    assign prdata = (psel && !pwrite) ? selected : 8'h00;

endmodule
