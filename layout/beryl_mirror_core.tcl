# ---------------------------------------------------------------------------
# beryl_mirror_core.tcl  draws the QFG mirror core in Magic
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/beryl_mirror_core.tcl   (run in the output folder)

drc off
snap internal
load beryl_mirror_core -force

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------
# Every unit is two half units, each a self-cascode of a top device (LT) over
# a cascode device (LC), HALF fingers of FINGER um each. The half-unit sheet
# holds those sizes, and they are read from it here.

proc sheet_size {path device key} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "name=$device \[^\n\]* $key=(\[0-9.\]+)" $text -> value]} {
        error "$path gives no $key for $device"
    }
    return $value
}

set SHEET  [file join [file dirname [file normalize [info script]]] .. cells xschem beryl_mirror_half.sch]
set HALF   [sheet_size $SHEET MT nf]
set FINGER [expr {double([sheet_size $SHEET MT W]) / $HALF}]
set LT     [sheet_size $SHEET MT L]
set LC     [sheet_size $SHEET MC L]
if {[sheet_size $SHEET MC W] != [sheet_size $SHEET MT W] || [sheet_size $SHEET MC nf] != $HALF} {
    error "the half unit's two devices must share their fingers"
}
set LCAS   2.0
set NCAS   24
set MIM    28.0

# ---------------------------------------------------------------------------
# Rule values
# ---------------------------------------------------------------------------
# The device generator places contacted fingers L + FINGERGAP apart and
# draws DEVEDGE of diffusion and well beyond the outer ones.

set FINGERGAP 0.29
set DEVEDGE   0.65
set CONTACT   0.17
set VIA1CUT   0.26
set VIA1PAD   0.43
set VIA2CUT   0.28
set VIA2PAD   0.40
set GATEBAR   0.23

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# Half units sit in a 4 x 4 grid, point-symmetric about its centre, so every
# group has its centroid there: I input, A the 64 uA output, B the three
# 16 uA outputs. Rows are listed from the top.

set GRID {
    {I0 B0 B1 I1}
    {I2 A0 B2 I3}
    {I3 B2 A0 I2}
    {I1 B1 B0 I0}
}

set DEVH     [expr {$FINGER + 1.0}]
set GAP      1.0
set ROW      [expr {2 * $DEVH + 2 * $GAP}]
set CHANNEL  6.1
set TRACK    {mid 0.6 NA 1.7 NB 2.8 G 3.9 VDD 5.0}
set TRACKW   0.5
set BAR      1.0

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pitch {l} { global FINGERGAP; expr {$l + $FINGERGAP} }
proc width {l nf} { global DEVEDGE; expr {$nf * [pitch $l] + $DEVEDGE} }

# Column k of a device centred at cx
proc column {l nf cx k} { expr {$cx + ($k - $nf / 2.0) * [pitch $l]} }

