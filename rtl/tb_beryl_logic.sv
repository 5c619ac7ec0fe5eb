// ---------------------------------------------------------------------------
// tb_beryl_logic.sv  self-checking bench of the IP's logic around the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_beryl_logic;

    localparam int CONVERSION_CLOCKS = 138;
    localparam int INTEGRATE_CLOCKS  = 128;
    localparam int CLOCK_LIMIT       = 400;
    localparam int RANDOM_RUNS       = 8;
    localparam real CODE_TOLERANCE   = 1.0;   // LSB

    // what an overload must read
    localparam int NOT_CLIPPED = 0;
    localparam int CLIPPED     = 1;
    localparam int ONE_SHORT   = 2;   // every decision but the first

    logic        clk      = 1'b0;
    logic        rst_n    = 1'b0;
    logic        start    = 1'b0;
    logic        range_in = 1'b0;
    logic [15:0] act_in   = 16'd0;
    logic [15:0] weight   = 16'hffff;
    logic [15:0] wwl      = 16'd0;
    logic        wbl      = 1'b0;
    logic        wblb     = 1'b0;
    wire         done;
    wire         overflow;
    wire  [7:0]  count;
    wire         iref;
    wire         vref;
    wire         vdd;
    wire         vss;

    // inside the top cell
    logic        dec;
    logic        qrst;
    logic        rst_int;
    logic        integrate;
    logic        range_q;
    logic [15:0] act_q;

    int          failures   = 0;
    string       overload   = "";
    logic [7:0]  last_count = 8'd0;
    logic [15:0] lfsr       = 16'h5a3c;

    // inputs presented with the last START and those the outputs must hold
    logic        presented_range = 1'b0;
    logic [15:0] presented_act   = 16'd0;
    logic        held_range      = 1'b0;
    logic [15:0] held_act        = 16'd0;
    bit          capture_armed   = 1'b0;

    // START for the next conversion, presented in the LATCH clock
    bit          next_queued = 1'b0;
    logic        next_range  = 1'b0;
    logic [15:0] next_act    = 16'd0;
    bit          chained     = 1'b0;

    beryl_mac dut (
        .VDD      (vdd),
        .VSS      (vss),
        .IREF     (iref),
        .VREF     (vref),
        .RANGE    (range_in),
        .ACT      (act_in),
        .WWL      (wwl),
        .WBL      (wbl),
        .WBLB     (wblb),
        .CLK      (clk),
        .RST_N    (rst_n),
        .START    (start),
        .COUNT    (count),
        .DONE     (done),
        .OVERFLOW (overflow)
    );

    assign dec       = dut.dec;
    assign qrst      = dut.qrst;
    assign rst_int   = dut.rst_int;
    assign integrate = dut.integrate;
    assign range_q   = dut.range_q;
    assign act_q     = dut.act_q;

    always #50 clk = ~clk;

    // The edge that takes START also takes the inputs presented with it.
    always @(posedge clk) begin
        if (capture_armed) begin
            held_range    = presented_range;
            held_act      = presented_act;
            capture_armed = 1'b0;
        end
    end

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------

    `include "tb_common.svh"

    function automatic int ones_in(input logic [15:0] word);
        int ones = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            ones += word[bit_index] ? 1 : 0;
        return ones;
    endfunction

    task automatic present_start(input logic range_start, input logic [15:0] act_start);
        start           = 1'b1;
        range_in        = range_start;
        act_in          = act_start;
        presented_range = range_start;
        presented_act   = act_start;
        capture_armed   = 1'b1;
    endtask

    `include "weight_write.svh"

    task automatic queue_next(input logic range_start, input logic [15:0] act_start);
        next_queued = 1'b1;
        next_range  = range_start;
        next_act    = act_start;
    endtask

    task automatic check_held(input string when);
        check(range_q === held_range && act_q === held_act,
              $sformatf("RANGE and ACT held as %b %h, taken at START as %b %h, %s",
                        range_q, act_q, held_range, held_act, when));
    endtask

    task automatic check_idle(input string when);
        check(qrst === 1'b1 && rst_int === 1'b1, {"QRST or RST_INT not asserted ", when});
        check(integrate === 1'b0 && done === 1'b0 && overflow === 1'b0,
              {"INTEGRATE, DONE or overflow high ", when});
    endtask

    task automatic idle(input int clocks);
        repeat (clocks) begin
            @(negedge clk);
            scramble_inputs();
            check_idle("in IDLE");
            check(count === last_count, "COUNT changed in IDLE");
            check_held("in IDLE");
        end
    endtask

    // -----------------------------------------------------------------------
    // One conversion
    // -----------------------------------------------------------------------

    // Called on a falling edge, after present_start or in the clock after
    // the LATCH clock in which the conversion before presented its START.
    // Bench inputs change on falling edges only, and every check is made
    // there. A decision is read in the low half of its clock, where the
    // model holds DEC until the next rising edge.
    task automatic convert(input string name, input int clip);
        int  clocks;
        int  integrating;
        int  decisions;
        int  done_clocks;
        int  first_done;
        int  cells;
        real code;

        clocks      = chained ? 1 : 0;
        chained     = 1'b0;
        integrating = 0;
        decisions   = 0;
        done_clocks = 0;
        first_done  = 0;

        while (clocks < CLOCK_LIMIT) begin
            @(posedge clk);
            clocks++;
            @(negedge clk);
            start = 1'b0;
            scramble_inputs();

            check(qrst === !integrate && rst_int === !integrate,
                  $sformatf("%s: QRST or RST_INT not the inverse of INTEGRATE", name));
            check_held($sformatf("%s, clock %0d", name, clocks));

            if (integrate === 1'b1) begin
                integrating++;
                decisions += (dec === 1'b1) ? 1 : 0;
            end

            if (done === 1'b1) begin
                done_clocks++;
                if (first_done == 0)
                    first_done = clocks;
                cells = ones_in(held_act & weight);
                code  = count / 5.0 - 4.0;
                check(count === decisions[7:0],
                      $sformatf("%s: COUNT %0d, %0d decisions of 1 seen in INTEGRATE",
                                name, count, decisions));
                check(overflow === (decisions >= INTEGRATE_CLOCKS - 1),
                      $sformatf("%s: overflow %b with %0d decisions of 1", name, overflow, decisions));
                case (clip)
                    CLIPPED:   check(decisions == INTEGRATE_CLOCKS,
                                     $sformatf("%s: %0d decisions of 1, expected all", name, decisions));
                    ONE_SHORT: check(decisions == INTEGRATE_CLOCKS - 1,
                                     $sformatf("%s: %0d decisions of 1, expected all but the first",
                                               name, decisions));
                    default:   check(decisions < INTEGRATE_CLOCKS,
                                     $sformatf("%s: every decision 1", name));
                endcase
                if (overload == "")
                    check(code >= cells - CODE_TOLERANCE && code <= cells + CODE_TOLERANCE,
                          $sformatf("%s: code %.2f LSB, dot product %0d", name, code, cells));
                $display("%-24s range %b act %h weight %h: COUNT %3d, code %6.2f LSB, dot product %2d, overflow %b",
                         name, held_range, held_act, weight, count, code, cells, overflow);
                if (next_queued) begin
                    present_start(next_range, next_act);
                    next_queued = 1'b0;
                    chained     = 1'b1;
                end
            end else if (done_clocks > 0) begin
                break;
            end else begin
                check(count === last_count, $sformatf("%s: COUNT changed before LATCH", name));
                check(overflow === 1'b0, $sformatf("%s: overflow high without DONE", name));
            end
        end

        check(done_clocks == 1, $sformatf("%s: DONE high for %0d clocks", name, done_clocks));
        check(integrating == INTEGRATE_CLOCKS,
              $sformatf("%s: INTEGRATE high for %0d clocks", name, integrating));
        check(clocks == CONVERSION_CLOCKS,
              $sformatf("%s: %0d clocks from START to DONE", name, clocks));
        check(first_done == CONVERSION_CLOCKS - 1,
              $sformatf("%s: DONE rose after %0d clocks", name, first_done));
        last_count = count;
    endtask

    // -----------------------------------------------------------------------
    // Sequences
    // -----------------------------------------------------------------------

    task automatic nominal();
        bit chain_next;

        // back to back, with range changes
        present_start(1'b0, 16'h07ff);
        queue_next(1'b1, 16'hffff);
        convert("11 cells", NOT_CLIPPED);
        queue_next(1'b0, 16'h0000);
        convert("16 cells after 11", NOT_CLIPPED);
        convert("0 cells after 16", NOT_CLIPPED);
        idle(3);

        write_weights(16'ha5c3);
        idle(1);
        present_start(1'b1, 16'hffff);
        queue_next(1'b0, 16'h3c5a);
        convert("weights a5c3", NOT_CLIPPED);
        convert("weights a5c3 chained", NOT_CLIPPED);
        idle(2);

        // random inputs, weights and chaining
        for (int run = 0; run < RANDOM_RUNS; run++) begin
            if (!chained) begin
                write_weights(next_word());
                idle(1);
                present_start(next_random(), next_word());
            end
            chain_next = next_random() && run < RANDOM_RUNS - 1;
            if (chain_next)
                queue_next(next_random(), next_word());
            convert($sformatf("random %0d", run), NOT_CLIPPED);
            if (!chain_next)
                idle(1 + run % 3);
        end
        write_weights(16'hffff);
        idle(2);

        // comparator latch left set before START, released once INTEGRATE
        // has begun, so the model's own first decision replaces it
        force dut.column.dec = 1'b1;
        idle(2);
        present_start(1'b0, 16'h00ff);
        fork
            convert("latch set at START", NOT_CLIPPED);
            begin
                @(posedge integrate);
                release dut.column.dec;
            end
        join
        idle(2);
    endtask

    // Only the 64 uA range overloads at 16 cells. Whether it clips depends on
    // the first decision, which the start gap from V_RST to V_TH makes 0
    // unless C_INT is released above V_TH.
    task automatic overloads(input int clip);
        present_start(1'b1, 16'hffff);
        queue_next(1'b0, 16'hffff);
        convert("overload", clip);
        queue_next(1'b1, 16'h00ff);
        convert("16 cells, 16 uA range", NOT_CLIPPED);
        queue_next(1'b1, 16'hffff);
        convert("8 cells, 64 uA range", NOT_CLIPPED);
        convert("overload chained", clip);
        idle(3);
        present_start(1'b1, 16'hffff);
        convert("overload after idle", clip);
        idle(2);
    endtask

    // RST_N falls 13 ns after a falling edge, away from both edges, in the
    // 60th clock of INTEGRATE.
    task automatic reset_in_integrate();
        present_start(1'b1, 16'h0ff0);
        repeat (68) begin
            @(negedge clk);
            start = 1'b0;
            scramble_inputs();
        end
        check(integrate === 1'b1, "reset test: not in INTEGRATE");

        #13 rst_n = 1'b0;
        #1 check_idle("at once after RST_N");
        check(count === 8'd0, "COUNT not cleared by RST_N");
        held_range = 1'b0;
        held_act   = 16'd0;
        last_count = 8'd0;
        check_held("after RST_N");
        repeat (3) begin
            @(negedge clk);
            scramble_inputs();
            start = next_random();
            check_idle("with RST_N held");
            check_held("with RST_N held");
        end

        start = 1'b0;
        rst_n = 1'b1;
        idle(4);
        present_start(1'b1, 16'h0ff0);
        convert("first after reset", NOT_CLIPPED);
        idle(2);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        if (!$value$plusargs("overload=%s", overload))
            overload = "";

        write_weights(weight);
        repeat (3) @(negedge clk);
        check_idle("with RST_N held from power-up");
        rst_n = 1'b1;
        idle(3);

        if (overload == "") begin
            nominal();
            reset_in_integrate();
        end else if (overload == "clipped") begin
            overloads(CLIPPED);
        end else if (overload == "gap") begin
            overloads(ONE_SHORT);
        end else begin
            $fatal(1, "tb_beryl_logic: +overload=%s is neither clipped nor gap", overload);
        end

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "tb_beryl_logic: %0d checks failed", failures);
        $finish;
    end

    initial begin
        #5_000_000;
        $fatal(1, "tb_beryl_logic: no end after 5 ms");
    end

endmodule
