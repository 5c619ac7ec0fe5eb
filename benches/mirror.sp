* ---------------------------------------------------------------------------
* mirror.sp  mirror ratio, output and input resistance
* ---------------------------------------------------------------------------
.include array_bias.inc
.include ../cells/spice/beryl_mirror.sp

* QRST is asserted from the start and again at 4 us, 3.2 us each time, and
* the activations switch from 0 to 16 cells 10 ns into the second SETTLE.
* With QRST open after the second release, V_INT steps to 0.65 V and back,
* and row 15 switches off.
*
*   time (us)   event                       read (us)
*   3.2         release, 0 cells            3.7
*   7.2         release, 16 cells           7.7
*   7.9         V_INT to 0.65 V             8.8
*   8.9         V_INT back to 0.45 V        9.8
*   9.9         row 15 off                  10.4
*
* The output current settles for about 0.9 us after each V_INT step, so
* those reads wait longer than the others.
.param tzero    = 3.2u
.param tsettle  = 4u
.param tcells   = 4.01u
.param trelease = 7.2u
.param tup      = 7.9u
.param tdown    = 8.9u
.param toff     = 9.9u

* Supplies and control, 1 ns edges through 1 kOhm
vdd    vdd     0 {vdd}
vrange rangein 0 {range64*vdd}
rrange rangein range 1k
vqrst  qrstin  0 pwl(0 {vdd} {tzero} {vdd} {tzero+1n} 0 {tsettle} 0 {tsettle+1n} {vdd}
+                    {trelease} {vdd} {trelease+1n} 0)
rqrst  qrstin  qrst 1k

* Activations, row 15 on its own source
vact   act_s   0 pwl(0 0 {tcells} 0 {tcells+1n} {vdd})
vlast  act_l   0 pwl(0 0 {tcells} 0 {tcells+1n} {vdd} {toff} {vdd} {toff+1n} 0)
ract0  act_s act0  1k
ract1  act_s act1  1k
ract2  act_s act2  1k
ract3  act_s act3  1k
ract4  act_s act4  1k
ract5  act_s act5  1k
ract6  act_s act6  1k
ract7  act_s act7  1k
ract8  act_s act8  1k
ract9  act_s act9  1k
ract10 act_s act10 1k
ract11 act_s act11 1k
ract12 act_s act12 1k
ract13 act_s act13 1k
ract14 act_s act14 1k
ract15 act_l act15 1k

* Mirror, its bitline metered from the array's
xbuf_qrst qrst 0 0 vdd vdd qrst_b sky130_fd_sc_hd__buf_2
xmirror   rbl_m out vfref nbias qrst_b range_b vdd 0 beryl_mirror
vbl       rbl_m rbl 0

* Integrator node held by the bench, metered
* The 50 ns edges keep the trapezoidal rule from ringing on the meter.
vout   out   out_s 0
vint   out_s 0 pwl(0 0.45 {tup} 0.45 {tup+50n} 0.65 {tdown} 0.65 {tdown+50n} 0.45)

.control
set num_threads=1
save vdd rbl qrst_b vbl#branch vout#branch
tran 5n 10.5u 0 10n

* Readings, 0.1 us averages at the times of the table above
let missing = 1e30
foreach name release_time rbl_release bl_zero out_zero bl_cells out_cells out_high bl_back out_back rbl_back bl_off rbl_off
  let $name = missing
end
let half = v(vdd)[0] / 2
meas tran release_time when v(qrst_b)=$&half fall=2
meas tran rbl_release  find v(rbl) at=$&release_time
meas tran bl_zero   avg i(vbl)  from=3.7u to=3.8u
meas tran out_zero  avg i(vout) from=3.7u to=3.8u
meas tran bl_cells  avg i(vbl)  from=7.7u to=7.8u
meas tran out_cells avg i(vout) from=7.7u to=7.8u
meas tran out_high  avg i(vout) from=8.8u to=8.9u
meas tran bl_back   avg i(vbl)  from=9.8u to=9.9u
meas tran out_back  avg i(vout) from=9.8u to=9.9u
meas tran rbl_back  avg v(rbl)  from=9.8u to=9.9u
meas tran bl_off    avg i(vbl)  from=10.4u to=10.5u
meas tran rbl_off   avg v(rbl)  from=10.4u to=10.5u

* Failed measures void the run
let failed = 0
foreach name release_time rbl_release bl_zero out_zero bl_cells out_cells out_high bl_back out_back rbl_back bl_off rbl_off
  if $name >= missing
    echo "error: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

* Figures
* The 0.45 V reading is the mean of those before and after the step, so a
* slow drift of the floating gate cancels from the output conductance.
let out_low       = (out_cells + out_back) / 2
let ratio_0       = out_zero / bl_zero
let ratio_16      = out_cells / bl_cells
let i_out_0_a     = out_zero
let i_out_16_a    = out_cells
let out_gds_per_v = (out_high - out_low) / (0.2 * out_low)
let r_in_ohm      = (rbl_off - rbl_back) / (bl_back - bl_off)
let vf_release_v  = v(vdd)[0] - rbl_release
echo "ratio_0 = $&ratio_0"
echo "ratio_16 = $&ratio_16"
echo "i_out_0_a = $&i_out_0_a"
echo "i_out_16_a = $&i_out_16_a"
echo "out_gds_per_v = $&out_gds_per_v"
echo "r_in_ohm = $&r_in_ohm"
echo "vf_release_v = $&vf_release_v"
.endc
.end