proc square {layer x y size} {
    rect $layer [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

proc via1 {x y} {
    global VIA1CUT VIA1PAD
    square m1 $x $y $VIA1PAD
    square m2 $x $y $VIA1PAD
    square via1 $x $y $VIA1CUT
}

proc via2 {x y} {
    global VIA2CUT VIA2PAD
    square m2 $x $y $VIA2PAD
    square via2 $x $y $VIA2CUT
}

# A multi-finger pfet centred at (cx, cy) with its source columns (even) on a
# metal2 bar above the centre line and its drain columns (odd) on one below.
# The gate contacts at both ends are joined by metal1 bars. Returns the bar
# and gate-bar y values and the device's left and right edges.
proc device {name model l nf cx cy} {
    global FINGER BAR GATEBAR
    set w [width $l $nf]
    box [expr {$cx - $w / 2}]um [expr {$cy - ($FINGER + 1.0) / 2}]um \
        [expr {$cx - $w / 2}]um [expr {$cy - ($FINGER + 1.0) / 2}]um
    magic::gencell sky130::$model $name w $FINGER l $l nf $nf guard 0 topc 1 botc 1

    set sy [expr {$cy + 2.0}]
    set dy [expr {$cy - 2.0}]
    set first [column $l $nf $cx 0]
    set last  [column $l $nf $cx $nf]
    rect m2 [expr {$first - 0.2}] [expr {$sy - $BAR / 2}] [expr {$last + 0.2}] [expr {$sy + $BAR / 2}]
    rect m2 [expr {$first - 0.2}] [expr {$dy - $BAR / 2}] [expr {$last + 0.2}] [expr {$dy + $BAR / 2}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [column $l $nf $cx $k]
        via1 $x [expr {$k % 2 ? $dy : $sy}]
    }

    set top [expr {$cy + $FINGER / 2 + 0.205}]
    set bottom [expr {$cy - $FINGER / 2 - 0.435}]
    rect m1 [expr {$first + 0.165}] $top [expr {$last - 0.165}] [expr {$top + $GATEBAR}]
    rect m1 [expr {$first + 0.165}] $bottom [expr {$last - 0.165}] [expr {$bottom + $GATEBAR}]
    return [list $sy $dy [expr {$top + $GATEBAR / 2}] [expr {$bottom + $GATEBAR / 2}] \
                [expr {$cx - $w / 2}] [expr {$cx + $w / 2}] $first $last]
}

# N-tap strip on metal1
proc tapstrip {x1 x2 y} {
    global CONTACT
    rect nsd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect li $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.5}]} {
        rect nsc $x [expr {$y - $CONTACT / 2}] [expr {$x + $CONTACT}] [expr {$y + $CONTACT / 2}]
    }
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.4} {set x [expr {$x + 0.5}]} {
        square mcon $x $y $CONTACT
    }
}

# Cap footprints, kept clear of via2
proc capx {i} {
    global RIGHT CAPS
    return [expr {$RIGHT * ($i + 0.5) / $CAPS - 14.2}]
}
proc under_cap {x y} {
    global CAPS CAPY
    for {set i 0} {$i < $CAPS} {incr i} {
        set left [capx $i]
        if {$x > $left - 1.5 && $x < $left + 31.5 && $y > $CAPY - 1.5 && $y < $CAPY + 30.0} {
            return 1
        }
    }
    return 0
}

# Dummy fingers at a row end: every terminal on one metal1 plate.
proc dummy {name l cx cy} {
    global FINGER
    set w [width $l 2]
    box [expr {$cx - $w / 2}]um [expr {$cy - ($FINGER + 1.0) / 2}]um \
        [expr {$cx - $w / 2}]um [expr {$cy - ($FINGER + 1.0) / 2}]um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt $name w $FINGER l $l nf 2 guard 0 topc 1 botc 1
    set first [column $l 2 $cx 0]
    set last  [column $l 2 $cx 2]
    rect m1 [expr {$first - 0.115}] [expr {$cy - $FINGER / 2 - 0.435}] \
            [expr {$last + 0.115}] [expr {$cy + $FINGER / 2 + 0.435}]
    return [list [expr {$cx - $w / 2}] [expr {$cx + $w / 2}]]
}

# ---------------------------------------------------------------------------
# Unit array
# ---------------------------------------------------------------------------

set WT     [width $LT $HALF]
set WC     [width $LC $HALF]
set WD     [width $LT 2]
set PITCHX [expr {$WT + $CHANNEL}]
set X0     [expr {$WD + 1.0 + $CHANNEL}]
set ROWS   [llength $GRID]
set TOP    [expr {$ROWS * $ROW}]
set RIGHT  [expr {$X0 + 4 * $PITCHX + $WD + 1.0}]
set CAPS   4
set CAPY   [expr {$TOP - $MIM - 6.0}]

proc track {channel net} {
    global X0 PITCHX CHANNEL TRACK TRACKW
    set left [expr {$X0 - $CHANNEL + $channel * $PITCHX}]
    return [expr {$left + [dict get $TRACK $net] + $TRACKW / 2}]
}

