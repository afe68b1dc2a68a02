// ============================================================================
//  output_divide.sv  output enable around a change of the output divide
// ============================================================================

module output_divide #(
    parameter int GAP_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] request,
    output logic [1:0] div_sel,
    output logic       out_en
);

    localparam int WIDTH = $clog2(GAP_CYCLES);
    localparam logic [WIDTH-1:0] LAST = WIDTH'(GAP_CYCLES - 1);

    logic [WIDTH-1:0] gap;
    logic             applied;

    // out_en falls, div_sel follows after the gap and out_en returns after a
    // second gap. A new request during the sequence starts it again. After
    // reset only the second gap is run.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            div_sel <= 2'b01;
            out_en  <= 1'b0;
            gap     <= '0;
            applied <= 1'b1;
        end else if (request != div_sel && applied) begin
            out_en  <= 1'b0;
            gap     <= '0;
            applied <= 1'b0;
        end else if (!out_en) begin
            if (gap == LAST) begin
                gap <= '0;
                if (applied) begin
                    out_en <= 1'b1;
                end else begin
                    div_sel <= request;
                    applied <= 1'b1;
                end
            end else begin
                gap <= gap + 1'b1;
            end
        end
    end

endmodule
