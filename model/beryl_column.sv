// ---------------------------------------------------------------------------
// beryl_column.sv  real-number model of the analog column
// ---------------------------------------------------------------------------

// Every parameter comes from a block simulation at the corner being modelled
// (beryl/convert.py writes the file). Currents in A, voltages in V,
// capacitances in F, charges in C and resistances in Ohm.
`timescale 1ns / 1ps

module beryl_column (
    inout  wire         iref,
    inout  wire         vref,
    input  logic        range64,
    input  logic [15:0] act,
    input  logic [15:0] wwl,
    input  logic        wbl,
    input  logic        wblb,
    input  logic        clk,
    input  logic        qrst,
    input  logic        rst_int,
    input  logic        integrate,
    output logic        dec,
    inout  wire         vdd,
    inout  wire         vss
);

    // -----------------------------------------------------------------------
    // Parameters, index 0 for the 16 uA range and 1 for the 64 uA range
    // -----------------------------------------------------------------------

    real i_unit     [2];    // one active cell, bitline at V_F = vf_unit
    real i_standing [2];    // the four standing read ports
    real cell_gds   [2];    // bitline current, relative change per volt of V_RBL
    real ratio_0    [2];    // mirror ratio at the standing current alone
    real ratio_16   [2];    // mirror ratio at 16 active cells
    real out_gds    [2];    // mirrored current, relative change per volt of V_INT
    real r_in       [2];    // bitline move per bitline current with QRST open
    real vf_release [2];    // V_F that the servo leaves at the release of QRST
    real memory_rise[2];    // charge after the release per neper of bitline current, rising
    real memory_fall[2];    // and falling, for steps into the range
    real memory_tau [2];    // time constant of that charge

    real vf_unit;           // V_F at which i_unit is read
    real v_int_ref;         // V_INT at which the ratio is read
    real c_int;
    real q_pk0;             // packet charge Q = q_pk0 + q_pk_slope V_end
    real q_pk_slope;
    real v_th;
    real cmp_offset;        // comparator trip point less V_TH
    real v_rst;
    real release_error_4u;  // C_INT less V_RST at the release, 4 and 20 uA
    real release_error_20u;

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------

    real v_int;             // integrator node
    real v_f;               // VDD - V_RBL
    real i_bl;              // bitline current
    real i_int;             // mirrored current at v_int_ref
    real i_sampled;         // bitline current when G was sampled
    real t_last;            // time of the last update, s
    real i_previous;        // bitline current at the previous release
    real q_memory;          // memory charge of the last release
    real i_memory;          // its current at the release
    real t_release;

    logic [15:0] weight = 16'd0;    // stored in the cells

    int  cells;
    int  r;
    logic holding    = 1'b1;    // RST_INT as last seen
    logic g_floating = 1'b0;
    logic clk_cmp;

    // -----------------------------------------------------------------------
    // Parameter file
    // -----------------------------------------------------------------------

    function automatic real lookup(input string path, input string key);
        int    fd;
        int    fields;
        string line;
        string name;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "beryl_column: cannot open %s", path);
        while (!$feof(fd)) begin
            if ($fgets(line, fd) > 0) begin
                fields = $sscanf(line, "%s %f", name, value);
                if (fields == 2 && name == key) begin
                    $fclose(fd);
                    return value;
                end
            end
        end
        $fclose(fd);
        $fatal(1, "beryl_column: %s has no parameter %s", path, key);
        return 0.0;
    endfunction

    initial begin
        string path;
        string suffix;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "beryl_column: no +model_params=FILE");

        for (int k = 0; k < 2; k++) begin
            suffix = (k == 0) ? "_range0" : "_range1";
            i_unit[k]     = lookup(path, {"i_unit", suffix});
            i_standing[k] = lookup(path, {"i_standing", suffix});
            cell_gds[k]   = lookup(path, {"cell_gds", suffix});
            ratio_0[k]    = lookup(path, {"ratio_0", suffix});
            ratio_16[k]   = lookup(path, {"ratio_16", suffix});
            out_gds[k]    = lookup(path, {"out_gds", suffix});
            r_in[k]       = lookup(path, {"r_in", suffix});
            vf_release[k] = lookup(path, {"vf_release", suffix});
            memory_rise[k] = lookup(path, {"memory_rise", suffix});
            memory_fall[k] = lookup(path, {"memory_fall", suffix});
            memory_tau[k]  = lookup(path, {"memory_tau", suffix});
            if (memory_tau[k] <= 0.0)
                $fatal(1, "beryl_column: memory_tau%s must be positive", suffix);
        end
        vf_unit           = lookup(path, "vf_unit");
        v_int_ref         = lookup(path, "v_int_ref");
        c_int             = lookup(path, "c_int");
        q_pk0             = lookup(path, "q_pk0");
        q_pk_slope        = lookup(path, "q_pk_slope");
        v_th              = lookup(path, "v_th");
        cmp_offset        = lookup(path, "cmp_offset");
        v_rst             = lookup(path, "v_rst");
        release_error_4u  = lookup(path, "release_error_4u");
        release_error_20u = lookup(path, "release_error_20u");

        v_int     = v_rst;
        t_last    = 0.0;
        i_sampled = 0.0;
        dec       = 1'b0;
        q_memory  = 0.0;
        i_memory  = 0.0;
        t_release = 0.0;
        update_bitline();
        i_previous = i_bl;
    end

    // -----------------------------------------------------------------------
    // Cells
    // -----------------------------------------------------------------------

    // A row takes WBL while its write wordline is asserted and the write
    // bitlines are complementary.
    always @(wwl or wbl or wblb) begin
        for (int row = 0; row < 16; row++)
            if (wwl[row] && wbl != wblb)
                weight[row] = wbl;
    end

    // -----------------------------------------------------------------------
    // Bitline and mirror
    // -----------------------------------------------------------------------

    // Icarus 13 miscounts $countones of an expression, so count by hand.
    function automatic int active_cells(input logic [15:0] a, input logic [15:0] w);
        int n = 0;
        for (int k = 0; k < 16; k++)
            n += (a[k] & w[k]) ? 1 : 0;
        return n;
    endfunction

    // The servo pins V_F while QRST is asserted. Once G floats, the bitline
    // moves by r_in for any change of its current, and the cells see it
    // through their drain conductance.
    function automatic real cell_current(input real vf);
        return (i_standing[r] + cells * i_unit[r]) * (1.0 + cell_gds[r] * (vf_unit - vf));
    endfunction

    task automatic update_bitline();
        real i_zero;

        cells  = active_cells(act, weight);
        r      = range64 ? 1 : 0;
        i_zero = cell_current(vf_unit);
        if (qrst) begin
            v_f  = vf_release[r];
            i_bl = cell_current(v_f);
        end else begin
            i_bl = i_zero * (1.0 + cell_gds[r] * (vf_unit - vf_release[r] + r_in[r] * i_sampled))
                 / (1.0 + i_zero * cell_gds[r] * r_in[r]);
            v_f  = vf_release[r] + r_in[r] * (i_bl - i_sampled);
        end
        i_int = mirror_ratio(i_bl) * i_bl;
    endtask

    function automatic real mirror_ratio(input real current);
        real share;

        share = (current - i_standing[r]) / (16.0 * i_unit[r]);
        return ratio_0[r] + (ratio_16[r] - ratio_0[r]) * share;
    endfunction

    // -----------------------------------------------------------------------
    // Integrator
    // -----------------------------------------------------------------------

    // C dV/dt = a + b V, with the mirrored current falling as V_INT rises
    // The memory of the previous conversion decays after the release as
    // i_memory exp(-t / memory_tau), and its charge is added after the step.
    task automatic advance();
        real t_now;
        real t_then;
        real dt;
        real a;
        real b;

        t_now  = $realtime * 1.0e-9;
        t_then = t_last;
        dt     = t_now - t_last;
        t_last = t_now;
        if (holding || dt <= 0.0)
            return;
        v_int = v_int + i_memory * memory_tau[r] / c_int
              * ($exp(-(t_then - t_release) / memory_tau[r]) - $exp(-(t_now - t_release) / memory_tau[r]));

        a = i_int * (1.0 - out_gds[r] * v_int_ref);
        b = i_int * out_gds[r];
        if (b * dt / c_int > -1.0e-9 && b * dt / c_int < 1.0e-9)
            v_int = v_int + (a + b * v_int) * dt / c_int;
        else
            v_int = (v_int + a / b) * $exp(b * dt / c_int) - a / b;
    endtask

    function automatic real release_error(input real current);
        return release_error_4u + (release_error_20u - release_error_4u) * (current - 4.0e-6) / 16.0e-6;
    endfunction

    // -----------------------------------------------------------------------
    // Events
    // -----------------------------------------------------------------------

    // G is sampled with the bitline current of the moment QRST falls, and
    // the conversion is released with the memory of the step since the last
    // release.
    always @(qrst or range64 or act or weight) begin
        real step;

        advance();
        if (!qrst && !g_floating) begin
            i_sampled  = i_bl;
            g_floating = 1'b1;
            step       = $ln(i_bl / i_previous);
            q_memory   = step * ((step > 0.0) ? memory_rise[r] : memory_fall[r]);
            i_memory   = q_memory / memory_tau[r];
            t_release  = $realtime * 1.0e-9;
            i_previous = i_bl;
        end
        if (qrst)
            g_floating = 1'b0;
        update_bitline();
    end

    // The dump holds C_INT at V_RST, and releases it with an error that
    // grows with the current being steered back.
    always @(rst_int) begin
        advance();
        holding = rst_int;
        if (rst_int)
            v_int = v_rst;
        else
            v_int = v_rst + release_error(i_int);
    end

    // The comparator decides while CLK and INTEGRATE are high, and its latch
    // is held reset by RST_INT.
    assign clk_cmp = clk & integrate;

    always @(posedge clk_cmp) begin
        advance();
        dec <= !rst_int && (v_int > v_th + cmp_offset);
    end

    always @(posedge rst_int)
        dec <= 1'b0;

    // A decision of 1 moves one packet in the low half of the clock. Charge
    // is conserved on V_INT, and the packet grows with V_INT at its end.
    always @(negedge clk) begin
        advance();
        if (integrate && dec)
            v_int = (c_int * v_int - q_pk0) / (c_int + q_pk_slope);
    end

endmodule
