// ============================================================================
//  pll_ctrl.sv  namlc control logic, top level
// ============================================================================

module pll_ctrl #(

    // sequence lengths, logic cycles
    parameter int SETTLE_CYCLES      = 48,
    parameter int BAND_SETTLE_CYCLES = 8,

    // windows, window cycles
    parameter int TICK_CYCLES        = 4,
    parameter int SEARCH_WINDOW      = 96,
    parameter int LOCK_WINDOW        = 64,

    // Search thresholds, in counts of the logic clock over the search window.
    // One count is fvco/192, about 39 MHz at 7.5 GHz. A bit is kept at a
    // count of at most 192 plus half a band step. The measured step of 77 to
    // 114 MHz makes that 1.0 to 1.5 counts, and a whole count of at most 193
    // stands for a true count below 194. With a band width W of about 340 MHz
    // and a step of up to 125 MHz, code 000 fails at a band 1 count of 200 or
    // more (band 1 more than a step plus W/2, 295 MHz or 7.6 counts, below
    // the target) and code 111 at a band 7 count of 187 or less (band 7 more
    // than W/2, 170 MHz or 4.4 counts, above it).
    parameter int SEARCH_COUNT       = 192,
    parameter int KEEP_COUNT         = 193,
    parameter int FAIL_BAND1_COUNT   = 200,
    parameter int FAIL_BAND7_COUNT   = 187,

    // lock detection, counts over the lock window and window numbers
    parameter int LOCK_COUNT         = 128,
    parameter int LOCK_TOLERANCE     = 1,
    parameter int LOST_TOLERANCE     = 2,
    parameter int LOCK_WINDOWS       = 4,
    parameter int ACQUIRE_WINDOWS    = 8,

    // timeouts, in logic cycles except the watchdog (window cycles)
    parameter int STALL_CYCLES       = 32,
    parameter int HEARTBEAT_CYCLES   = 8,
    parameter int WATCHDOG_CYCLES    = 16,

    // output divide change
    parameter int GAP_CYCLES         = 4
) (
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

    logic       logic_rst_n;
    logic       window_rst_n;

    logic       tick;
    logic       tick_sync;
    logic       beat;
    logic       expired;
    logic       expired_sync;
    logic       window_sync;
    logic       sck_sync;
    logic       csn_sync;
    logic       mosi_sync;

    logic       window_start;
    logic       window_search;
    logic       window_stop;
    logic       window_done;
    logic [7:0] window_count;

    logic       restart;
    logic       override_en;
    logic [2:0] override_band;
    logic [1:0] divide;
    logic       auto_relock;
    logic       sequencer_lock;
    logic       cal_fail;
    logic       search_done;
    logic       lost;

    logic [2:0] read_address;
    logic       read_now;
    logic [7:0] read_data;
    logic       write;
    logic [2:0] write_address;
    logic [7:0] write_data;

    // ------------------------------------------------------------------------
    //  Resets
    // ------------------------------------------------------------------------

    reset_sync logic_reset (
        .clk        (clk_logic),
        .rst_n      (rst_n),
        .rst_sync_n (logic_rst_n)
    );

    reset_sync window_reset (
        .clk        (clk_window),
        .rst_n      (rst_n),
        .rst_sync_n (window_rst_n)
    );

    // ------------------------------------------------------------------------
    //  Window clock domain
    // ------------------------------------------------------------------------

    window_tick #(
        .TICK_CYCLES (TICK_CYCLES)
    ) ticks (
        .clk_window (clk_window),
        .rst_n      (window_rst_n),
        .tick       (tick)
    );

    reference_watchdog #(
        .TIMEOUT (WATCHDOG_CYCLES)
    ) watchdog (
        .clk_window (clk_window),
        .rst_n      (window_rst_n),
        .beat       (beat),
        .expired    (expired)
    );

    // ------------------------------------------------------------------------
    //  Crossings into the logic clock
    // ------------------------------------------------------------------------

    synchroniser tick_synchroniser (
        .clk (clk_logic), .rst_n (logic_rst_n), .d (tick), .q (tick_sync)
    );

    synchroniser expired_synchroniser (
        .clk (clk_logic), .rst_n (logic_rst_n), .d (expired), .q (expired_sync)
    );

    synchroniser window_synchroniser (
        .clk (clk_logic), .rst_n (logic_rst_n), .d (out_of_window), .q (window_sync)
    );

    synchroniser sck_synchroniser (
        .clk (clk_logic), .rst_n (logic_rst_n), .d (spi_sck), .q (sck_sync)
    );

    synchroniser #(
        .RESET (1'b1)
    ) csn_synchroniser (
        .clk (clk_logic), .rst_n (logic_rst_n), .d (spi_csn), .q (csn_sync)
    );

    synchroniser mosi_synchroniser (
        .clk (clk_logic), .rst_n (logic_rst_n), .d (spi_mosi), .q (mosi_sync)
    );

    // ------------------------------------------------------------------------
    //  Logic clock domain
    // ------------------------------------------------------------------------

    heartbeat #(
        .HALF_PERIOD (HEARTBEAT_CYCLES)
    ) pulse (
        .clk   (clk_logic),
        .rst_n (logic_rst_n),
        .beat  (beat)
    );

    window_count #(
        .TICK_CYCLES   (TICK_CYCLES),
        .SEARCH_WINDOW (SEARCH_WINDOW),
        .LOCK_WINDOW   (LOCK_WINDOW),
        .STALL_CYCLES  (STALL_CYCLES)
    ) counter (
        .clk    (clk_logic),
        .rst_n  (logic_rst_n),
        .tick   (tick_sync),
        .start  (window_start),
        .search (window_search),
        .stop   (window_stop),
        .done   (window_done),
        .count  (window_count)
    );

    sequencer #(
        .SETTLE_CYCLES      (SETTLE_CYCLES),
        .BAND_SETTLE_CYCLES (BAND_SETTLE_CYCLES),
        .SEARCH_COUNT       (SEARCH_COUNT),
        .KEEP_COUNT         (KEEP_COUNT),
        .FAIL_BAND1_COUNT   (FAIL_BAND1_COUNT),
        .FAIL_BAND7_COUNT   (FAIL_BAND7_COUNT),
        .LOCK_COUNT         (LOCK_COUNT),
        .LOCK_TOLERANCE     (LOCK_TOLERANCE),
        .LOST_TOLERANCE     (LOST_TOLERANCE),
        .LOCK_WINDOWS       (LOCK_WINDOWS),
        .ACQUIRE_WINDOWS    (ACQUIRE_WINDOWS)
    ) control (
        .clk            (clk_logic),
        .rst_n          (logic_rst_n),
        .restart        (restart),
        .override_en    (override_en),
        .override_band  (override_band),
        .auto_relock    (auto_relock),
        .out_of_window  (window_sync),
        .reference_lost (expired_sync),
        .window_done    (window_done),
        .window_count   (window_count),
        .window_start   (window_start),
        .window_search  (window_search),
        .window_stop    (window_stop),
        .band           (band),
        .hold           (hold),
        .cp_en          (cp_en),
        .lock           (sequencer_lock),
        .cal_fail       (cal_fail),
        .search_done    (search_done),
        .lost           (lost)
    );

    spi_port port (
        .clk           (clk_logic),
        .rst_n         (logic_rst_n),
        .sck           (sck_sync),
        .csn           (csn_sync),
        .mosi          (mosi_sync),
        .read_data     (read_data),
        .read_address  (read_address),
        .read_now      (read_now),
        .write         (write),
        .write_address (write_address),
        .write_data    (write_data),
        .miso          (spi_miso)
    );

    registers map (
        .clk           (clk_logic),
        .rst_n         (logic_rst_n),
        .write         (write),
        .write_address (write_address),
        .write_data    (write_data),
        .read_address  (read_address),
        .read_now      (read_now),
        .read_data     (read_data),
        .lock          (sequencer_lock && !expired_sync),
        .lost_event    (lost),
        .cal_fail      (cal_fail),
        .search_done   (search_done),
        .band          (band),
        .out_of_window (window_sync),
        .count         (window_count),
        .override_en   (override_en),
        .override_band (override_band),
        .divide        (divide),
        .auto_relock   (auto_relock),
        .restart       (restart),
        .trim          (trim)
    );

    output_divide #(
        .GAP_CYCLES (GAP_CYCLES)
    ) divider (
        .clk     (clk_logic),
        .rst_n   (logic_rst_n),
        .request (divide),
        .div_sel (div_sel),
        .out_en  (out_en)
    );

    // ------------------------------------------------------------------------
    //  Lock flag
    // ------------------------------------------------------------------------

    // The watchdog gates lock directly, because a lost reference also stops
    // the logic clock that would clear it.
    assign lock = sequencer_lock && !expired;

endmodule
