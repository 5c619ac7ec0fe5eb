// ---------------------------------------------------------------------------
// beryl_column_run.sv  the IP's Verilog view, conversions from a file
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The clock, reset and START follow the transistor benches: rising edges at
// 50 ns + k x 100 ns, RST_N released at 120 ns, the first START seen at
// 250 ns, and each later START held through the LATCH clock so that
// conversions run back to back.
module beryl_column_run;

    localparam int CLOCK_LIMIT = 200;    // clocks allowed for one conversion

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic        range64 = 1'b0;
    logic [15:0] act     = 16'd0;
    logic [15:0] weight  = 16'd0;

    logic        wbl     = 1'b0;
    logic        wblb    = 1'b0;
    logic [15:0] wwl     = 16'd0;

    wire         done;
    wire         overflow;
    wire  [7:0]  count;
    wire         iref;
    wire         vref;
    wire         vdd;
    wire         vss;

    beryl_mac mac (
        .VDD      (vdd),
        .VSS      (vss),
        .IREF     (iref),
        .VREF     (vref),
        .RANGE    (range64),
        .ACT      (act),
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

    `include "weight_write.svh"

    initial begin
        #50;
        forever begin
            clk = 1'b1;
            #50;
            clk = 1'b0;
            #50;
        end
    end

    // -----------------------------------------------------------------------
    // Conversions
    // -----------------------------------------------------------------------

    initial begin
        string path;
        string line;
        int    fd;
        int    fields;
        int    number;
        int    next_range;
        int    next_act;
        int    next_weight;
        int    clocks;

        if (!$value$plusargs("sequence=%s", path))
            $fatal(1, "beryl_column_run: no +sequence=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "beryl_column_run: cannot open %s", path);

        number = 0;
        while (!$feof(fd)) begin
            if ($fgets(line, fd) <= 0)
                continue;
            fields = $sscanf(line, "%d %h %h", next_range, next_act, next_weight);
            if (fields != 3)
                continue;

            // RANGE and the activations change at DONE, START follows
            if (number == 0) begin
                range64 = next_range[0];
                act     = next_act[15:0];
                write_weights(next_weight[15:0]);
                #120 rst_n = 1'b1;
                #60  start = 1'b1;
            end else begin
                #30;
                range64 = next_range[0];
                act     = next_act[15:0];
                write_weights(next_weight[15:0]);
                start   = 1'b1;
            end
            @(posedge clk);
            #31 start = 1'b0;

            clocks = 0;
            while (!done && clocks < CLOCK_LIMIT) begin
                @(posedge clk);
                #1 clocks++;
            end
            if (!done)
                $fatal(1, "beryl_column_run: no DONE within %0d clocks", CLOCK_LIMIT);
            $display("conversion %0d range %0d cells %0d count %0d overflow %0d",
                     number, mac.range_q, mac.column.active_cells(mac.act_q, weight), count, overflow);
            $display("memory %0d charge %g", number, mac.column.q_memory);
            number++;
        end
        $fclose(fd);
        if (number == 0)
            $fatal(1, "beryl_column_run: %s holds no conversion", path);
        $finish;
    end

endmodule
