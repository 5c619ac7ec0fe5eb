* ---------------------------------------------------------------------------
* capratio.sp  C_PK to C_INT ratio of the integrator alone
* ---------------------------------------------------------------------------

* The block is held in the packet's precharge state: TOP on VSS, BOTTOM on
* VREF, every switch on V_INT open, V_INT at 0.45 V (the level at the end of
* a transfer at 11 cells). Ideal sources hold every port, so a small signal
* on one port returns only through the others. Each capacitor is read
* between the nets of its two plates: C_PK from BOTTOM into TOP, C_INT from
* V_INT into VSS. The switches' junctions to VSS count in C_INT, those to
* VDD only in the whole V_INT load, which is printed beside it.
.param v_int     = 0.45
.param v_ref     = 0.9
.param v_rst     = 0.4725
.csparam units_pk  = 2
.csparam units_int = 89
.csparam freq      = 100k

* Supplies, references and controls
vdd    vdd    0  {vdd}
vvss   vss    0  0
vref   vref   0  {v_ref}
vrst   v_rst  0  {v_rst}
vdump  dump   0  {v_rst}
vsense sense  0  {v_rst}
viout  iout   0  {v_int}
ibias  vdd    nbias  2u
rbias  vdd    nbias  10meg
xnbias nbias  nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Switch states: integrate, reset and top switches open, dump closed,
* top plate on VSS, bottom plate on VREF
vintg  intg   0  0
vintgb intgb  0  {vdd}
vdmps  dmps   0  {vdd}
vdmpsb dmpsb  0  0
vrsts  rsts   0  0
vrstsb rstsb  0  {vdd}
vtopi  topi   0  0
vtopib topib  0  {vdd}
vtopv  topv   0  {vdd}
vbotv  botv   0  0
vbotrb botrb  0  0

* Plates, each with its small signal
vvint  v_int  0  dc {v_int} ac 0
vtop   top    0  dc 0       ac 0
vbot   bottom 0  dc {v_ref} ac 1

xdut iout v_int dump sense top bottom vref v_rst nbias intg intgb dmps dmpsb
+    rsts rstsb topi topib topv botv botrb vdd vss beryl_integrator

.control
set num_threads=1

* Operating point
op
let vint_v   = v(v_int)
let top_v    = v(top)
let bottom_v = v(bottom)
let dump_v   = v(dump)
let nbias_v  = v(nbias)
echo "vint_v = $&vint_v"
echo "top_v = $&top_v"
echo "bottom_v = $&bottom_v"
echo "dump_v = $&dump_v"
echo "nbias_v = $&nbias_v"

* C_PK, the current that BOTTOM drives into TOP
ac lin 1 $&freq $&freq
let c_pk = imag(i(vtop)) / (2 * pi * freq)
set c_pk_text = "$&c_pk"

* C_INT, the current that V_INT drives into VSS, and the whole V_INT load
alter vbot acmag = 0
alter vvint acmag = 1
ac lin 1 $&freq $&freq
let c_pk = $c_pk_text
let c_int = imag(i(vvss)) / (2 * pi * freq)
let c_vint = -imag(i(vvint)) / (2 * pi * freq)

if (c_pk <= 0) or (c_int <= 0) or (c_vint < c_int)
  echo "error: no capacitance read, C_PK $&c_pk F, C_INT $&c_int F, V_INT $&c_vint F"
  quit 1
end

let design = units_pk / units_int
let ratio  = c_pk / c_int
let ratio_error_pct = 100 * (ratio / design - 1)
let c_pk_pf = 1e12 * c_pk
let c_int_pf = 1e12 * c_int
let c_vint_pf = 1e12 * c_vint
echo "c_pk_pf = $&c_pk_pf"
echo "c_int_pf = $&c_int_pf"
echo "c_vint_pf = $&c_vint_pf"
echo "ratio = $&ratio"
echo "design_ratio = $&design"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