set halves {}
set rbl_bars {}
for {set row 0} {$row < $ROWS} {incr row} {
    set ty [expr {$TOP - $row * $ROW - $GAP - $DEVH / 2}]
    set cy [expr {$ty - $DEVH - $GAP}]
    for {set col 0} {$col < 4} {incr col} {
        set unit [lindex $GRID $row $col]
        set left [expr {$X0 + $col * $PITCHX}]
        set half [expr {[lsearch -exact $halves $unit] < 0 ? "a" : "b"}]
        lappend halves $unit
        set group [string index $unit 0]
        set id "M[string index $unit 0][string index $unit 1]"

        set t [device ${id}T$half sky130_fd_pr__pfet_01v8_lvt $LT $HALF [expr {$left + $WT / 2}] $ty]
        set c [device ${id}C$half sky130_fd_pr__pfet_01v8_lvt $LC $HALF [expr {$left + $WC / 2}] $cy]
        lassign $t tsy tdy ttop tbottom tleft tright
        lassign $c csy cdy ctop cbottom cleft cright

        # Source to VDD, gates to G, in the channel on the left
        set vdd [track $col VDD]
        set g   [track $col G]
        rect m2 [expr {$vdd - 0.25}] [expr {$tsy - $BAR / 2}] [expr {$tleft + 0.5}] [expr {$tsy + $BAR / 2}]
        foreach y [list $ttop $tbottom $ctop $cbottom] {
            rect m1 [expr {$g - 0.16}] [expr {$y - $GATEBAR / 2}] [expr {$left + 0.6}] [expr {$y + $GATEBAR / 2}]
            via1 $g $y
        }

        # Mid node joined in the channel on the right
        set mid [track [expr {$col + 1}] mid]
        rect m2 [expr {$tright - 0.5}] [expr {$tdy - $BAR / 2}] [expr {$mid + 0.25}] [expr {$tdy + $BAR / 2}]
        rect m2 [expr {$cright - 0.5}] [expr {$csy - $BAR / 2}] [expr {$mid + 0.25}] [expr {$csy + $BAR / 2}]
        rect m2 [expr {$mid - 0.25}] [expr {$csy - $BAR / 2}] [expr {$mid + 0.25}] [expr {$tdy + $BAR / 2}]

        # Drain: RBL through the plate above, NA or NB in the right channel
        switch $group {
            I { lappend rbl_bars [list $cleft $cright $cdy] }
            A {
                set na [track [expr {$col + 1}] NA]
                rect m2 [expr {$cright - 0.5}] [expr {$cdy - $BAR / 2}] [expr {$na + 0.25}] [expr {$cdy + $BAR / 2}]
            }
            B {
                set na [track [expr {$col + 1}] NA]
                set nb [track [expr {$col + 1}] NB]
                set hop [expr {$na - 0.7}]
                rect m2 [expr {$cright - 0.5}] [expr {$cdy - $BAR / 2}] [expr {$hop + 0.2}] [expr {$cdy + $BAR / 2}]
                via1 $hop $cdy
                rect m1 [expr {$hop - 0.16}] [expr {$cdy - 0.16}] [expr {$nb + 0.16}] [expr {$cdy + 0.16}]
                via1 $nb $cdy
            }
        }
    }

    # Well taps, so no diffusion is more than 15 um from one
    foreach column [list 0 1 2 3] {
        set left [expr {$X0 + $column * $PITCHX}]
        foreach y [list [expr {($ty + $cy) / 2}] [expr {$cy - $DEVH / 2 - $GAP / 2}]] {
            tapstrip [expr {$left + 0.5}] [expr {$left + $WT - 0.5}] $y
            for {set x [expr {$left + 3.0}]} {$x < $left + $WT - 2.0} {set x [expr {$x + 10.0}]} {
                if {![under_cap $x $y]} {
                    via1 $x $y
                    via2 $x $y
                }
            }
        }
    }

    # Dummies at both ends of the top-device and cascode-device rows
    set right [expr {$X0 + 4 * $PITCHX}]
    foreach {y l} [list $ty $LT $cy $LC] {
        foreach {name cx channel} [list DL[incr dummies] [expr {$WD / 2 + 0.5}] 0 \
                                        DR[incr dummies] [expr {$right + $WD / 2 + 0.5}] 4] {
            lassign [dummy $name $l $cx $y] dleft dright
            set vdd [track $channel VDD]
            if {$channel == 0} {
                rect m1 [expr {$dright - 0.6}] [expr {$y - 0.16}] [expr {$vdd + 0.16}] [expr {$y + 0.16}]
            } else {
                rect m1 [expr {$vdd - 0.16}] [expr {$y - 0.16}] [expr {$dleft + 0.6}] [expr {$y + 0.16}]
            }
            via1 $vdd $y
        }
    }
}

