// ---------------------------------------------------------------------------
// tb_common.svh  shared checks and stimulus of the sequencer testbenches
// ---------------------------------------------------------------------------

// Included inside a testbench module that declares failures, lfsr,
// range_in and act_in.

task automatic check(input bit ok, input string what);
    if (!ok) begin
        failures++;
        $display("FAIL at %0t: %s", $time, what);
    end
endtask

function automatic logic next_random();
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    return lfsr[0];
endfunction

function automatic logic [15:0] next_word();
    logic [15:0] word;
    for (int bit_index = 0; bit_index < 16; bit_index++)
        word[bit_index] = next_random();
    return word;
endfunction

// New inputs every clock, so a capture at any other edge shows
task automatic scramble_inputs();
    range_in = next_random();
    act_in   = next_word();
endtask
