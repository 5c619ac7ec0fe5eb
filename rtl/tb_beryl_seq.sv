// ---------------------------------------------------------------------------
// tb_beryl_seq.sv  unit testbench of the conversion sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_beryl_seq;

    localparam int CONVERSION_CLOCKS = 138;
    localparam int INTEGRATE_CLOCKS  = 128;
    localparam int EDGE_LIMIT        = 400;

    // pattern numbers
    localparam int ZEROS      = 0;
    localparam int ONES       = 1;
    localparam int RANDOM     = 2;
    localparam int STEP       = 3;
    localparam int FIRST_ONE  = 4;
    localparam int LAST_ONE   = 5;
    localparam int FIRST_ZERO = 6;

    logic        clk      = 1'b0;
    logic        rst_n    = 1'b1;
    logic        start    = 1'b0;
    logic        dec      = 1'b0;
    logic        range_in = 1'b0;
    logic [15:0] act_in   = 16'd0;
    logic        qrst;
    logic        rst_int;
    logic        integrate;
    logic        done;
    logic        overflow;
    logic [7:0]  count;
    logic        range_q;
    logic [15:0] act_q;

    int          failures   = 0;
    int          unknowns   = 0;
    logic [7:0]  last_count = 8'd0;
    logic [15:0] lfsr       = 16'hace1;

    // inputs presented with the last START and those the outputs must hold
    logic        presented_range = 1'b0;
    logic [15:0] presented_act   = 16'd0;
    logic        held_range      = 1'b0;
    logic [15:0] held_act        = 16'd0;
    bit          capture_armed   = 1'b0;

    // a comparator latch left set: DEC is 1 in every clock outside INTEGRATE
    bit          latch_set = 1'b0;

    beryl_seq dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .dec       (dec),
        .range_in  (range_in),
        .act_in    (act_in),
        .qrst      (qrst),
        .rst_int   (rst_int),
        .integrate (integrate),
        .done      (done),
        .overflow  (overflow),
        .count     (count),
        .range_q   (range_q),
        .act_q     (act_q)
    );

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

    // $isunknown misreads a concatenation of single bits in Icarus 13, so
    // the outputs are reduced through a packed argument instead.
    function automatic bit unknown(input logic [29:0] outputs);
        return (^outputs) === 1'bx;
    endfunction

    function automatic bit outputs_unknown();
        return unknown({act_q, range_q, overflow, count, done, integrate, rst_int, qrst});
    endfunction

    task automatic check_reset_values(input string when);
        if (outputs_unknown()) begin
            unknowns++;
            check(1'b0, {"unknown output ", when});
        end
        check(qrst === 1'b1 && rst_int === 1'b1, {"resets not asserted ", when});
        check(integrate === 1'b0 && done === 1'b0, {"integrate or done high ", when});
        check(count === 8'd0 && overflow === 1'b0, {"count or overflow not cleared ", when});
        check(range_q === 1'b0 && act_q === 16'd0, {"held inputs not cleared ", when});
    endtask

    task automatic check_held(input string when);
        check(range_q === held_range && act_q === held_act,
              $sformatf("held inputs %b %h, expected %b %h %s", range_q, act_q,
                        held_range, held_act, when));
    endtask

    // START with fresh inputs, which the next edge must take
    task automatic present_start();
        start = 1'b1;
        scramble_inputs();
        presented_range = range_in;
        presented_act   = act_in;
        capture_armed   = 1'b1;
    endtask

    function automatic logic pattern_bit(input int pattern, input int clock);
        case (pattern)
            ZEROS:      return 1'b0;
            ONES:       return 1'b1;
            STEP:       return clock > 28;
            FIRST_ONE:  return clock == 1;
            LAST_ONE:   return clock == INTEGRATE_CLOCKS;
            FIRST_ZERO: return clock > 1;
            default:    return next_random();
        endcase
    endfunction

    // -----------------------------------------------------------------------
    // One conversion
    // -----------------------------------------------------------------------

    // Called on a falling edge. dec, start and the inputs change on falling
    // edges only, and every check is made there. A chained conversion was
    // started in the LATCH clock of the one before, whose last edge was its
    // first.
    task automatic convert(input int pattern, input bit busy_start,
                           input bit chained, input bit chain_next);
        int edges;
        int integrating;
        int done_clocks;
        int expected;
        int first_done;

        edges       = chained ? 1 : 0;
        integrating = 0;
        done_clocks = 0;
        expected    = 0;
        first_done  = 0;
        if (!chained)
            present_start();

        while (edges < EDGE_LIMIT) begin
            @(posedge clk);
            edges++;
            @(negedge clk);
            start = 1'b0;
            scramble_inputs();

            // a start while busy
            if (busy_start && (edges == 4 || edges == 8 || edges == 70 || edges == 136))
                start = 1'b1;

            if (outputs_unknown()) begin
                unknowns++;
                check(1'b0, $sformatf("unknown output during a conversion: %b %b %b %b %b %b",
                                      qrst, rst_int, integrate, done, overflow, count));
            end
            check(rst_int === !integrate && qrst === !integrate,
                  "rst_int or qrst not the inverse of integrate");
            check_held($sformatf("in clock %0d of a conversion", edges));

            if (integrate) begin
                integrating++;
                dec = pattern_bit(pattern, integrating);
                expected += dec;
            end else begin
                dec = latch_set ? 1'b1 : next_random();
            end

            if (done) begin
                done_clocks++;
                if (first_done == 0)
                    first_done = edges;
                check(count === expected[7:0], $sformatf("count %0d, expected %0d (pattern %0d)",
                                                         count, expected, pattern));
                check(overflow === (expected >= INTEGRATE_CLOCKS - 1),
                      $sformatf("overflow %b with count %0d", overflow, expected));
                if (chain_next)
                    present_start();
            end else if (done_clocks > 0) begin
                break;
            end else begin
                check(count === last_count, "count changed before LATCH");
                check(overflow === 1'b0, "overflow high without DONE");
            end
        end

        check(done_clocks == 1, $sformatf("done high for %0d clocks", done_clocks));
        check(integrating == INTEGRATE_CLOCKS, $sformatf("integrate high for %0d clocks", integrating));
        check(edges == CONVERSION_CLOCKS, $sformatf("%0d clocks from start to done, expected %0d",
                                                    edges, CONVERSION_CLOCKS));
        check(first_done == CONVERSION_CLOCKS - 1, $sformatf("done rose after %0d clocks", first_done));
        last_count = expected[7:0];
        $display("pattern %0d: count %0d after %0d clocks", pattern, count, edges);
    endtask

    task automatic idle(input int clocks);
        repeat (clocks) begin
            @(negedge clk);
            dec = latch_set ? 1'b1 : next_random();
            scramble_inputs();
            check(qrst === 1'b1 && rst_int === 1'b1 && integrate === 1'b0 && done === 1'b0,
                  "outputs not at their IDLE values");
            check(count === last_count && overflow === 1'b0, "count or overflow changed in IDLE");
            check_held("in IDLE");
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // reset from power-up, before any clock
        #1 rst_n = 1'b0;
        #1 check_reset_values("after power-up reset");
        repeat (3) @(negedge clk);
        check_reset_values("with reset held over clock edges");
        rst_n = 1'b1;
        idle(3);

        // patterns
        convert(ZEROS, 1'b0, 1'b0, 1'b0);
        idle(2);
        convert(ONES, 1'b1, 1'b0, 1'b0);
        idle(1);
        convert(STEP, 1'b0, 1'b0, 1'b0);
        convert(FIRST_ONE, 1'b1, 1'b0, 1'b0);
        convert(LAST_ONE, 1'b0, 1'b0, 1'b1);
        convert(RANDOM, 1'b1, 1'b1, 1'b1);
        convert(ONES, 1'b0, 1'b1, 1'b0);
        convert(FIRST_ZERO, 1'b0, 1'b0, 1'b0);
        idle(5);

        // comparator latch left set outside INTEGRATE
        latch_set = 1'b1;
        idle(2);
        convert(ZEROS, 1'b0, 1'b0, 1'b1);
        convert(FIRST_ONE, 1'b0, 1'b1, 1'b0);
        latch_set = 1'b0;
        idle(2);

        // asynchronous reset in the middle of INTEGRATE
        present_start();
        @(negedge clk);
        start = 1'b0;
        repeat (60) @(negedge clk);
        #13 rst_n = 1'b0;
        #1 check_reset_values("after a reset in INTEGRATE");
        last_count = 8'd0;
        held_range = 1'b0;
        held_act   = 16'd0;
        @(negedge clk);
        rst_n = 1'b1;
        idle(2);
        convert(RANDOM, 1'b0, 1'b0, 1'b0);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        if (failures != 0)
            $fatal(1, "tb_beryl_seq: %0d checks failed", failures);
        $display("tb_beryl_seq: every check passed");
        $finish;
    end

    initial begin
        #2_000_000;
        $fatal(1, "tb_beryl_seq: no end after 2 ms");
    end

endmodule
