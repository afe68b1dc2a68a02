// ============================================================================
//  registers.sv  control, trim, status and count registers
// ============================================================================

module registers (
    input  logic       clk,
    input  logic       rst_n,

    // register port
    input  logic       write,
    input  logic [2:0] write_address,
    input  logic [7:0] write_data,
    input  logic [2:0] read_address,
    input  logic       read_now,
    output logic [7:0] read_data,

    // status
    input  logic       lock,
    input  logic       lost_event,
    input  logic       cal_fail,
    input  logic       search_done,
    input  logic [2:0] band,
    input  logic       out_of_window,
    input  logic [7:0] count,

    // control
    output logic       override_en,
    output logic [2:0] override_band,
    output logic [1:0] divide,
    output logic       auto_relock,
    output logic       restart,
    output logic [2:0] trim
);

    logic lost;

    // ------------------------------------------------------------------------
    //  Writes
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            override_en   <= 1'b0;
            override_band <= 3'b000;
            divide        <= 2'b01;
            auto_relock   <= 1'b0;
            restart       <= 1'b0;
            trim          <= 3'b011;
        end else begin
            restart <= 1'b0;
            if (write && write_address == 3'd0) begin
                override_en   <= write_data[0];
                override_band <= write_data[3:1];
                divide        <= write_data[5:4];
                auto_relock   <= write_data[6];
                restart       <= write_data[7];
            end
            if (write && write_address == 3'd1) begin
                trim <= write_data[2:0];
            end
        end
    end

    // ------------------------------------------------------------------------
    //  Sticky loss of lock
    // ------------------------------------------------------------------------

    // A loss in the cycle of the read is kept for the next read.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lost <= 1'b0;
        end else if (lost_event) begin
            lost <= 1'b1;
        end else if (read_now && read_address == 3'd2) begin
            lost <= 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    //  Reads
    // ------------------------------------------------------------------------

    always_comb begin
        case (read_address)
            3'd0:    read_data = {1'b0, auto_relock, divide, override_band, override_en};
            3'd1:    read_data = {5'b0, trim};
            3'd2:    read_data = {out_of_window, band, search_done, cal_fail, lost, lock};
            3'd3:    read_data = count;
            default: read_data = 8'h00;
        endcase
    end

endmodule
