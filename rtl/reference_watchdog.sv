// ============================================================================
//  reference_watchdog.sv  loss of the logic clock seen from the window clock
// ============================================================================

module reference_watchdog #(
    parameter int TIMEOUT       = 16,
    parameter int RELEASE_EDGES = 2
) (
    input  logic clk_window,
    input  logic rst_n,
    input  logic beat,
    output logic expired
);

    localparam int SILENT_WIDTH = $clog2(TIMEOUT);
    localparam int RETURN_WIDTH = $clog2(RELEASE_EDGES + 1);
    localparam logic [SILENT_WIDTH-1:0] SILENT_LAST = SILENT_WIDTH'(TIMEOUT - 1);
    localparam logic [RETURN_WIDTH-1:0] RETURN_LAST = RETURN_WIDTH'(RELEASE_EDGES - 1);

    logic                    beat_sync;
    logic                    beat_last;
    logic                    edge_seen;
    logic [SILENT_WIDTH-1:0] silent;
    logic [RETURN_WIDTH-1:0] returns;

    synchroniser beat_synchroniser (
        .clk   (clk_window),
        .rst_n (rst_n),
        .d     (beat),
        .q     (beat_sync)
    );

    assign edge_seen = beat_sync ^ beat_last;

    // Release waits for several edges, so that the logic clock has run long
    // enough to see expired through its own synchroniser and drop lock first.
    always_ff @(posedge clk_window or negedge rst_n) begin
        if (!rst_n) begin
            beat_last <= 1'b0;
            silent    <= '0;
            returns   <= '0;
            expired   <= 1'b0;
        end else begin
            beat_last <= beat_sync;

            if (edge_seen) begin
                silent <= '0;
                if (expired) begin
                    if (returns == RETURN_LAST) begin
                        expired <= 1'b0;
                        returns <= '0;
                    end else begin
                        returns <= returns + 1'b1;
                    end
                end
            end else if (silent == SILENT_LAST) begin
                expired <= 1'b1;
                returns <= '0;
            end else begin
                silent <= silent + 1'b1;
            end
        end
    end

endmodule
