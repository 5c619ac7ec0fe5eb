// ---------------------------------------------------------------------------
// beryl_seq.sv  conversion sequencer of the beryl-mac column
// ---------------------------------------------------------------------------

module beryl_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        dec,
    input  logic        range_in,
    input  logic [15:0] act_in,
    output logic        qrst,
    output logic        rst_int,
    output logic        integrate,
    output logic        done,
    output logic        overflow,
    output logic [7:0]  count,
    output logic        range_q,
    output logic [15:0] act_q
);

    // -----------------------------------------------------------------------
    // States and lengths
    // -----------------------------------------------------------------------

    localparam logic [1:0] IDLE      = 2'd0;
    localparam logic [1:0] SETTLE    = 2'd1;
    localparam logic [1:0] INTEGRATE = 2'd2;
    localparam logic [1:0] LATCH     = 2'd3;

    localparam logic [6:0] SETTLE_LAST    = 7'd7;     // 8 clocks
    localparam logic [6:0] INTEGRATE_LAST = 7'd127;   // 128 clocks
    localparam logic [7:0] COUNT_FULL     = 8'd128;   // every decision 1

    // C_INT is released V_TH - V_RST below the trip point, so the first
    // decision of a conversion is 0 and 127 is the top of the range. A count
    // of 127 or 128 means that the input outran the packets.
    localparam logic [7:0] COUNT_OVERLOAD = 8'd127;

    logic [1:0] state;
    logic [1:0] state_next;
    logic [6:0] clocks;
    logic [7:0] ones;
    logic [7:0] ones_next;
    logic       taken;

    // -----------------------------------------------------------------------
    // Next state
    // -----------------------------------------------------------------------

    // A start seen in LATCH begins the next conversion at once, so a bench
    // can chain conversions on DONE. SETTLE and INTEGRATE ignore it.
    always_comb begin
        state_next = state;
        case (state)
            IDLE:      if (start) state_next = SETTLE;
            SETTLE:    if (clocks == SETTLE_LAST) state_next = INTEGRATE;
            INTEGRATE: if (clocks == INTEGRATE_LAST) state_next = LATCH;
            default:   state_next = start ? SETTLE : IDLE;
        endcase
    end

    assign taken = (state == IDLE || state == LATCH) && state_next == SETTLE;

    // The decision of each INTEGRATE clock is counted at the edge that ends
    // it, so the 128th lands on the edge into LATCH. A latch left set in
    // SETTLE is never counted.
    always_comb begin
        if (state != INTEGRATE)
            ones_next = 8'd0;
        else if (ones == COUNT_FULL)
            ones_next = ones;
        else
            ones_next = ones + {7'd0, dec};
    end

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            clocks    <= 7'd0;
            ones      <= 8'd0;
            count     <= 8'd0;
            overflow  <= 1'b0;
            qrst      <= 1'b1;
            rst_int   <= 1'b1;
            integrate <= 1'b0;
            done      <= 1'b0;
            range_q   <= 1'b0;
            act_q     <= 16'd0;
        end else begin
            state <= state_next;

            if (state_next != state)
                clocks <= 7'd0;
            else if (state == SETTLE || state == INTEGRATE)
                clocks <= clocks + 7'd1;

            ones <= ones_next;
            if (state_next == LATCH)
                count <= ones_next;

            // inputs of the analog blocks, held from START to START
            if (taken) begin
                range_q <= range_in;
                act_q   <= act_in;
            end

            // controls of the analog blocks
            qrst      <= state_next != INTEGRATE;
            rst_int   <= state_next != INTEGRATE;
            integrate <= state_next == INTEGRATE;
            done      <= state_next == LATCH;
            overflow  <= state_next == LATCH && ones_next >= COUNT_OVERLOAD;
        end
    end

endmodule
