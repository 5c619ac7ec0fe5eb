# ---------------------------------------------------------------------------
# beryl_integrator.tcl  draws the integrator in Magic
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/beryl_integrator.tcl   (run in the output folder)

drc off
snap internal
load beryl_integrator -force

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

set UNIT     21.26
set CCSIDE   30.0
set PX       24.4
set PY       23.0
set CHANNEL  10.0
set PITCH    0.9
set TRACKW   0.4
set GAP      1.0

# Magic counts metal4 over a MIM as coupling to its metal3 plate, although
# the top plate lies between them. A full-cover contact adds about 4 % of
# the unit that way, so each top plate has one column of contacts, and the
# straps that join the plates run in the gaps between them.
set CCOV     1

# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------
# One unit capacitor throughout. C_INT (I) and C_PK (P) fill the 7 x 13 core,
# with C_PK's two units point-symmetric about its centre in the middle row,
# and a ring of dummies (D) with both plates on VSS. Rows are listed from
# the top.

set ARRAY {
    {D D D D D D D D D D D D D D D}
    {D I I I I I I I I I I I I I D}
    {D I I I I I I I I I I I I I D}
    {D I I I I I I I I I I I I I D}
    {D I I I P I I I I I P I I I D}
    {D I I I I I I I I I I I I I D}
    {D I I I I I I I I I I I I I D}
    {D I I I I I I I I I I I I I D}
    {D D D D D D D D D D D D D D D}
}

# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------
# name model W L nf, then the nets of the even columns, the odd columns and
# the gate. Each row is listed from the array side outwards.

set PROW {
    {MBR pfet_01v8_lvt   8 0.35  2 VREF   BOTTOM BOTRB}
    {MTP pfet_01v8_lvt   8 0.35  2 V_INT  TOP    TOPIB}
    {MIP pfet_01v8_lvt  48 0.35 12 V_INT  IOUT   INTGB}
    {MRP pfet_01v8_lvt  32 0.35  8 DUMP   V_INT  RSTSB}
    {MDP pfet_01v8_lvt  48 0.35 12 DUMP   IOUT   DMPSB}
    {MU  pfet_01v8_lvt 128 1    32 VDD    DUMP   PB}
    {MT  pfet_01v8_lvt  48 1    12 VDD    TAIL   PB}
    {MB2 pfet_01v8_lvt  16 1     4 VDD    PB     PB}
    {M1  pfet_01v8_lvt  32 1     8 TAIL   DA     SENSE}
    {M2  pfet_01v8_lvt  32 1     8 TAIL   A      V_RST}
}
set NROW {
    {MBV nfet_01v8       6 0.15  1 VSS    BOTTOM BOTV}
    {MTV nfet_01v8       4 0.15  1 VSS    TOP    TOPV}
    {MTN nfet_01v8_lvt  16 0.15  4 V_INT  TOP    TOPI}
    {MIN nfet_01v8_lvt  32 0.15  8 V_INT  IOUT   INTG}
    {MRN nfet_01v8_lvt 320 0.15 64 DUMP   V_INT  RSTS}
    {MDN nfet_01v8_lvt  32 0.15  8 DUMP   IOUT   DMPS}
    {MS  nfet_01v8_lvt  96 1    24 VSS    DUMP   A}
    {M3  nfet_01v8_lvt   8 2     2 VSS    DA     DA}
    {M4  nfet_01v8_lvt   8 2     2 VSS    A      DA}
    {MB1 nfet_01v8       2 4     1 VSS    PB     NBIAS}
}

# Channel tracks, top first. TOP and BOTTOM are eight tracks apart, which
# keeps their coupling out of the packet, and V_INT is four below BOTTOM, so
# their metal5 lines to the array keep the metal5 spacing.
set TRACKS {VDD PB TAIL DMPSB TOP INTGB RSTSB TOPIB BOTRB VREF V_RST SENSE
            BOTTOM A DA CZ V_INT DUMP IOUT INTG RSTS TOPI TOPV BOTV DMPS
            NBIAS VSS}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.215
    square m2 $x $y 0.215
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.2
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    square via2 $x $y 0.14
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    square m4 $x $y 0.2
    square via3 $x $y 0.16
}

proc via4 {x y} {
    square m4 $x $y 0.65
    square m5 $x $y 0.8
    square via4 $x $y 0.59
}

