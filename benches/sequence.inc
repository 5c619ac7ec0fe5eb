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
.csparam tsettle    = {tsettle}
.csparam tintegrate = {tintegrate}
