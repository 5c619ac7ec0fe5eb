* ---------------------------------------------------------------------------
* core.sp  current ratios of the mirror core alone
* ---------------------------------------------------------------------------

* The input units carry 20 uA each with RBL pinned at V_F below VDD by an
* ideal servo on G, and an ideal loop holds NA at RBL through CB. OUTA and
* OUTB sit at 0.5 V, so the core's ratio is read with no other block.
.param iu = 20u

vdd    vdd  0 {vdd}
vqrstb qrstb 0 0
iin    rbl  0 {4*iu}
vouta  outa 0 0.5
voutb  outb 0 0.5

* Ideal servos
esrv   srv  0 vol = 'v(vdd) - 0.5 + 200 * (v(rbl) - v(vdd) + 0.18)'
ecb    cb   0 vol = 'v(vdd) - 0.9 - 200 * (v(xdut.na) - v(rbl))'

xdut rbl g srv qrstb cb outa outb vdd beryl_mirror_core

.control
set num_threads=1
op
let vf_v      = v(vdd) - v(rbl)
let vint_v    = v(outa)
let iin       = 4 * 20u
let ratio_a   = i(vouta) / iin
let ratio_ab  = (i(vouta) + i(voutb)) / iin
let ratio_error_pct = 100 * (4 * ratio_a - 1)
echo "vf_v = $&vf_v"
echo "vint_v = $&vint_v"
echo "ratio_error_pct = $&ratio_error_pct"
let ratio_error_pct = 100 * (ratio_ab - 1)
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