# Place a generated cell with its bounding box centred on (x, y)
proc place {name x y} {
    select cell $name
    set bb [box values]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 400.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 400.0}]
    move to [expr {[lindex $bb 0] / 200.0 + $x - $cx}]um [expr {[lindex $bb 1] / 200.0 + $y - $cy}]um
}

# Vertical wires are checked against each other before they are drawn, so a
# placement that would short two nets stops the script.
set VERTICALS {}
proc vertical {layer x y1 y2 net} {
    global VERTICALS
    set low  [expr {min($y1, $y2) - 0.3}]
    set high [expr {max($y1, $y2) + 0.3}]
    foreach item $VERTICALS {
        lassign $item other ox olow ohigh onet
        if {$other ne $layer || abs($ox - $x) >= 0.75 || $low >= $ohigh + 0.3 || $high <= $olow - 0.3} {
            continue
        }
        if {$onet ne $net} {
            error "$layer wire of $net at x = $x meets $onet"
        }
        # Two wires of one net side by side are filled in between
        rect $layer [expr {min($x, $ox)}] [expr {max($low, $olow)}] [expr {max($x, $ox)}] [expr {min($high, $ohigh)}]
    }
    lappend VERTICALS [list $layer $x $low $high $net]
    rect $layer [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

# Track landings, collected here and drawn once the extents are known
proc track {net} {
    global TRACKS PITCH TOPTRACK
    return [expr {$TOPTRACK - [lsearch -exact $TRACKS $net] * $PITCH}]
}
proc land {net x} {
    global LANDINGS
    dict lappend LANDINGS $net $x
    via2 $x [track $net]
}

# Finger pitch of the generated devices. Short channels stagger their gate
# contacts, which widens the pitch to 0.48 um.
proc pitch {l nf} {
    if {$l < 0.3} { return [expr {$nf > 1 ? 0.48 : 0.44}] }
    return [expr {$l + 0.29}]
}

# A MOS device centred at (cx, cy). Even columns join a metal2 bar above the
# centre line and odd columns one below it. Both gate bars run out to the
# right. Devices above the channel reach it on metal3 going down, devices
# below it on metal4 going up.
proc mos {spec cx cy side} {
    lassign $spec name model w l nf even odd gate
    set fw [expr {double($w) / $nf}]
    set p  [pitch $l $nf]
    box ${cx}um ${cy}um ${cx}um ${cy}um
    magic::gencell sky130::sky130_fd_pr__$model $name w $fw l $l nf $nf guard 0 topc 1 botc 1
    place $name $cx $cy

    set first [expr {$cx - $nf / 2.0 * $p}]
    set last  [expr {$cx + $nf / 2.0 * $p}]
    set sy [expr {$cy + $fw / 4}]
    set dy [expr {$cy - $fw / 4}]
    set xs [expr {$first - 0.8}]
    set xd [expr {$last + 0.8}]
    set xg [expr {$last + 1.8}]

    # Column bars
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $p}]
        set y [expr {$k % 2 ? $dy : $sy}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    set lasteven [expr {$first + ($nf - $nf % 2) * $p}]
    rect m2 [expr {$xs - 0.2}] [expr {$sy - 0.25}] [expr {$lasteven + 0.2}] [expr {$sy + 0.25}]
    rect m2 [expr {$first + $p - 0.2}] [expr {$dy - 0.25}] [expr {$xd + 0.2}] [expr {$dy + 0.25}]

    # Gate bars over the poly contacts, joined through the gate wire
    set top    [expr {$cy + $fw / 2 + 0.2975}]
    set bottom [expr {$cy - $fw / 2 - 0.2975}]
    foreach y [list $top $bottom] {
        rect m1 [expr {$first + 0.2}] [expr {$y - 0.1375}] [expr {$xg + 0.215}] [expr {$y + 0.1375}]
        via1 $xg $y
        via2 $xg $y
    }

    set ends [list $even $xs $sy $odd $xd $dy]
    if {$side eq "above"} {
        foreach {net x y} $ends {
            via2 $x $y
            vertical m3 $x $y [track $net] $net
            land $net $x
        }
        vertical m3 $xg $top [track $gate] $gate
        land $gate $xg
    } else {
        foreach {net x y} $ends {
            via2 $x $y
            via3 $x $y
            vertical m4 $x $y [track $net] $net
            vertical m3 $x [track $net] [track $net] $net
            via3 $x [track $net]
            land $net $x
        }
        vertical m4 $xg $bottom [track $gate] $gate
        vertical m3 $xg [track $gate] [track $gate] $gate
        via3 $xg $top
        via3 $xg $bottom
        via3 $xg [track $gate]
        land $gate $xg
    }
}

# Tap strip on metal1: n-tap (nsd, nsc) or p-tap (psd, psc)
proc tapstrip {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect li $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.5}]} {
        rect $contact $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.4} {set x [expr {$x + 0.5}]} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# ---------------------------------------------------------------------------