# ---------------------------------------------------------------------------
# Channel tracks and buses below the array
# ---------------------------------------------------------------------------

set BUS {VDD -2.0 G -3.6 NA -5.2 NB -6.8}
set BUSLOW -7.5
for {set channel 0} {$channel <= 4} {incr channel} {
    foreach net {NA NB G VDD} {
        set x [track $channel $net]
        rect m2 [expr {$x - $TRACKW / 2}] [expr {[dict get $BUS $net] - 0.5}] \
                [expr {$x + $TRACKW / 2}] [expr {$TOP - $GAP / 2}]
        via1 $x [dict get $BUS $net]
    }
}

# ---------------------------------------------------------------------------
# Well, taps and the RBL plate
# ---------------------------------------------------------------------------
# The n-well is RBL. Metal3 over the whole array is RBL too, and the MIM
# bottom plates are part of it, so every RBL drain needs only a via2.

set TAPY [expr {$TOP + 0.6}]
rect nwell 0 -1.1 $RIGHT [expr {$TAPY + 1.0}]
rect m3 0.5 -0.9 [expr {$RIGHT - 0.5}] [expr {$TAPY + 0.8}]

tapstrip 1.0 [expr {$RIGHT - 1.0}] $TAPY
for {set x 3.0} {$x < $RIGHT - 3.0} {set x [expr {$x + 10.0}]} {
    via1 $x $TAPY
    via2 $x $TAPY
}

foreach bar $rbl_bars {
    lassign $bar left right y
    for {set x [expr {$left + 2.0}]} {$x < $right - 1.0} {set x [expr {$x + 4.0}]} {
        if {![under_cap $x $y]} { via2 $x $y }
    }
}

# ---------------------------------------------------------------------------
# QFG capacitors above the units
# ---------------------------------------------------------------------------
# Bottom plates on the RBL plate, top plates joined on metal4 above the caps
# and taken down to the G bus beside the array, outside the plate.

set G4   [expr {$TOP + 0.0}]
set GX   [expr {$RIGHT + 2.0}]
for {set i 0} {$i < $CAPS} {incr i} {
    set x [capx $i]
    box ${x}um ${CAPY}um ${x}um ${CAPY}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC$i w $MIM l $MIM bconnect 0
    set cx [expr {$x + 14.2}]
    rect m4 [expr {$cx - 1.0}] [expr {$CAPY + 14.2}] [expr {$cx + 1.0}] [expr {$G4 + 1.0}]
}
rect m4 [expr {$RIGHT * 0.5 / $CAPS - 15.0}] $G4 [expr {$GX + 1.0}] [expr {$G4 + 1.0}]
rect m4 $GX [lindex $BUS 3] [expr {$GX + 1.0}] [expr {$G4 + 1.0}]

# G stack, metal1 bus to metal4
set gy [dict get $BUS G]
rect m1 [expr {[track 4 G] - 0.2}] [expr {$gy - 0.5}] [expr {$GX + 1.0}] [expr {$gy + 0.5}]
rect m3 [expr {$GX - 0.1}] [expr {$gy - 0.6}] [expr {$GX + 1.1}] [expr {$gy + 0.6}]
rect m4 $GX [expr {$gy - 0.5}] [expr {$GX + 1.0}] [expr {$gy + 0.5}]
via1 [expr {$GX + 0.5}] $gy
via2 [expr {$GX + 0.5}] $gy
rect via3 [expr {$GX + 0.34}] [expr {$gy - 0.16}] [expr {$GX + 0.66}] [expr {$gy + 0.16}]

# Buses
foreach net {VDD NA NB} {
    set y [dict get $BUS $net]
    rect m1 [expr {[track 0 $net] - 0.3}] [expr {$y - 0.5}] [expr {[track 4 $net] + 0.3}] [expr {$y + 0.5}]
}
set gy [dict get $BUS G]
rect m1 [expr {[track 0 G] - 0.3}] [expr {$gy - 0.5}] [expr {[track 4 G] + 0.3}] [expr {$gy + 0.5}]

