// ============================================================================
//  pll_ctrl_tb.sv  pll_ctrl against an ideal oscillator, for the tests
// ============================================================================

`timescale 1ns/1fs

module pll_ctrl_tb;

    // A 12 ns logic clock makes every window an exact number of logic
    // cycles, so the counts come out exact.
    localparam real LOGIC_PERIOD = 12.0;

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

    pll_ctrl dut (.*);

    // ------------------------------------------------------------------------
    //  Stimulus settings
    // ------------------------------------------------------------------------

    // counts of each band over the search window, the count of the closed
    // loop over the lock window, and the run to make
    integer band_count [8];
    integer lock_count = 128;
    integer stopped    = 0;
    logic   logic_on   = 1'b1;
    logic   window_on  = 1'b1;
    string  run;

    initial begin
        for (int i = 0; i < 8; i++) begin
            integer given;
            band_count[i] = 192;
            if ($value$plusargs($sformatf("c%0d=%%d", i), given)) band_count[i] = given;
        end
        void'($value$plusargs("lock_count=%d", lock_count));
        void'($value$plusargs("stopped=%d", stopped));
        if (!$value$plusargs("run=%s", run)) run = "search";
    end

    // ------------------------------------------------------------------------
    //  Clocks
    // ------------------------------------------------------------------------

    always begin
        #(LOGIC_PERIOD / 2.0);
        if (logic_on) clk_logic = ~clk_logic;
    end

    // The window clock runs at the band's own frequency while the loop is
    // open and at the loop's frequency once the pump is on.
    real window_half;

    initial begin
        #3.1;
        forever begin
            if (cp_en) window_half = lock_count * LOGIC_PERIOD / 64.0 / 2.0;
            else       window_half = band_count[band] * LOGIC_PERIOD / 96.0 / 2.0;
            #(window_half);
            if (window_on && !stopped) clk_window = ~clk_window;
        end
    end

    // ------------------------------------------------------------------------
    //  Register port, mode 0 at 8 MHz
    // ------------------------------------------------------------------------

    task automatic frame(input logic read, input logic [2:0] address,
                         input logic [7:0] data, output logic [7:0] result);
        logic [15:0] bits;
        bits     = {read, address, 4'b0000, data};
        result   = '0;
        spi_csn  = 1'b0;
        #100;
        for (int i = 15; i >= 0; i--) begin
            spi_mosi = bits[i];
            #62.5;
            spi_sck = 1'b1;
            if (i < 8) result[i] = spi_miso;
            #62.5;
            spi_sck = 1'b0;
        end
        #100;
        spi_csn  = 1'b1;
        spi_mosi = 1'b0;
        #200;
    endtask

    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        logic [7:0] ignored;
        frame(1'b0, address, data, ignored);
    endtask

    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        frame(1'b1, address, 8'h00, data);
    endtask

    // ------------------------------------------------------------------------
    //  Output divide sequence, in logic cycles
    // ------------------------------------------------------------------------

    integer cycle = 0;
    integer enable_fell = -1;
    integer select_moved = -1;
    integer enable_rose = -1;

    always @(posedge clk_logic) cycle <= cycle + 1;
    always @(negedge out_en) enable_fell = cycle;
    always @(div_sel) select_moved = cycle;
    always @(posedge out_en) enable_rose = cycle;

    // ------------------------------------------------------------------------
    //  Runs
    // ------------------------------------------------------------------------

    real        released;
    logic [7:0] value;

    task automatic wait_search;
        fork
            wait (dut.control.search_done);
            #40000;
        join_any
        disable fork;
    endtask

    task automatic report_search;
        $display("search_done = %0d", dut.control.search_done);
        $display("band = %0d", band);
        $display("cal_fail = %0d", dut.control.cal_fail);
        for (int i = 2; i >= 0; i--) begin
            $display("step%0d_code = %0d", i, dut.control.step_code[i]);
            $display("step%0d_count = %0d", i, dut.control.step_count[i]);
        end
    endtask

    task automatic wait_lock(input real limit);
        fork
            wait (lock);
            #(limit);
        join_any
        disable fork;
    endtask

    initial begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        released = $realtime;

        // search alone, then the closed loop for up to 16 lock windows
        if (run == "search") begin
            wait_search();
            report_search();
            wait_lock(30000);
            $display("lock = %0d", lock);
            $display("lock_time_ns = %0.1f", $realtime - released);
            $display("state = %0d", dut.control.state);
            $display("cal_fail_final = %0d", dut.control.cal_fail);

        // lock, then the loop drifts to the edge of the lock range and beyond
        end else if (run == "drift") begin
            wait_search();
            wait_lock(30000);
            $display("lock = %0d", lock);
            lock_count = 130;
            #8000;
            $display("lock_at_130 = %0d", lock);
            lock_count = 131;
            #8000;
            $display("lock_at_131 = %0d", lock);
            $display("state = %0d", dut.control.state);

        // lock, then out_of_window, lost on read, relock, restart
        end else if (run == "lost") begin
            wait_search();
            wait_lock(30000);
            $display("lock = %0d", lock);
            out_of_window = 1'b1;
            #100;
            $display("lock_window_high = %0d", lock);
            read_register(3'd2, value);
            $display("status_out = %0d", value);
            out_of_window = 1'b0;
            read_register(3'd2, value);
            $display("status_after = %0d", value);
            read_register(3'd2, value);
            $display("status_again = %0d", value);
            wait_lock(30000);
            $display("relock = %0d", lock);
            $display("state = %0d", dut.control.state);
            write_register(3'd0, 8'h90);
            read_register(3'd0, value);
            $display("control_after_restart = %0d", value);
            $display("state_after_restart = %0d", dut.control.state);
            $display("lock_after_restart = %0d", lock);
            $display("hold_after_restart = %0d", hold);

        // lock, then the reference stops and returns
        end else if (run == "reference") begin
            wait_search();
            wait_lock(30000);
            $display("lock = %0d", lock);
            logic_on = 1'b0;
            #1000;
            $display("lock_reference_stopped = %0d", lock);
            logic_on = 1'b1;
            #500;
            $display("lock_reference_back = %0d", lock);
            $display("state = %0d", dut.control.state);
            read_register(3'd2, value);
            $display("status = %0d", value);

        // lock, then the oscillator stops
        end else if (run == "oscillator") begin
            wait_search();
            wait_lock(30000);
            $display("lock = %0d", lock);
            window_on = 1'b0;
            #1000;
            $display("lock_oscillator_stopped = %0d", lock);
            $display("state = %0d", dut.control.state);

        // band override with auto_relock
        end else if (run == "override") begin
            #100;
            write_register(3'd0, 8'hdb);
            wait (dut.control.state == 3'd2);
            $display("band = %0d", band);
            $display("search_done = %0d", dut.control.search_done);
            $display("steps_latched = %0d", dut.control.step_count != '0);
            wait_lock(30000);
            $display("lock = %0d", lock);
            out_of_window = 1'b1;
            #200;
            out_of_window = 1'b0;
            $display("state = %0d", dut.control.state);

        // register port and output divide
        end else if (run == "registers") begin
            #200;
            read_register(3'd0, value);
            $display("control = %0d", value);
            read_register(3'd1, value);
            $display("trim = %0d", value);
            write_register(3'd1, 8'hfd);
            $display("trim_pins = %0d", trim);
            read_register(3'd1, value);
            $display("trim_read = %0d", value);
            read_register(3'd2, value);
            $display("status = %0d", value);
            write_register(3'd2, 8'hff);
            read_register(3'd2, value);
            $display("status_written = %0d", value);
            read_register(3'd7, value);
            $display("unused = %0d", value);
            $display("div_sel_reset = %0d", div_sel);
            write_register(3'd0, 8'h20);
            #500;
            $display("div_sel = %0d", div_sel);
            $display("out_en = %0d", out_en);
            $display("disable_gap = %0d", select_moved - enable_fell);
            $display("enable_gap = %0d", enable_rose - select_moved);
            read_register(3'd0, value);
            $display("control_written = %0d", value);
            enable_fell = -1;
            write_register(3'd0, 8'h20);
            #500;
            $display("rewrite_disabled = %0d", enable_fell != -1);
            wait_search();
            read_register(3'd3, value);
            $display("count = %0d", value);

        end else begin
            $display("unknown run %s", run);
        end

        $display("finished = 1");
        $finish;
    end

endmodule