# Transistor block
# ---------------------------------------------------------------------------
# The pfets sit above a channel of metal2 tracks and the nfets below it.
# The block is drawn from its right edge leftwards, so the switches on
# V_INT, TOP and BOTTOM are next to the array.

set TOPTRACK 0.0
set LOWTRACK [track [lindex $TRACKS end]]
set LANDINGS [dict create]
set YP [expr {$TOPTRACK + 4.0}]
set YN [expr {$LOWTRACK - 4.6}]
set XRIGHT -4.0

# A device below the channel lands on metal3 pads at its tracks, so it is
# moved left until none of them meets a metal3 wire from above.
proc clear {spec cx} {
    global VERTICALS
    lassign $spec name model w l nf even odd gate
    set half [expr {$nf / 2.0 * [pitch $l $nf]}]
    set ends [list $even [expr {$cx - $half - 0.8}] $odd [expr {$cx + $half + 0.8}] \
                   $gate [expr {$cx + $half + 1.8}]]
    foreach {net x} $ends {
        set y [track $net]
        foreach item $VERTICALS {
            lassign $item layer ox low high onet
            if {$layer eq "m3" && $onet ne $net && abs($ox - $x) < 0.75 && $y > $low - 0.5 && $y < $high + 0.5} {
                return 0
            }
        }
    }
    return 1
}

proc row {devices cy side} {
    global XRIGHT GAP
    set x $XRIGHT
    foreach spec $devices {
        lassign $spec name model w l nf
        set half [expr {$nf / 2.0 * [pitch $l $nf]}]
        set cx [expr {$x - 2.1 - $half}]
        if {$side eq "below"} {
            while {![clear $spec $cx]} { set cx [expr {$cx - 0.5}] }
        }
        mos $spec $cx $cy $side
        set x [expr {$cx - $half - 1.2 - $GAP}]
    }
    return $x
}

set pleft [row $PROW $YP above]
set nleft [row $NROW $YN below]
set XLEFT [expr {min($pleft, $nleft) - 1.0}]
set XTAP  [expr {$XLEFT + 0.2}]

# Wells and taps, VDD on metal3 and VSS on metal4 at the left end
set ptap [expr {$YP + 3.7}]
rect nwell [expr {$XLEFT - 1.0}] [expr {$YP - 3.0}] [expr {$XRIGHT + 0.5}] [expr {$ptap + 0.8}]
tapstrip nsd nsc [expr {$XLEFT - 0.5}] $XRIGHT $ptap
via1 $XTAP $ptap
via2 $XTAP $ptap
vertical m3 $XTAP $ptap [track VDD] VDD
land VDD $XTAP

set ntap [expr {$YN - 4.7}]
tapstrip psd psc [expr {$XLEFT - 0.5}] $XRIGHT $ntap
via1 $XTAP $ntap
via2 $XTAP $ntap
via3 $XTAP $ntap
vertical m4 $XTAP $ntap [track VSS] VSS
vertical m3 $XTAP [track VSS] [track VSS] VSS
via3 $XTAP [track VSS]
land VSS $XTAP

# ---------------------------------------------------------------------------
# Lead-zero resistor and Miller capacitor, left of the block
# ---------------------------------------------------------------------------
# RZ stands upright with its ends on metal4 wires to the A and CZ tracks.
# The two halves of CC are mirrored, so their top plates face the block:
# CZ leaves the top plates on metal4 and DUMP the bottom plates on metal3.

set XW [expr {$XLEFT - 1.5}]
set XR [expr {$XW - 3.0}]
set RY [expr {([track A] + [track CZ]) / 2}]
box ${XR}um ${RY}um ${XR}um ${RY}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RZ w 0.35 l 76 guard 0
place RZ $XR $RY
set rtop    [expr {$RY + 39.0}]
set rbottom [expr {$RY - 39.0}]
foreach y [list $rtop $rbottom] {
    via1 $XR $y
    via2 $XR $y
    via3 $XR $y
}
vertical m4 $XR $rtop [track A] A
vertical m4 $XR $rbottom [track CZ] CZ

