// ============================================================================
//  window_count.sv  logic clock count over a window of ticks
// ============================================================================

module window_count #(
    parameter int TICK_CYCLES   = 4,
    parameter int SEARCH_WINDOW = 96,
    parameter int LOCK_WINDOW   = 64,
    parameter int STALL_CYCLES  = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tick,
    input  logic       start,
    input  logic       search,
    input  logic       stop,
    output logic       done,
    output logic [7:0] count
);

    localparam logic [4:0] SEARCH_TICKS = 5'(SEARCH_WINDOW / TICK_CYCLES);
    localparam logic [4:0] LOCK_TICKS   = 5'(LOCK_WINDOW / TICK_CYCLES);
    localparam logic [5:0] STALL_LAST   = 6'(STALL_CYCLES - 1);

    logic       tick_last;
    logic       tick_edge;
    logic       waiting;
    logic       counting;
    logic [4:0] ticks_left;
    logic [7:0] elapsed;
    logic [5:0] quiet;

    // The window clock arrives as a toggle every TICK_CYCLES of its cycles,
    // so a window opens and closes on tick edges and spans a whole number of
    // them.
    assign tick_edge = tick ^ tick_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick_last  <= 1'b0;
            waiting    <= 1'b0;
            counting   <= 1'b0;
            ticks_left <= '0;
            elapsed    <= '0;
            quiet      <= '0;
            done       <= 1'b0;
            count      <= '0;
        end else begin
            tick_last <= tick;
            done      <= 1'b0;

            if (stop) begin
                waiting  <= 1'b0;
                counting <= 1'b0;
            end else if (start) begin
                waiting    <= 1'b1;
                counting   <= 1'b0;
                quiet      <= '0;
                ticks_left <= search ? SEARCH_TICKS : LOCK_TICKS;
            end else if (waiting || counting) begin
                quiet <= tick_edge ? '0 : quiet + 1'b1;

                // A window clock that stops ends the window at full scale,
                // so a dead oscillator reads as the slowest band.
                if (!tick_edge && quiet == STALL_LAST) begin
                    waiting  <= 1'b0;
                    counting <= 1'b0;
                    done     <= 1'b1;
                    count    <= 8'hff;

                // first edge opens the window
                end else if (waiting) begin
                    if (tick_edge) begin
                        waiting  <= 1'b0;
                        counting <= 1'b1;
                        elapsed  <= '0;
                    end

                // last edge closes it
                end else if (tick_edge && ticks_left == 5'd1) begin
                    counting <= 1'b0;
                    done     <= 1'b1;
                    count    <= (elapsed == 8'hff) ? 8'hff : elapsed + 1'b1;
                end else begin
                    if (tick_edge) ticks_left <= ticks_left - 1'b1;
                    if (elapsed != 8'hff) elapsed <= elapsed + 1'b1;
                end
            end
        end
    end

endmodule
