// ---------------------------------------------------------------------------
// beryl_mac.sv  beryl-mac IP top cell, Verilog view
// ---------------------------------------------------------------------------

// The pins follow the datasheet. The analog column is the module
// beryl_column, which the real-number model (model/beryl_column.sv) fills
// in simulation. The sequencer is the synthesised logic.
module beryl_mac (
    inout  wire         VDD,
    inout  wire         VSS,
    inout  wire         IREF,
    inout  wire         VREF,
    input  wire         RANGE,
    input  wire  [15:0] ACT,
    input  wire  [15:0] WWL,
    input  wire         WBL,
    input  wire         WBLB,
    input  wire         CLK,
    input  wire         RST_N,
    input  wire         START,
    output wire  [7:0]  COUNT,
    output wire         DONE,
    output wire         OVERFLOW
);

    logic        qrst;
    logic        rst_int;
    logic        integrate;
    logic        dec;
    logic        range_q;
    logic [15:0] act_q;

    beryl_seq sequencer (
        .clk       (CLK),
        .rst_n     (RST_N),
        .start     (START),
        .dec       (dec),
        .range_in  (RANGE),
        .act_in    (ACT),
        .qrst      (qrst),
        .rst_int   (rst_int),
        .integrate (integrate),
        .done      (DONE),
        .overflow  (OVERFLOW),
        .count     (COUNT),
        .range_q   (range_q),
        .act_q     (act_q)
    );

    beryl_column column (
        .iref      (IREF),
        .vref      (VREF),
        .range64   (range_q),
        .act       (act_q),
        .wwl       (WWL),
        .wbl       (WBL),
        .wblb      (WBLB),
        .clk       (CLK),
        .qrst      (qrst),
        .rst_int   (rst_int),
        .integrate (integrate),
        .dec       (dec),
        .vdd       (VDD),
        .vss       (VSS)
    );

endmodule
