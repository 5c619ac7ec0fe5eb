// ---------------------------------------------------------------------------
// beryl_seq.sv  conversion sequencer of the beryl-mac column
// ---------------------------------------------------------------------------

module beryl_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dec,
    output logic       qrst,
    output logic       rst_int,
    output logic       integrate,
    output logic       done,
    output logic [7:0] count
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

    logic [1:0] state;
    logic [1:0] state_next;
    logic [6:0] clocks;
    logic [7:0] ones;
    logic [7:0] ones_next;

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

    // The decision of each INTEGRATE clock is counted at the edge that ends
    // it, so the 128th lands on the edge into LATCH.
    assign ones_next = (state == INTEGRATE) ? ones + {7'd0, dec} : 8'd0;

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            clocks    <= 7'd0;
            ones      <= 8'd0;
            count     <= 8'd0;
            qrst      <= 1'b1;
            rst_int   <= 1'b1;
            integrate <= 1'b0;
            done      <= 1'b0;
        end else begin
            state <= state_next;

            if (state_next != state)
                clocks <= 7'd0;
            else if (state == SETTLE || state == INTEGRATE)
                clocks <= clocks + 7'd1;

            ones <= ones_next;
            if (state_next == LATCH)
                count <= ones_next;

            // outputs to the analog blocks
            qrst      <= state_next != INTEGRATE;
            rst_int   <= state_next != INTEGRATE;
            integrate <= state_next == INTEGRATE;
            done      <= state_next == LATCH;
        end
    end

endmodule
