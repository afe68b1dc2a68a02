// ============================================================================
//  pll_ctrl_reset_tb.sv  unknown outputs of pll_ctrl around reset
// ============================================================================

`timescale 1ns/1ps

module pll_ctrl_reset_tb;

    localparam int OUTPUTS = 13;

    logic       clk_logic     = 1'b0;
    logic       clk_window    = 1'b0;
    logic       out_of_window = 1'b0;
    logic       rst_n;
    logic       spi_sck       = 1'b0;
    logic       spi_csn       = 1'b1;
    logic       spi_mosi      = 1'b0;
    logic       spi_miso;
    logic [2:0] band;
    logic [2:0] trim;
    logic       hold;
    logic       cp_en;
    logic [1:0] div_sel;
    logic       out_en;
    logic       lock;
    logic       clocks_on     = 1'b0;

    pll_ctrl dut (.*);

    always #6.25 if (clocks_on) clk_logic  = ~clk_logic;
    always #12.7 if (clocks_on) clk_window = ~clk_window;

    // ------------------------------------------------------------------------
    //  Checks
    // ------------------------------------------------------------------------

    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    string              names [OUTPUTS];

    assign outputs = {spi_miso, band, trim, hold, cp_en, div_sel, out_en, lock};

    initial begin
        names = '{"spi_miso", "band[2]", "band[1]", "band[0]", "trim[2]", "trim[1]",
                  "trim[0]", "hold", "cp_en", "div_sel[1]", "div_sel[0]", "out_en", "lock"};
    end

    task automatic check;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (outputs[OUTPUTS-1-i] === 1'bx || outputs[OUTPUTS-1-i] === 1'bz) unknown[i] = 1'b1;
        end
    endtask

    // ------------------------------------------------------------------------
    //  Sequence
    // ------------------------------------------------------------------------

    // Reset is asserted with both clocks stopped, so only the asynchronous
    // assert defines the outputs at the first check.
    initial begin
        #1 rst_n = 1'b0;
        #20 check();
        clocks_on = 1'b1;
        repeat (8) @(negedge clk_logic) check();
        rst_n = 1'b1;
        repeat (400) @(negedge clk_logic) check();

        for (int i = 0; i < OUTPUTS; i++) begin
            if (unknown[i]) $display("unknown %s", names[i]);
        end
        $display("checked %0d", OUTPUTS);
        $finish;
    end

endmodule