set CCHALF [expr {$CCSIDE / 2}]
set XC [expr {$XR - 2.5 - $CCHALF - 0.93}]
set CCPITCH [expr {$CCSIDE + 2.4}]
set ccy [list [expr {[track CZ] + $CCPITCH}] [track CZ]]
foreach name {CC0 CC1} y $ccy {
    box ${XC}um ${y}um ${XC}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $CCSIDE l $CCSIDE bconnect 0 ccov $CCOV
    place $name $XC $y
    select cell $name
    sideways
}
lassign $ccy upper lower
rect m4 [expr {$XC - 0.2}] [expr {$lower + $CCHALF - 0.5}] [expr {$XC + 1.6}] [expr {$upper - $CCHALF + 0.5}]
rect m3 [expr {$XC - 8.0}] [expr {$lower + $CCHALF}] [expr {$XC + 8.0}] [expr {$upper - $CCHALF}]

# CZ and A on metal4 to the track ends, DUMP on metal3
set cz [track CZ]
rect m4 $XC [expr {$cz - 0.2}] [expr {$XW + 0.2}] [expr {$cz + 0.2}]
set ay [track A]
rect m4 [expr {$XR - 0.2}] [expr {$ay - 0.2}] [expr {$XW + 0.2}] [expr {$ay + 0.2}]
set dump [track DUMP]
rect m3 [expr {$XC + $CCHALF}] [expr {$dump - 0.2}] [expr {$XW + 0.2}] [expr {$dump + 0.2}]
foreach net {CZ A} {
    via3 $XW [track $net]
}
foreach net {CZ A DUMP} {
    land $net $XW
}

# ---------------------------------------------------------------------------
# Array placement
# ---------------------------------------------------------------------------
# The channel between rows 4 and 5 carries TOP and BOTTOM on metal5, level
# with their tracks in the block.

set XE  [expr {$XRIGHT + 1.0}]
set XJ  [expr {$XE + 3.0}]
set YC  [expr {([track TOP] + [track BOTTOM]) / 2}]
set XA0 [expr {$XJ + 3.0 + 11.56}]
set ROWS [llength $ARRAY]
set COLS [llength [lindex $ARRAY 0]]

proc ux {c} { global XA0 PX; return [expr {$XA0 + $c * $PX}] }
proc uy {r} {
    global YC PY CHANNEL
    set offset [expr {($PY + $CHANNEL) / 2}]
    if {$r <= 4} { return [expr {$YC + $offset + (4 - $r) * $PY}] }
    return [expr {$YC - $offset - ($r - 5) * $PY}]
}
proc kind {r c} {
    global ARRAY
    return [lindex $ARRAY $r $c]
}
proc grounded {r c} { expr {[kind $r $c] ne "P"} }

for {set r 0} {$r < $ROWS} {incr r} {
    for {set c 0} {$c < $COLS} {incr c} {
        set name "[kind $r $c]_${r}_$c"
        set x [ux $c]
        set y [uy $r]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $UNIT l $UNIT bconnect 0 ccov $CCOV
        place $name $x $y
    }
}

# ---------------------------------------------------------------------------
# VSS: bottom plates and dummies
# ---------------------------------------------------------------------------
# Neighbouring VSS plates are bridged on metal3. Vertical bridges keep clear
# of the V_INT straps, and the channel is bridged only in the last column,
# away from TOP and BOTTOM. A dummy's top plate joins its bottom plate
# contact on metal4.

for {set r 0} {$r < $ROWS} {incr r} {
    for {set c 0} {$c < $COLS} {incr c} {
        if {![grounded $r $c]} { continue }
        set x [ux $c]
        set y [uy $r]
        if {$c + 1 < $COLS && [grounded $r [expr {$c + 1}]]} {
            rect m3 [expr {$x + 11.5}] [expr {$y - 8.0}] [expr {[ux [expr {$c + 1}]] - 11.5}] [expr {$y + 8.0}]
        }
        if {$r + 1 < $ROWS && [grounded [expr {$r + 1}] $c] && ($r != 4 || $c == $COLS - 1)} {
            rect m3 [expr {$x + 1.0}] [expr {[uy [expr {$r + 1}]] + 10.8}] [expr {$x + 7.0}] [expr {$y - 10.8}]
        }
        if {[kind $r $c] eq "D"} {
            rect m4 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 11.1}] [expr {$y + 1.0}]
        }
    }
}

