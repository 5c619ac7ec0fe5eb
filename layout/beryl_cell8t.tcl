# ---------------------------------------------------------------------------
# beryl_cell8t.tcl  draws the 8T cell in Magic
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/beryl_cell8t.tcl   (run in the output folder)

drc off
snap internal
load beryl_cell8t -force

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

set LMIN   0.15
set WPULL  0.42
set WACC   0.84
set WREAD  2.0
set LUNIT  6.5

# ---------------------------------------------------------------------------
# Rule values
# ---------------------------------------------------------------------------

set ENDCAP   0.13
set DIFFEXT  0.29
set WELLENC  0.18
set NWGAP    0.34
set STRIP    0.145
set CONT     0.17
set PCGAP    0.275
set PCGAPP   0.32
set PCHALF   0.165
set LIW      0.17
set TRACKW   0.26
set RAILW    0.30
set TAPW     0.29
set TAPH     0.41
set TAPGAP   0.27
set LVTGAP   0.50

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# One row of devices with vertical gates. Gates of the latch and of MR1 are
# contacted below their diffusion and reach the Q and QB tracks there. The
# access gates and MR2 are contacted above, on WWL and RWL. Rails run up
# the cell on metal2, tracks across it on metal1.

set PITCH  3.1
set YQ     0.30
set YQB    0.70
set YVSS   1.10
set YRWL   [expr {$YQ + 2 * $PCGAP + $WREAD}]
set YWWL   [expr {$YRWL - 0.40}]
set YDROP  1.76

# Device pitches: a li riser between two devices, or two devices whose
# facing strips meet above them
set HALF   [expr {$LMIN / 2 + $DIFFEXT}]
set RISER  1.15
set PAIR   1.00

set XMA1   0.60
set XMN1   [expr {$XMA1 + $RISER}]
set XMN2   [expr {$XMN1 + $RISER}]
set XMA2   [expr {$XMN2 + $RISER}]
set WELLX1 [expr {$XMA2 + $HALF + $NWGAP}]
set XMP2   [expr {$WELLX1 + $WELLENC + $HALF}]
set XMP1   [expr {$XMP2 + $PAIR}]
set WELLX2 [expr {$XMP1 + $HALF + $WELLENC}]
set XMR1   [expr {$WELLX2 + $NWGAP + $HALF + 0.01}]
set XMR2   [expr {$XMR1 + $HALF + $LVTGAP + $LUNIT / 2 + $DIFFEXT}]
set WIDTH  [expr {$XMR2 + $LUNIT / 2 + $DIFFEXT + 0.25}]

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Device with its gate at x and the bottom of its diffusion at y. The
# generator's box starts at the poly end cap, or for a pfet at the well
# around it.
proc device {name model w l x y args} {
    global ENDCAP DIFFEXT WELLENC
    set margin [expr {[string match *pfet* $model] ? $WELLENC : 0.0}]
    set left   [expr {$x - $l / 2 - $DIFFEXT - $margin}]
    set bottom [expr {$y - $ENDCAP - $margin}]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sky130::$model $name w $w l $l nf 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$args
}

# Source and drain strips of a device at x with gate length l
proc strip {x l side} { global STRIP; expr {$x + $side * ($l / 2 + $STRIP)} }

# Poly contact at (x, y) on a gate column, poly run from the gate end
proc gatecontact {x y from} {
    global PCHALF CONT LMIN
    rect poly [expr {$x - $LMIN / 2}] [expr {min($y, $from)}] [expr {$x + $LMIN / 2}] [expr {max($y, $from)}]
    square poly $x $y $PCHALF
    square pc $x $y [expr {$CONT / 2}]
    rect li [expr {$x - $PCHALF}] [expr {$y - $CONT / 2}] [expr {$x + $PCHALF}] [expr {$y + $CONT / 2}]
}

proc lirun {x y1 y2} {
    global LIW
    rect li [expr {$x - $LIW / 2}] [expr {min($y1, $y2)}] [expr {$x + $LIW / 2}] [expr {max($y1, $y2)}]
}

