* ---------------------------------------------------------------------------
* dump_loop.sp  phase margin of the dump loop
* ---------------------------------------------------------------------------

* supplies and references
vdd     vdd    0   {vdd}
vref    vref_s 0   0.9
rref    vref_s vref 10
ibias   vdd    nbias 2u
rbias   vdd    nbias 10meg
xnbias  nbias  nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror output, a Norton source
iout    vdd    iout  4u
rout    vdd    iout  10meg

* divider and integrator held in reset, packet idle
xdiv    vref v_th v_rst 0 beryl_vref_divider
xint    iout v_int dump sense top bottom vref v_rst nbias
+       0 vdd vdd 0 vdd 0 0 vdd vdd 0 0 vdd 0
+       beryl_integrator

* C_INT lifted to its high MIM corner
* The kit's corner sets camimc and cpmimc, so the difference to the high
* corner is added here for the 89 units of 21.26 x 21.26 um in beryl_integrator.
.param cint_extra = {89*((2.231e-15 - camimc)*21.26*21.26 + (0.35e-15 - cpmimc)*4*21.26) + 1e-18}
chigh   v_int  0 {cint_extra}

* loop broken between the dump node and the amplifier input
lbreak  dump   sense 1g
cinj    inj    sense 1
vinj    inj    0 dc 0 ac 1

.control
set num_threads=1
foreach current 4u 20u
  alter iout dc = $current
  op
  let dump_error_v = v(dump) - v(v_rst)
  print dump_error_v
  ac dec 40 100 1g
  let lg = -v(dump)/v(sense)
  let mag = abs(lg)
  let phase = cph(lg)*180/pi
  meas ac crossover_hz when mag=1 fall=1
  meas ac phase_c find phase when mag=1 fall=1
  let pm_deg = 180 + phase_c
  print crossover_hz pm_deg
end
.endc
.end
