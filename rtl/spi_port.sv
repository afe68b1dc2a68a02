// ============================================================================
//  spi_port.sv  register port, SPI mode 0 oversampled by the logic clock
// ============================================================================

module spi_port (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sck,
    input  logic       csn,
    input  logic       mosi,
    input  logic [7:0] read_data,
    output logic [2:0] read_address,
    output logic       read_now,
    output logic       write,
    output logic [2:0] write_address,
    output logic [7:0] write_data,
    output logic       miso
);

    logic        sck_last;
    logic        rise;
    logic        fall;
    logic [4:0]  bits;
    logic [14:0] frame;
    logic [7:0]  shift_out;
    logic        capture;

    assign rise = sck && !sck_last;
    assign fall = !sck && sck_last;

    // Frame: read bit, three address bits, four reserved bits, eight data
    // bits. The header is complete after eight rising edges.
    assign read_address = frame[6:4];
    assign capture      = !csn && fall && bits == 5'd8;
    assign read_now     = capture && frame[7];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sck_last      <= 1'b0;
            bits          <= '0;
            frame         <= '0;
            shift_out     <= '0;
            write         <= 1'b0;
            write_address <= '0;
            write_data    <= '0;
            miso          <= 1'b0;
        end else begin
            sck_last <= sck;
            write    <= 1'b0;

            if (csn) begin
                bits <= '0;
                miso <= 1'b0;
            end else begin

                // sample on the rising edge
                if (rise && bits != 5'd16) begin
                    frame <= {frame[13:0], mosi};
                    bits  <= bits + 1'b1;
                    if (bits == 5'd15 && !frame[14]) begin
                        write         <= 1'b1;
                        write_address <= frame[13:11];
                        write_data    <= {frame[6:0], mosi};
                    end
                end

                // Shift out on the falling edge. miso follows the pin by at
                // most three logic cycles (39 ns), which leaves 23 ns of
                // setup before the next rising edge at 8 MHz.
                if (capture) begin
                    miso      <= read_data[7];
                    shift_out <= {read_data[6:0], 1'b0};
                end else if (fall && bits > 5'd8) begin
                    miso      <= (bits == 5'd16) ? 1'b0 : shift_out[7];
                    shift_out <= {shift_out[6:0], 1'b0};
                end
            end
        end
    end

endmodule