# ---------------------------------------------------------------------------
# Output cascodes
# ---------------------------------------------------------------------------
# MCA and the three parts of MCB sit below the buses, each group in an n-well
# of its own tied to its source (NA, NB) by a tap strip under the devices.

set WCAS  [width $LCAS $NCAS]
set CASY  [expr {$BUSLOW - 3.0 - $DEVH / 2}]
set CASX  [expr {[track 0 VDD] + 2.0}]
set casx  [list $CASX [expr {$CASX + $WCAS + 4.0}]]
lappend casx [expr {[lindex $casx 1] + $WCAS + 1.0}] [expr {[lindex $casx 1] + 2 * $WCAS + 2.0}]
set CASTAP [expr {$CASY - $DEVH / 2 - 1.0}]

set parts {}
foreach name {MCA MCB0 MCB1 MCB2} left $casx {
    lappend parts [device $name sky130_fd_pr__pfet_01v8_lvt $LCAS $NCAS [expr {$left + $WCAS / 2}] $CASY]
}

foreach {net first last} {NA 0 0 NB 1 3} {
    set wl [lindex $casx $first]
    set wr [expr {[lindex $casx $last] + $WCAS}]
    rect nwell [expr {$wl - 2.0}] [expr {$CASTAP - 0.8}] [expr {$wr + 0.3}] [expr {$CASY + $DEVH / 2}]
    tapstrip [expr {$wl - 1.5}] [expr {$wr - 0.5}] $CASTAP

    # Source bar to its bus, and down the well's left side to the tap
    lassign [lindex $parts $first] sy dy top bottom left right
    set x [expr {$left + 1.5}]
    rect m2 [expr {$x - 0.25}] $sy [expr {$x + 0.25}] [dict get $BUS $net]
    via1 $x [dict get $BUS $net]
    rect m2 [expr {$left - 1.5}] [expr {$sy - $BAR / 2}] [expr {$left + 0.5}] [expr {$sy + $BAR / 2}]
    rect m2 [expr {$left - 1.5}] $CASTAP [expr {$left - 1.0}] [expr {$sy + $BAR / 2}]
    via1 [expr {$left - 1.25}] $CASTAP

    # Parts of one branch joined bar to bar
    for {set i $first} {$i < $last} {incr i} {
        lassign [lindex $parts $i] sy dy top bottom left right
        set next [lindex [lindex $parts [expr {$i + 1}]] 4]
        rect m2 [expr {$right - 0.5}] [expr {$sy - $BAR / 2}] [expr {$next + 0.5}] [expr {$sy + $BAR / 2}]
        rect m2 [expr {$right - 0.5}] [expr {$dy - $BAR / 2}] [expr {$next + 0.5}] [expr {$dy + $BAR / 2}]
    }
}

# Cascode gates, top and bottom bars joined past the last part
lassign [lindex $parts 0] sy dy top bottom
set casright [expr {[lindex $casx 3] + $WCAS}]
foreach y [list $top $bottom] {
    rect m1 [expr {[lindex $casx 0] + 0.4}] [expr {$y - $GATEBAR / 2}] [expr {$casright + 1.5}] [expr {$y + $GATEBAR / 2}]
}
rect m1 [expr {$casright + 1.0}] [expr {$bottom - $GATEBAR / 2}] [expr {$casright + 1.5}] [expr {$top + $GATEBAR / 2}]

# ---------------------------------------------------------------------------
# Sampling switch and cutoff pfet
# ---------------------------------------------------------------------------
# Both are single fingers with source SRV and drain G, MQ below MR, in an
# n-well on VDD. MR's gate goes to VDD and MQ's is the port QRSTB.

proc single {name model w l cx cy} {
    set width [expr {[pitch $l] + 0.65}]
    box [expr {$cx - $width / 2}]um [expr {$cy - ($w + 1.0) / 2}]um \
        [expr {$cx - $width / 2}]um [expr {$cy - ($w + 1.0) / 2}]um
    magic::gencell sky130::$model $name w $w l $l nf 1 guard 0 topc 1 botc 1
    return [list [expr {$cx - [pitch $l] / 2}] [expr {$cx + [pitch $l] / 2}] \
                 [expr {$cy + $w / 2 + 0.32}] [expr {$cy - $w / 2}] [expr {$cy + $w / 2}]]
}

