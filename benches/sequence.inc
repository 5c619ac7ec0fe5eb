* ---------------------------------------------------------------------------
* sequence.inc  clock and state lengths of beryl_seq
* ---------------------------------------------------------------------------
* The lengths follow rtl/beryl_seq.sv. .csparam hands them to the control
* sections as vectors.

.param tclk       = 100n
.param nsettle    = 8
.param nintegrate = 128
.param tsettle    = {nsettle*tclk}
.param tintegrate = {nintegrate*tclk}

.csparam tclk       = {tclk}
.csparam nsettle    = {nsettle}
.csparam nintegrate = {nintegrate}
.csparam tsettle    = {tsettle}
.csparam tintegrate = {tintegrate}

* Conversions started by START: from the edge that takes START to the edge
* that ends DONE, and the same again for each conversion chained on DONE
.param tdone      = {(nsettle + nintegrate + 1)*tclk}
.param tfirst     = 250n
.param tdone1     = {tfirst + tdone}
.param tdone2     = {tdone1 + tclk + tdone}
.param tdone3     = {tdone2 + tclk + tdone}
.csparam tfirst   = {tfirst}
.csparam tdone1   = {tdone1}
.csparam tdone2   = {tdone2}
.csparam tdone3   = {tdone3}
