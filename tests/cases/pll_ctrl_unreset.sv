// ============================================================================
//  pll_ctrl_unreset.sv  pll_ctrl stand-in with unknown outputs after reset
// ============================================================================

// trim and lock are registers without a reset and spi_miso is never driven,
// so five output bits stay unknown.
module pll_ctrl (
    input  logic       clk_logic,
    input  logic       clk_window,
    input  logic       out_of_window,
    input  logic       rst_n,
    input  logic       spi_sck,
    input  logic       spi_csn,
    input  logic       spi_mosi,
    output logic       spi_miso,
    output logic [2:0] band,
    output logic [2:0] trim,
    output logic       hold,
    output logic       cp_en,
    output logic [1:0] div_sel,
    output logic       out_en,
    output logic       lock
);

    always_ff @(posedge clk_logic) begin
        trim <= trim;
        lock <= lock && out_of_window;
    end

    assign spi_miso = 1'bz;
    assign band     = 3'b100;
    assign hold     = 1'b1;
    assign cp_en    = 1'b0;
    assign div_sel  = 2'b01;
    assign out_en   = 1'b0;

endmodule
