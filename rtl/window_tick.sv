// ============================================================================
//  window_tick.sv  window clock divided into a slow toggle
// ============================================================================

module window_tick #(
    parameter int TICK_CYCLES = 4
) (
    input  logic clk_window,
    input  logic rst_n,
    output logic tick
);

    localparam int WIDTH = $clog2(TICK_CYCLES);
    localparam logic [WIDTH-1:0] LAST = WIDTH'(TICK_CYCLES - 1);

    logic [WIDTH-1:0] phase;

    always_ff @(posedge clk_window or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            tick  <= 1'b0;
        end else if (phase == LAST) begin
            phase <= '0;
            tick  <= ~tick;
        end else begin
            phase <= phase + 1'b1;
        end
    end

endmodule
