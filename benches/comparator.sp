* ---------------------------------------------------------------------------
* comparator.sp  input offset of the comparator alone
* ---------------------------------------------------------------------------

* V_TH sits at its tap level (0.55 VREF) and V_INT at V_TH + dv. Each step
* of the bisection runs three clocks from a reset latch and reads the last
* decision late in its clock, once the latch and the buffer have settled.
.param vth_level = {0.55*0.9}
.param dv        = 0
.param tclk      = 100n
.param tedge     = 20n
.csparam tclk  = {tclk}
.csparam tedge = {tedge}

vdd   vdd   0  {vdd}
vth   vth   0  {vth_level}
vint  vint  0  {vth_level + dv}
vclk  clk   0  pulse(0 {vdd} {tedge} 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
vrst  rst   0  pwl(0 {vdd} 10n {vdd} 10.2n 0)
cdec  dec   0  10f

xdut  vint vth clk rst dec vdd 0 beryl_strongarm

* The decision rests on microvolts at the bisection's end, so the deck runs
* at a tight relative tolerance.
.options reltol=1e-5 vntol=1e-7

.control
set num_threads=1
save dec vdd

* Every tran opens a new plot, so the bisection keeps its state in shell
* variables.
let read_at = tedge + 2*tclk + 0.95*tclk
set read_at = "$&read_at"
set low     = -20e-3
set high    = 20e-3

* ---------------------------------------------------------------------------
* Ends of the bracket
* ---------------------------------------------------------------------------
* V_INT above V_TH must give a decision of 1 (DEC high) and below it 0.
foreach end $low $high
  alterparam dv = $end
  reset
  tran 0.05n $read_at
  let decision = 1e30
  meas tran decision find v(dec) at=$read_at
  if (decision ge 1e30)
    echo "error: no decision at dv = $end V"
    quit 1
  end
  let level = decision / v(vdd)[0]
  if (level gt 0.1) and (level lt 0.9)
    echo "error: DEC at $&decision V is no logic level at dv = $end V"
    quit 1
  end
  let wrong = (level gt 0.5) - ($end gt 0)
  if (abs(wrong) gt 0.5)
    echo "error: decision $&decision V at dv = $end V, the wrong way round"
    quit 1
  end
end

* ---------------------------------------------------------------------------
* Bisection
* ---------------------------------------------------------------------------
set step = 0
repeat 16
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam dv = $middle
  reset
  tran 0.05n $read_at
  let decision = 1e30
  meas tran decision find v(dec) at=$read_at
  if (decision ge 1e30)
    echo "error: no decision in step $step"
    quit 1
  end
  let level = decision / v(vdd)[0]
  if (level gt 0.1) and (level lt 0.9)
    echo "error: DEC at $&decision V is no logic level in step $step"
    quit 1
  end
  if (level gt 0.5)
    set high = $middle
  else
    set low = $middle
  end
  echo "step $step: dv $middle V, DEC $&decision V"
  let step = $step + 1
  set step = "$&step"
end

let offset_mv = 1e3 * ($low + $high) / 2
let resolution_uv = 1e6 * ($high - $low)
echo "offset_mv = $&offset_mv"
echo "resolution_uv = $&resolution_uv"
.endc
.end
