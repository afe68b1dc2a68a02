// ============================================================================
//  sequencer.sv  start-up sequence, band search and lock detection
// ============================================================================

module sequencer #(
    parameter int SETTLE_CYCLES      = 48,
    parameter int BAND_SETTLE_CYCLES = 8,
    parameter int SEARCH_COUNT       = 192,
    parameter int KEEP_COUNT         = 193,
    parameter int FAIL_BAND1_COUNT   = 200,
    parameter int FAIL_BAND7_COUNT   = 187,
    parameter int LOCK_COUNT         = 128,
    parameter int LOCK_TOLERANCE     = 1,
    parameter int LOST_TOLERANCE     = 2,
    parameter int LOCK_WINDOWS       = 4,
    parameter int ACQUIRE_WINDOWS    = 8
) (
    input  logic       clk,
    input  logic       rst_n,

    // control
    input  logic       restart,
    input  logic       override_en,
    input  logic [2:0] override_band,
    input  logic       auto_relock,
    input  logic       out_of_window,
    input  logic       reference_lost,

    // window counter
    input  logic       window_done,
    input  logic [7:0] window_count,
    output logic       window_start,
    output logic       window_search,
    output logic       window_stop,

    // analog controls and status
    output logic [2:0] band,
    output logic       hold,
    output logic       cp_en,
    output logic       lock,
    output logic       cal_fail,
    output logic       search_done,
    output logic       lost
);

    localparam logic [2:0] SETTLE  = 3'd0;
    localparam logic [2:0] SEARCH  = 3'd1;
    localparam logic [2:0] ACQUIRE = 3'd2;
    localparam logic [2:0] LOCKED  = 3'd3;
    localparam logic [2:0] LOST    = 3'd4;

    localparam logic [5:0] SETTLE_LAST      = 6'(SETTLE_CYCLES - 1);
    localparam logic [5:0] BAND_SETTLE_LAST = 6'(BAND_SETTLE_CYCLES - 1);
    localparam logic [7:0] TARGET           = 8'(SEARCH_COUNT);
    localparam logic [7:0] KEEP             = 8'(KEEP_COUNT);
    localparam logic [7:0] FAIL_BAND1       = 8'(FAIL_BAND1_COUNT);
    localparam logic [7:0] FAIL_BAND7       = 8'(FAIL_BAND7_COUNT);
    localparam logic [7:0] LOCK_LOW         = 8'(LOCK_COUNT - LOCK_TOLERANCE);
    localparam logic [7:0] LOCK_HIGH        = 8'(LOCK_COUNT + LOCK_TOLERANCE);
    localparam logic [7:0] LOST_LOW         = 8'(LOCK_COUNT - LOST_TOLERANCE);
    localparam logic [7:0] LOST_HIGH        = 8'(LOCK_COUNT + LOST_TOLERANCE);
    localparam logic [2:0] GOOD_LAST        = 3'(LOCK_WINDOWS - 1);
    localparam logic [3:0] ACQUIRE_LAST     = 4'(ACQUIRE_WINDOWS - 1);

    logic [2:0]      state;
    logic [5:0]      timer;
    logic [1:0]      step;
    logic            measuring;
    logic            judging;
    logic [2:0][2:0] step_code;
    logic [2:0][7:0] step_count;
    logic [2:0]      good_run;
    logic [3:0]      windows;

    logic            keep;
    logic [2:0]      step_bit;
    logic [2:0]      decided;
    logic            paired;
    logic [7:0]      even_count;
    logic [7:0]      even_offset;
    logic [7:0]      odd_offset;
    logic [2:0]      chosen;
    logic            in_lock;
    logic            outside;
    logic            disturbed;
    logic            locking;
    logic [2:0]      end_code;
    logic [7:0]      end_count;
    logic            range_fail;

    assign window_search = state == SEARCH;
    assign window_stop   = state == SETTLE;

    // ------------------------------------------------------------------------
    //  Search decision
    // ------------------------------------------------------------------------

    // A faster band gives a lower count, so a count at or below the target
    // plus half a band step keeps the lower band.
    assign keep     = window_count <= KEEP;
    assign step_bit = 3'b001 << step;
    assign decided  = keep ? band : band & ~step_bit;

    // ------------------------------------------------------------------------
    //  Final choice
    // ------------------------------------------------------------------------

    // A count carries up to one count of error, so the keep rule alone can
    // end on a band further from the target than its neighbour. The last two
    // codes are compared on their own counts instead, and a tie keeps the
    // keep rule's result. Code 000 is never counted and is taken as decided.
    function automatic logic [7:0] offset(input logic [7:0] count);
        return (count >= TARGET) ? count - TARGET : TARGET - count;
    endfunction

    // xy0 counted in step 1 when y is set, else in step 2
    assign paired      = band[2:1] != 2'b00;
    assign even_count  = band[1] ? step_count[1] : step_count[2];
    assign even_offset = offset(even_count);
    assign odd_offset  = offset(window_count);

    always_comb begin
        chosen = decided;
        if (paired && even_offset < odd_offset) chosen = band & 3'b110;
        if (paired && odd_offset < even_offset) chosen = band;
    end

    // Code 111 is judged on its own count and code 000 on band 1's count,
    // each taken from the step that latched it.
    assign end_code = (band == 3'b111) ? 3'b111 : 3'b001;

    always_comb begin
        end_count = '0;
        for (int i = 0; i < 3; i++) begin
            if (step_code[i] == end_code) end_count = step_count[i];
        end
    end

    assign range_fail = (band == 3'b111 && end_count <= FAIL_BAND7)
                     || (band == 3'b000 && end_count >= FAIL_BAND1);

    // ------------------------------------------------------------------------
    //  Lock window judgement
    // ------------------------------------------------------------------------

    assign in_lock   = window_count >= LOCK_LOW && window_count <= LOCK_HIGH;
    assign outside   = window_count < LOST_LOW || window_count > LOST_HIGH;
    assign disturbed = out_of_window || reference_lost;
    assign locking   = in_lock && !disturbed && good_run == GOOD_LAST && !cal_fail;

    // ------------------------------------------------------------------------
    //  Sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            timer        <= '0;
            step         <= 2'd2;
            measuring    <= 1'b0;
            judging      <= 1'b0;
            step_code    <= '0;
            step_count   <= '0;
            good_run     <= '0;
            windows      <= '0;
            band         <= 3'b100;
            cal_fail     <= 1'b0;
            search_done  <= 1'b0;
            lost         <= 1'b0;
            window_start <= 1'b0;
            hold         <= 1'b1;
            cp_en        <= 1'b0;
            lock         <= 1'b0;
        end else begin
            window_start <= 1'b0;
            lost         <= 1'b0;
            hold         <= state == SETTLE || state == SEARCH;
            cp_en        <= state != SETTLE && state != SEARCH;
            lock         <= state == LOCKED && !cal_fail;

            if (restart || (state == LOST && auto_relock)) begin
                state       <= SETTLE;
                timer       <= '0;
                band        <= 3'b100;
                cal_fail    <= 1'b0;
                search_done <= 1'b0;
            end else begin
                case (state)

                    // hold at mid-range, pump off
                    SETTLE: begin
                        band <= override_en ? override_band : 3'b100;
                        if (timer == SETTLE_LAST) begin
                            timer     <= '0;
                            step      <= 2'd2;
                            measuring <= 1'b0;
                            judging   <= 1'b0;
                            good_run  <= '0;
                            windows   <= '0;
                            if (override_en) begin
                                state        <= ACQUIRE;
                                search_done  <= 1'b1;
                                window_start <= 1'b1;
                            end else begin
                                state <= SEARCH;
                            end
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    // one bit a step, most significant first
                    SEARCH: begin
                        if (judging) begin
                            state        <= ACQUIRE;
                            cal_fail     <= range_fail;
                            search_done  <= 1'b1;
                            window_start <= 1'b1;
                        end else if (!measuring) begin
                            if (timer == BAND_SETTLE_LAST) begin
                                timer        <= '0;
                                measuring    <= 1'b1;
                                window_start <= 1'b1;
                            end else begin
                                timer <= timer + 1'b1;
                            end
                        end else if (window_done) begin
                            step_code[step]  <= band;
                            step_count[step] <= window_count;
                            measuring        <= 1'b0;
                            if (step == 2'd0) begin
                                band    <= chosen;
                                judging <= 1'b1;
                            end else begin
                                band <= decided | (step_bit >> 1);
                                step <= step - 1'b1;
                            end
                        end
                    end

                    // loop closed, waiting for lock windows in range
                    ACQUIRE, LOST: begin
                        if (window_done) begin
                            window_start <= 1'b1;
                            if (state == ACQUIRE && windows != ACQUIRE_LAST + 1'b1) begin
                                windows <= windows + 1'b1;
                            end
                            if (locking) begin
                                state    <= LOCKED;
                                good_run <= '0;
                            end else begin
                                if (in_lock && !disturbed) begin
                                    if (good_run != GOOD_LAST) good_run <= good_run + 1'b1;
                                end else begin
                                    good_run <= '0;
                                end
                                if (state == ACQUIRE && windows == ACQUIRE_LAST) cal_fail <= 1'b1;
                            end
                        end else if (disturbed) begin
                            good_run <= '0;
                        end
                    end

                    // one bad window or a disturbance drops lock
                    LOCKED: begin
                        if (window_done) window_start <= 1'b1;
                        if (disturbed || (window_done && outside)) begin
                            lost  <= 1'b1;
                            state <= LOST;
                        end
                    end

                    default: state <= SETTLE;

                endcase
            end
        end
    end

endmodule