proc libridge {x1 x2 y} {
    global LIW
    rect li [expr {min($x1, $x2) - $LIW / 2}] [expr {$y - $LIW / 2}] [expr {max($x1, $x2) + $LIW / 2}] [expr {$y + $LIW / 2}]
}

# Contact to metal1, on a li pad along a riser or, with "across", along a
# gate contact
proc mcon {x y {along "up"}} {
    global CONT PCHALF
    set c [expr {$CONT / 2}]
    if {$along eq "up"} {
        rect li [expr {$x - $c}] [expr {$y - $PCHALF}] [expr {$x + $c}] [expr {$y + $PCHALF}]
    } else {
        rect li [expr {$x - $PCHALF}] [expr {$y - $c}] [expr {$x + $PCHALF}] [expr {$y + $c}]
    }
    square mcon $x $y $c
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Via pads run along the rail on metal2, and along the track on metal1
proc via1 {x y} {
    rect m1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    square via1 $x $y 0.13
}

proc tap {layer contact x y} {
    global TAPW TAPH CONT
    rect $layer [expr {$x - $TAPW / 2}] [expr {$y - $TAPH / 2}] [expr {$x + $TAPW / 2}] [expr {$y + $TAPH / 2}]
    square $contact $x $y [expr {$CONT / 2}]
}

proc track {y x1 x2} {
    global TRACKW
    rect m1 $x1 [expr {$y - $TRACKW / 2}] $x2 [expr {$y + $TRACKW / 2}]
}

proc rail {x} {
    global RAILW PITCH
    rect m2 [expr {$x - $RAILW / 2}] 0 [expr {$x + $RAILW / 2}] $PITCH
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

set YACC  [expr {$YWWL - $PCGAP - $WACC}]
set YPULL [expr {$YACC + ($WACC - $WPULL) / 2}]
set YREAD [expr {$YQ + $PCGAP}]

device MA1 sky130_fd_pr__nfet_01v8     $WACC  $LMIN  $XMA1 $YACC
device MN1 sky130_fd_pr__nfet_01v8     $WPULL $LMIN  $XMN1 $YPULL
device MN2 sky130_fd_pr__nfet_01v8     $WPULL $LMIN  $XMN2 $YPULL
device MA2 sky130_fd_pr__nfet_01v8     $WACC  $LMIN  $XMA2 $YACC
device MP2 sky130_fd_pr__pfet_01v8     $WPULL $LMIN  $XMP2 $YPULL
device MP1 sky130_fd_pr__pfet_01v8     $WPULL $LMIN  $XMP1 $YPULL
device MR1 sky130_fd_pr__nfet_01v8_lvt $WREAD $LMIN  $XMR1 $YREAD
device MR2 sky130_fd_pr__nfet_01v8     $WREAD $LUNIT $XMR2 $YREAD topc 1

rect nwell $WELLX1 0 $WELLX2 $PITCH

# ---------------------------------------------------------------------------
# Gates
# ---------------------------------------------------------------------------

set pullbottom [expr {$YPULL - $ENDCAP}]
foreach {x net gap} [list $XMN1 QB $PCGAP $XMN2 Q $PCGAP $XMP2 Q $PCGAPP $XMP1 QB $PCGAPP] {
    set pc [expr {$YPULL - $gap}]
    gatecontact $x $pc $pullbottom
    set y [expr {$net eq "Q" ? $YQ : $YQB}]
    lirun $x $pc $y
    mcon $x $y
}

set acctop [expr {$YACC + $WACC + $ENDCAP}]
foreach x [list $XMA1 $XMA2] {
    gatecontact $x $YWWL $acctop
    mcon $x $YWWL across
}

gatecontact $XMR1 $YQ [expr {$YREAD - $ENDCAP}]
mcon $XMR1 $YQ across

# MR2's generator contacts run along the top of its gate
for {set x [expr {$XMR2 - 2.5}]} {$x <= $XMR2 + 2.5} {set x [expr {$x + 1.25}]} {
    mcon $x $YRWL across
}

# ---------------------------------------------------------------------------
# Latch nodes
# ---------------------------------------------------------------------------

set ydiff [expr {$YPULL + $WPULL / 2}]

# Q: MA1 and MN1 drains, MP1 drain
set riser [expr {($XMA1 + $XMN1) / 2}]
libridge [strip $XMA1 $LMIN 1] [strip $XMN1 $LMIN -1] $ydiff
lirun $riser $ydiff $YQ
mcon $riser $YQ
set riser [expr {($XMP1 + $XMR1) / 2}]
libridge [strip $XMP1 $LMIN 1] $riser $ydiff
lirun $riser $ydiff $YQ
mcon $riser $YQ

# QB: MN2 and MA2 drains, MP2 drain
set riser [expr {($XMN2 + $XMA2) / 2}]
libridge [strip $XMN2 $LMIN 1] [strip $XMA2 $LMIN -1] $ydiff
lirun $riser $ydiff $YQB
mcon $riser $YQB
set riser [expr {($XMA2 + $XMP2) / 2}]
libridge $riser [strip $XMP2 $LMIN -1] $ydiff
lirun $riser $ydiff $YQB
mcon $riser $YQB

track $YQ  [expr {($XMA1 + $XMN1) / 2 - 0.2}] [expr {$XMR1 + 0.2}]
track $YQB [expr {$XMN1 - 0.2}] [expr {$XMP1 + 0.2}]

# ---------------------------------------------------------------------------
# Supplies and taps
# ---------------------------------------------------------------------------

# VSS: MN1 and MN2 sources over the substrate tap, MR2 source
set xtap [expr {($XMN1 + $XMN2) / 2}]
set ytap [expr {$YVSS - 0.1}]
libridge [strip $XMN1 $LMIN 1] [strip $XMN2 $LMIN -1] $ydiff
lirun $xtap $ydiff $ytap
tap psd psc $xtap $ytap
lirun $xtap $ytap [expr {$ytap - $PCHALF}]
mcon $xtap $YVSS
set xvss [strip $XMR2 $LUNIT 1]
mcon $xvss $YVSS
track $YVSS [expr {$xtap - 0.2}] [expr {$xvss + 0.2}]

# VDD: both pfet sources over the well tap above them
set xntap [expr {($XMP2 + $XMP1) / 2}]
set yntap [expr {$YPULL + $WPULL + $TAPGAP + $TAPH / 2}]
tap nsd nsc $xntap $yntap
set a [strip $XMP2 $LMIN 1]
set b [strip $XMP1 $LMIN -1]
lirun $a $ydiff $yntap
lirun $b $ydiff $yntap
libridge $a $b $yntap

# RM: MR1 source to MR2 drain
libridge [strip $XMR1 $LMIN 1] [strip $XMR2 $LUNIT -1] [expr {$YREAD + $WREAD / 2}]

# ---------------------------------------------------------------------------
# Rails and word lines
# ---------------------------------------------------------------------------

set xwbl  [strip $XMA1 $LMIN -1]
set xwblb [strip $XMA2 $LMIN 1]
set xvdd  [strip $XMP2 $LMIN 1]
set xrbl  [strip $XMR1 $LMIN -1]
foreach x [list $xwbl $xwblb $xvdd $xrbl] {
    mcon $x $YDROP
    via1 $x $YDROP
    rail $x
}
via1 $xtap $YVSS
rail $xtap

track $YWWL 0 $WIDTH
track $YRWL 0 $WIDTH

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

pin WWL  metal1 0.2 $YWWL
pin WBL  metal2 $xwbl  [expr {$PITCH - 0.2}]
pin WBLB metal2 $xwblb [expr {$PITCH - 0.2}]
pin RWL  metal1 0.2 $YRWL
pin RBL  metal2 $xrbl  [expr {$PITCH - 0.2}]
pin VDD  metal2 $xvdd  [expr {$PITCH - 0.2}]
pin VSS  metal2 $xtap  [expr {$PITCH - 0.2}]

# ---------------------------------------------------------------------------
# Check and output
# ---------------------------------------------------------------------------

select top cell
drc on
drc style drc(full)
drc check
drc catchup
puts "drc: [drc list count total] errors"
save beryl_cell8t
gds write beryl_cell8t

quit -noprompt
