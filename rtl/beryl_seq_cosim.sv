// ---------------------------------------------------------------------------
// beryl_seq_cosim.sv  beryl_seq packed for ngspice d_cosim
// ---------------------------------------------------------------------------

// ivlng steps Icarus in units of the precision. At 1 ns the outputs would
// lag the analog clock edge by up to a nanosecond.
`timescale 1ps / 1ps

// d_cosim outputs are low at the operating point, before the logic has run,
// so QRST and RST_INT leave inverted and a kit inverter in the deck restores
// them. The analog blocks then start held in reset, as after power-up. The
// held RANGE and activations reset to 0, which matches that low start.
module beryl_seq_cosim (
    input  wire [20:0] in,
    output wire [29:0] out
);

    logic qrst;
    logic rst_int;

    assign out[0] = ~qrst;
    assign out[1] = ~rst_int;

    beryl_seq sequencer (
        .clk       (in[0]),
        .rst_n     (in[1]),
        .start     (in[2]),
        .dec       (in[3]),
        .range_in  (in[4]),
        .act_in    (in[20:5]),
        .qrst      (qrst),
        .rst_int   (rst_int),
        .integrate (out[2]),
        .done      (out[3]),
        .count     (out[11:4]),
        .overflow  (out[12]),
        .range_q   (out[13]),
        .act_q     (out[29:14])
    );

endmodule
