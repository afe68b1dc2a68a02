// ============================================================================
//  pll_ctrl_cosim.sv  pll_ctrl with one input and one output vector
// ============================================================================

// ngspice's vlnggen reorders the ports of a module, so d_cosim gets exactly
// one input vector and one output vector. Each vector is listed most
// significant bit first on the d_cosim instance.
//
//   inputs   bit   signal              outputs  bit      signal
//            6     clk_logic                    25:23    band[2:0]
//            5     clk_window                   22:20    trim[2:0]
//            4     out_of_window                19       hold
//            3     rst_n                        18       cp_en
//            2     spi_sck                      17:16    div_sel[1:0]
//            1     spi_csn                      15       out_en
//            0     spi_mosi                     14       lock
//                                               13       spi_miso
//                                               12       cal_fail
//                                               11       search_done
//                                               10:8     state
//                                               7:0      count (register 3)
//
// state is 0 settle, 1 search, 2 acquire, 3 locked, 4 lost. cal_fail,
// search_done, state and count are read from inside the design for the
// testbenches and are no ports of pll_ctrl.

module pll_ctrl_cosim (
    input  logic [6:0]  inputs,
    output logic [25:0] outputs
);

    logic [2:0] band;
    logic [2:0] trim;
    logic       hold;
    logic       cp_en;
    logic [1:0] div_sel;
    logic       out_en;
    logic       lock;
    logic       spi_miso;

    pll_ctrl core (
        .clk_logic     (inputs[6]),
        .clk_window    (inputs[5]),
        .out_of_window (inputs[4]),
        .rst_n         (inputs[3]),
        .spi_sck       (inputs[2]),
        .spi_csn       (inputs[1]),
        .spi_mosi      (inputs[0]),
        .spi_miso      (spi_miso),
        .band          (band),
        .trim          (trim),
        .hold          (hold),
        .cp_en         (cp_en),
        .div_sel       (div_sel),
        .out_en        (out_en),
        .lock          (lock)
    );

    assign outputs = {band, trim, hold, cp_en, div_sel, out_en, lock, spi_miso,
                      core.control.cal_fail, core.control.search_done,
                      core.control.state, core.window_count};

endmodule
