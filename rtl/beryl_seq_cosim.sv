// ---------------------------------------------------------------------------
// beryl_seq_cosim.sv  beryl_seq packed for ngspice d_cosim
// ---------------------------------------------------------------------------

// ivlng steps Icarus in units of the precision. At 1 ns the outputs would
// lag the analog clock edge by up to a nanosecond.
`timescale 1ps / 1ps

module beryl_seq_cosim (
    input  wire [3:0]  in,
    output wire [11:0] out
);

    beryl_seq sequencer (
        .clk       (in[0]),
        .rst_n     (in[1]),
        .start     (in[2]),
        .dec       (in[3]),
        .qrst      (out[0]),
        .rst_int   (out[1]),
        .integrate (out[2]),
        .done      (out[3]),
        .count     (out[11:4])
    );

endmodule
