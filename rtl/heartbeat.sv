// ============================================================================
//  heartbeat.sv  logic clock toggle for the reference watchdog
// ============================================================================

module heartbeat #(
    parameter int HALF_PERIOD = 8
) (
    input  logic clk,
    input  logic rst_n,
    output logic beat
);

    localparam int WIDTH = $clog2(HALF_PERIOD);
    localparam logic [WIDTH-1:0] LAST = WIDTH'(HALF_PERIOD - 1);

    logic [WIDTH-1:0] phase;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            beat  <= 1'b0;
        end else if (phase == LAST) begin
            phase <= '0;
            beat  <= ~beat;
        end else begin
            phase <= phase + 1'b1;
        end
    end

endmodule
