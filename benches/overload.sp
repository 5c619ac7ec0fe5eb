overload: C_INT reset after a conversion that ends at 0.8 V
* ---------------------------------------------------------------------------
* overload.sp  C_INT reset from an overload
* ---------------------------------------------------------------------------
.include sequence.inc
.include frontend.inc
.include ../cells/spice/beryl_backend.sp

* RST_INT rises on the first clock edge and falls nsettle clocks later. In
* the column it rises one clock earlier, on the edge into LATCH, so the deck
* leaves that clock out as margin.
.param tedge  = 20n
.param vint0  = 0.8
.param tstop  = {tedge + tsettle + 100n}
.csparam tedge = {tedge}
.csparam tstop = {tstop}

* ---------------------------------------------------------------------------
* Supplies and control
* ---------------------------------------------------------------------------
vdd    vdd     0 {vdd}
vrefin vrefin  0 0.9
rref   vrefin  vref 100
vrange rangein 0 {range64*vdd}
rrange rangein range 1k
vqrst  qrstin  0 {vdd}
rqrst  qrstin  qrst 1k

* 16 cells, 20 uA from the mirror in either range
vact   act_s   0 {vdd}
.include activations.inc

* Clock and sequence, 1 ns edges through kit buffers
vclk   clk_s   0 pulse(0 {vdd} {tedge} 1n 1n {tclk/2 - 1n} {tclk})
vrst   rst_s   0 pwl(0 0 {tedge+1n} 0 {tedge+2n} {vdd} {tedge+tsettle+1n} {vdd} {tedge+tsettle+2n} 0)
vint   int_s   0 0
xbclk  clk_s   0 0 vdd vdd clk_b      sky130_fd_sc_hd__buf_2
xbrst  rst_s   0 0 vdd vdd rst_int_b  sky130_fd_sc_hd__buf_2
xbint  int_s   0 0 vdd vdd integ_b    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Back end on the mirror output
* ---------------------------------------------------------------------------
viint    out  iout 0
xbackend iout vref clk_b integ_b rst_int_b dec nbias vdd 0 beryl_backend
ciout    out  0 60f
cdec     dec  0 5f

* C_INT as the last conversion left it
.ic v(xbackend.v_int)={vint0}

* Gear, because the trapezoidal rule rings in the IOUT ammeter between two
* capacitive nodes.
.options method=gear

.control
set num_threads=1
save vdd rbl rst_int_b viint#branch xbackend.v_int xbackend.v_rst xbackend.dump
tran 2n $&tstop 0 5n

let missing = 1e30
let half    = v(vdd)[0] / 2
let failed  = 0
foreach name release_time vint_start vint_release vrst_release dump_release rbl_release iout_release
  let $name = missing
end

* Reset edge and release
meas tran vint_start   find v(xbackend.v_int) at=$&tedge
meas tran release_time when v(rst_int_b)=$&half fall=1
meas tran vint_release find v(xbackend.v_int) at=$&release_time
meas tran vrst_release find v(xbackend.v_rst) at=$&release_time
meas tran dump_release find v(xbackend.dump)  at=$&release_time
meas tran rbl_release  find v(rbl)            at=$&release_time
meas tran iout_release find i(viint)          at=$&release_time
foreach name release_time vint_start vint_release vrst_release dump_release rbl_release iout_release
  if $name >= missing
    echo "error: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

* Figures
let reset_error_v = vint_release - vrst_release
let dump_error_v  = dump_release - vrst_release
let vint_start_v  = vint_start
let vrst_v        = vrst_release
let vf_v          = v(vdd)[0] - rbl_release
let iout_ua       = 1e6*iout_release
echo "vint_start_v = $&vint_start_v"
echo "vrst_v = $&vrst_v"
echo "vf_v = $&vf_v"
echo "iout_ua = $&iout_ua"
echo "dump_error_v = $&dump_error_v"
echo "reset_error_v = $&reset_error_v"
.endc
.end
