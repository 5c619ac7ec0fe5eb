// ---------------------------------------------------------------------------
// weight_write.svh  writes a weight word through the IP's write pins
// ---------------------------------------------------------------------------

// Included inside a bench module that declares weight, wwl, wbl and wblb.

// Rows to 1, then the others to 0, a picosecond each
task automatic write_weights(input logic [15:0] word);
    weight = word;
    wbl    = 1'b1;
    wblb   = 1'b0;
    wwl    = word;
    #0.001 wwl = 16'd0;
    wbl    = 1'b0;
    wblb   = 1'b1;
    #0.001 wwl = ~word;
    #0.001 wwl = 16'd0;
endtask
