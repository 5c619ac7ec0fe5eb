// ---------------------------------------------------------------------------
// tb_beryl_seq_reset.sv  reset test of the sequencer, no unknown outputs
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_beryl_seq_reset;

    localparam int OUTPUT_BITS = 30;

    logic        clk      = 1'b0;
    logic        rst_n    = 1'b0;
    logic        start    = 1'bx;
    logic        dec      = 1'bx;
    logic        range_in = 1'bx;
    logic [15:0] act_in   = 16'hxxxx;
    logic        qrst;
    logic        rst_int;
    logic        integrate;
    logic        done;
    logic        overflow;
    logic [7:0]  count;
    logic        range_q;
    logic [15:0] act_q;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] ever_unknown = '0;
    bit                     watching     = 1'b0;
    logic [15:0]            lfsr         = 16'h1d0b;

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

    assign outputs = {act_q, range_q, overflow, count, done, integrate, rst_int, qrst};

    always #50 clk = ~clk;

    // -----------------------------------------------------------------------
    // Watch every output bit
    // -----------------------------------------------------------------------

    task automatic look(input string when);
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1
                    && !ever_unknown[bit_index]) begin
                ever_unknown[bit_index] = 1'b1;
                $display("UNKNOWN at %0t: output bit %0d is %b %s", $time, bit_index,
                         outputs[bit_index], when);
            end
        end
    endtask

    // Both clock edges, 1 ns after each, and every change in between
    always @(posedge clk) if (watching) #1 look("after a rising edge");
    always @(negedge clk) if (watching) #1 look("after a falling edge");
    always @(outputs)     if (watching) look("on a change");

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    function automatic logic next_random();
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        return lfsr[0];
    endfunction

    task automatic random_inputs(input int clocks);
        repeat (clocks) begin
            @(negedge clk);
            start    = next_random() & next_random() & next_random();
            dec      = next_random();
            range_in = next_random();
            for (int bit_index = 0; bit_index < 16; bit_index++)
                act_in[bit_index] = next_random();
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // power-up with reset held and every input unknown
        repeat (4) @(negedge clk);
        #20 rst_n = 1'b1;

        // from the first edge after the release on
        @(posedge clk);
        watching = 1'b1;
        random_inputs(600);

        // reset again inside INTEGRATE, inputs unknown while it is held
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (40) @(negedge clk);
        #17 rst_n = 1'b0;
        {start, dec, range_in, act_in} = 'x;
        repeat (3) @(negedge clk);
        #20 rst_n = 1'b1;
        random_inputs(400);

        $display("unknown_outputs = %0d", $countones(ever_unknown));
        if (ever_unknown != '0)
            $fatal(1, "tb_beryl_seq_reset: %0d output bits were unknown after reset",
                   $countones(ever_unknown));
        $display("tb_beryl_seq_reset: no output unknown after reset");
        $finish;
    end

endmodule