# ---------------------------------------------------------------------------
# V_INT
# ---------------------------------------------------------------------------
# Top plates join down each column on metal4 and across the array on two
# metal5 straps, one above and one below the C_PK row. A C_PK unit breaks
# its column. V_INT leaves the lower strap on the left and jogs up to
# its track.

set SX1 -1.43
set SX2 -0.03
for {set c 1} {$c < $COLS - 1} {incr c} {
    set x [ux $c]
    for {set r 1} {$r < $ROWS - 2} {incr r} {
        set next [expr {$r + 1}]
        if {[kind $r $c] eq "P" || [kind $next $c] eq "P"} { continue }
        rect m4 [expr {$x + $SX1}] [expr {[uy $next] + 10.2}] [expr {$x + $SX2}] [expr {[uy $r] - 10.2}]
    }
}

# The metal5 straps run in the gaps above row 3 and below row 5, where the
# vias land on the column straps clear of the plate contacts.
set vint  [track V_INT]
set upper [expr {([uy 2] + [uy 3]) / 2}]
set lower [expr {([uy 5] + [uy 6]) / 2}]
foreach y [list $upper $lower] {
    set left [expr {$y == $lower ? $XJ - 0.8 : [ux 1] - 8.0}]
    rect m5 $left [expr {$y - 0.8}] [expr {[ux [expr {$COLS - 2}]] + 0.8}] [expr {$y + 0.8}]
    for {set c 1} {$c < $COLS - 1} {incr c} {
        via4 [expr {[ux $c] - 0.73}] $y
    }
}
rect m5 [expr {$XJ - 0.8}] $lower [expr {$XJ + 0.8}] [expr {$vint + 0.8}]
rect m5 $XE [expr {$vint - 0.8}] [expr {$XJ + 0.8}] [expr {$vint + 0.8}]

# ---------------------------------------------------------------------------
# TOP and BOTTOM
# ---------------------------------------------------------------------------
# Each C_PK unit takes its top plate down a metal4 strap and its bottom
# plate contact down a metal4 stub into the channel, where metal5 lines
# run to the block.

set ytop    [track TOP]
set ybottom [track BOTTOM]
set pkright 0
for {set c 0} {$c < $COLS} {incr c} {
    if {[kind 4 $c] ne "P"} { continue }
    set x [ux $c]
    set y [uy 4]
    rect m4 [expr {$x + $SX1}] [expr {$ytop - 0.65}] [expr {$x + $SX2}] [expr {$y - 10.2}]
    via4 [expr {$x - 0.73}] $ytop
    rect m4 [expr {$x + 11.06}] [expr {$ybottom}] [expr {$x + 11.54}] [expr {$y - 10.0}]
    via4 [expr {$x + 11.3}] $ybottom
    set pkright [expr {max($pkright, $x + 12.1)}]
}
foreach y [list $ytop $ybottom] {
    rect m5 $XE [expr {$y - 0.8}] $pkright [expr {$y + 0.8}]
}

# Stacks from the tracks up to metal5, and VSS on metal3 to the dummy plates
foreach net {TOP BOTTOM V_INT} {
    set y [track $net]
    land $net $XE
    via3 $XE $y
    via4 $XE $y
}
set vss [track VSS]
land VSS $XE
rect m3 $XE [expr {$vss - 1.0}] [expr {[ux 0]}] [expr {$vss + 1.0}]

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

dict for {net xs} $LANDINGS {
    set y [track $net]
    set low  [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    rect m2 [expr {$low - 0.3}] [expr {$y - $TRACKW / 2}] [expr {$high + 0.3}] [expr {$y + $TRACKW / 2}]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

proc pin {name} {
    global LANDINGS
    set x [tcl::mathfunc::min {*}[dict get $LANDINGS $name]]
    set y [track $name]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c metal2
    port make
}

foreach name {IOUT V_INT DUMP SENSE TOP BOTTOM VREF V_RST NBIAS INTG INTGB
              DMPS DMPSB RSTS RSTSB TOPI TOPIB TOPV BOTV BOTRB VDD VSS} {
    pin $name
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
puts "drc: [drc list count total] errors"
save beryl_integrator
gds write beryl_integrator

quit -noprompt