set SWX  [expr {$casright + 9.0}]
set SWY  [expr {$CASY + 1.0}]
set SRVY [expr {$SWY - 6.5}]
lassign [single MR sky130_fd_pr__pfet_01v8 0.42 8.0 $SWX $SWY] rs rd rgate rlow rhigh
lassign [single MQ sky130_fd_pr__pfet_01v8_lvt 1.0 0.35 $SWX [expr {$SWY - 4.0}]] qs qd qgate qlow qhigh

# SRV below both, G between them, each column through via1 and metal2
set gmid [expr {$SWY - 2.0}]
set mq   [expr {$SWY - 4.0}]
foreach {x y to} [list $rs $SWY $SRVY $qs $mq $SRVY $rd $SWY $gmid $qd $mq $gmid] {
    via1 $x $y
    rect m2 [expr {$x - 0.25}] [expr {min($y, $to)}] [expr {$x + 0.25}] [expr {max($y, $to)}]
    via1 $x $to
}
rect m1 [expr {$rs - 0.2}] [expr {$SRVY - 0.25}] [expr {$qs + 0.2}] [expr {$SRVY + 0.25}]
rect m1 [expr {$qd - 0.2}] [expr {$gmid - 0.25}] [expr {$rd + 0.2}] [expr {$gmid + 0.25}]
set gx [expr {$SWX + 2.0}]
via1 $gx $gmid
rect m2 [expr {$gx - 0.25}] $gmid [expr {$gx + 0.25}] [dict get $BUS G]
via1 $gx [dict get $BUS G]

# MQ's lower gate contact alone is under the metal1 area rule
set qbottom [expr {$mq - 0.5 - 0.32}]
rect m1 [expr {$SWX - 0.3}] [expr {$qbottom - $GATEBAR / 2}] [expr {$SWX + 0.3}] [expr {$qbottom + $GATEBAR / 2}]

# MR's gate to VDD, MQ's gate out to the left
via1 $SWX $rgate
rect m2 [expr {$SWX - 0.25}] $rgate [expr {$SWX + 0.25}] [dict get $BUS VDD]
via1 $SWX [dict get $BUS VDD]
set QRSTX [expr {$SWX - 2.5}]
rect m1 $QRSTX [expr {$qgate - $GATEBAR / 2}] $SWX [expr {$qgate + $GATEBAR / 2}]

# Well and its tap on VDD
set SWTAP [expr {$SRVY - 1.5}]
rect nwell [expr {$SWX - 6.0}] [expr {$SWTAP - 0.8}] [expr {$SWX + 8.0}] [expr {$SWY + 1.5}]
tapstrip [expr {$SWX - 5.0}] [expr {$SWX + 7.0}] $SWTAP
set vx [expr {$SWX + 6.0}]
via1 $vx $SWTAP
rect m2 [expr {$vx - 0.25}] $SWTAP [expr {$vx + 0.25}] [dict get $BUS VDD]
via1 $vx [dict get $BUS VDD]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

pin RBL   metal3 2.0 [expr {$TOP - 2.0}]
pin G     metal1 [expr {$GX - 1.5}] [dict get $BUS G]
pin SRV   metal1 [expr {($rs + $qs) / 2}] $SRVY
pin QRSTB metal1 [expr {$QRSTX + 0.2}] $qgate
pin CB    metal1 [expr {$casright + 1.25}] [expr {$CASY}]
pin OUTA  metal2 [expr {[lindex $casx 0] + $WCAS / 2}] [expr {$CASY - 2.0}]
pin OUTB  metal2 [expr {[lindex $casx 2] + $WCAS / 2}] [expr {$CASY - 2.0}]
pin VDD   metal1 [expr {[track 0 VDD] + 1.0}] [dict get $BUS VDD]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "drc: [drc list count total] errors"
save beryl_mirror_core
gds write beryl_mirror_core

quit -noprompt
