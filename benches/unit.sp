* ---------------------------------------------------------------------------
* unit.sp  unit and standing current of the array
* ---------------------------------------------------------------------------
.include array_bias.inc

* Zero cells until 1 us, then 16 cells. The bitline sits at VDD - 0.18 V
* and then steps to VDD - 0.16, 0.20 and 0.16 V, 1 us a step from 5 us.
* The replica takes about 3 us to settle to 1e-5 after the activations
* switch, so the first reading with 16 cells waits that long.
.param tcells = 1u
.param tstep  = 5u

* Supplies and control, 1 ns edges through 1 kOhm
vdd    vdd     0 {vdd}
vrange rangein 0 {range64*vdd}
rrange rangein range 1k

* Activations, every row together
vact   act_s   0 pwl(0 0 {tcells} 0 {tcells+1n} {vdd})
.include activations.inc

* Bitline held by the bench
vrbl   rbl 0 pwl(0 {vdd-0.18} {tstep} {vdd-0.18} {tstep+1n} {vdd-0.16}
+                {tstep+1u} {vdd-0.16} {tstep+1u+1n} {vdd-0.20}
+                {tstep+2u} {vdd-0.20} {tstep+2u+1n} {vdd-0.16})

.control
set num_threads=1
save vdd rbl vrbl#branch v.xiref.vpin#branch
tran 5n 8u 0 10n

* Readings over the last 0.4 us of each step
* The bitline current of an ideal source rings from point to point, so
* every reading is an average. V_F = 0.16 V is read before and after
* 0.20 V, which cancels the replica's remaining drift.
let missing = 1e30
foreach name zero_cells mid_vf low_vf_first high_vf low_vf_second iref_in
  let $name = missing
end
let ibl = -i(vrbl)
meas tran zero_cells    avg ibl from=0.6u to=1u
meas tran mid_vf        avg ibl from=4.6u to=5u
meas tran low_vf_first  avg ibl from=5.6u to=6u
meas tran high_vf       avg ibl from=6.6u to=7u
meas tran low_vf_second avg ibl from=7.6u to=8u
meas tran iref_in       avg i(v.xiref.vpin) from=4.6u to=5u

* Failed measures void the run
let failed = 0
foreach name zero_cells mid_vf low_vf_first high_vf low_vf_second iref_in
  if $name >= missing
    echo "error: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

* Figures
let low_vf         = (low_vf_first + low_vf_second) / 2
let i_unit_a       = (mid_vf - zero_cells) / 16
let i_standing_a   = zero_cells
let cell_gds_per_v = (low_vf - high_vf) / (0.04 * mid_vf)
let iref_pin_a     = iref_in
echo "i_unit_a = $&i_unit_a"
echo "i_standing_a = $&i_standing_a"
echo "cell_gds_per_v = $&cell_gds_per_v"
echo "iref_pin_a = $&iref_pin_a"
.endc
.end
