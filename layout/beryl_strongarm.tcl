# ---------------------------------------------------------------------------
# beryl_strongarm.tcl  draws the StrongARM comparator in Magic
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/beryl_strongarm.tcl   (run in the output folder)

drc off
snap internal
load beryl_strongarm -force

# ---------------------------------------------------------------------------
# Sizes and rules
# ---------------------------------------------------------------------------

set PFET   sky130_fd_pr__pfet_01v8_lvt
set NFET   sky130_fd_pr__nfet_01v8
set LIN    0.5
set WIN    2.0
set LP     0.35
set LN     0.15

set PITCH  3.0
set PIN    1.0
set TRACK  0.8
set TRACKW 0.44
set COLW   0.3
set TRUNKW 0.4
set STUBH  0.26
set TAPH   0.6
set TAPGAP 0.6

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Each row is listed by slot, with the slot's x in pitches from the axis.
# A device lists its outer and inner strip (outer is away from the axis,
# the left one on the axis) and its gate, each with its net and where it
# goes: up or down into the channel on that side, tap for a supply on the
# row's own tap strip, join for an m1 bar to the neighbour. Two rows that
# send pins into one channel sit half a slot apart, so their pin columns
# never meet, except IN1 and IN2, whose pins into B use other columns.
#
# The core (TOP to XN) is mirrored about the axis, so OA and OB, P and Q
# see the same shapes. M1 and M2 are split into halves placed as a
# cross-quad (rows IN1 and IN2), with a dummy at each end of both rows.
# MCN and the dummy DN close the core's nfet row. The SR latch and the
# output buffer have rows and a channel of their own below it, reached by
# OA and OB alone, so no latch wire runs beside P, Q, OA or OB.

set ROWS {
    TOP {pfet 4.0 up}
    IN1 {pfet 2.0 up}
    IN2 {pfet 2.0 down}
    XP  {pfet 2.0 up}
    XN  {nfet 1.0 down}
    SRN {nfet 2.0 up}
    SRP {pfet 4.0 down}
}

set DEVICES {
    MCP  TOP    -1 2   $LP   {VDD tap}    {CLKB down}    {CLK_CMP down}
    MT   TOP     0 4   $LP   {VDD tap}    {T down}       {CLKB down}
    DT   TOP     1 2   $LP   {VDD tap}    {VDD tap}      {VDD tap}

    DL1  IN1  -1.5 $WIN $LIN {VDD tap}    {VDD tap}      {VDD tap}
    M1a  IN1  -0.5 $WIN $LIN {T up}       {P down}       {V_INT up}
    M2a  IN1   0.5 $WIN $LIN {T up}       {Q down}       {V_TH up}
    DR1  IN1   1.5 $WIN $LIN {VDD tap}    {VDD tap}      {VDD tap}

    DL2  IN2  -1.5 $WIN $LIN {VDD tap}    {VDD tap}      {VDD tap}
    M2b  IN2  -0.5 $WIN $LIN {Q up}       {T down}       {V_TH down}
    M1b  IN2   0.5 $WIN $LIN {P up}       {T down}       {V_INT down}
    DR2  IN2   1.5 $WIN $LIN {VDD tap}    {VDD tap}      {VDD tap}

    M3   XP   -0.5 2   $LP   {P down}     {OA down}      {OB down}
    M4   XP    0.5 2   $LP   {Q down}     {OB down}      {OA down}

    MCN  XN     -4 1   $LN   {VSS tap}    {CLKB up}      {CLK_CMP up}
    MR1  XN     -3 0.5 $LN   {VSS tap}    {OA up}        {CLKB up}
    M5   XN     -2 1   $LN   {VSS tap}    {OA up}        {OB up}
    MR3  XN     -1 0.5 $LN   {VSS tap}    {P up}         {CLKB up}
    MR4  XN      1 0.5 $LN   {VSS tap}    {Q up}         {CLKB up}
    M6   XN      2 1   $LN   {VSS tap}    {OB up}        {OA up}
    MR2  XN      3 0.5 $LN   {VSS tap}    {OB up}        {CLKB up}
    DN   XN      4 1   $LN   {VSS tap}    {VSS tap}      {VSS tap}

    ML6  SRN    -3 0.5 $LN   {VSS tap}    {QL down}      {QB down}
    ML5  SRN    -2 0.5 $LN   {VSS tap}    {QL down}      {RST_INT down}
    ML4  SRN    -1 0.5 $LN   {VSS tap}    {QL down}      {OA down}
    ML9  SRN     1 0.5 $LN   {VSS tap}    {QB down}      {OB down}
    ML10 SRN     2 0.5 $LN   {VSS tap}    {QB down}      {QL down}
    MB2  SRN     3 0.5 $LN   {VSS tap}    {QN down}      {QL down}
    MB4  SRN     4 2   $LN   {VSS tap}    {DEC down}     {QN down}

    ML3  SRP  -2.5 2   $LP   {QL up}      {L2 join}      {QB up}
    ML2  SRP  -1.5 2   $LP   {L2 join}    {L1 join}      {RST_INT up}
    ML1  SRP  -0.5 2   $LP   {L1 join}    {VDD tap}      {OA up}
    ML7  SRP   0.5 2   $LP   {L3 join}    {VDD tap}      {OB up}
    ML8  SRP   1.5 2   $LP   {QB up}      {L3 join}      {QL up}
    MB1  SRP   2.5 1   $LP   {QN up}      {VDD tap}      {QL up}
    MB3  SRP   3.5 4   $LP   {DEC up}     {VDD tap}      {QN up}
}

# Channels between rows, tracks from the top (nets in braces share a
# track, VDD is a shield track). A net that needs two channels is joined by
# a metal4 trunk at the x given.
#
# The comparator's offset follows any difference between the capacitance
# of P and Q, or of OA and OB, at about 1 mV for each percent, so the two
# nets of a pair see the same neighbours. P and Q share a track in D. Where
# a pair takes two tracks (P and Q in B, OA and OB in D), the tracks are
# adjacent, with a shield on the far side of each and no other track
# between them, so each net sees its twin and a shield. The clock trunks
# come in mirrored pairs.
set CHANNELS {
    A {TOP IN1 {CLK_CMP CLKB T V_INT V_TH}}
    B {IN1 IN2 {VDD P Q VDD}}
    C {IN2 XP  {T V_INT V_TH}}
    D {XP  XN  {{P Q} VDD OA OB VDD CLKB CLK_CMP}}
    F {SRN SRP {{OA OB} QL QB RST_INT QN DEC}}
}
set TRUNKS {
    T       0.0   A C
    P       -0.75 B D
    Q       0.75  B D
    V_INT   -3.5  A C
    V_TH    3.5   A C
    CLKB    -6.25 A D
    CLKB    6.25  A D
    CLK_CMP -7.25 A D
    CLK_CMP 7.25  A D
    OA      -2.25 D F
    OB      2.25  D F
}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.215}] [expr {$y - 0.215}] [expr {$x + 0.215}] [expr {$y + 0.215}]
    rect m2 [expr {$x - 0.215}] [expr {$y - 0.215}] [expr {$x + 0.215}] [expr {$y + 0.215}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Horizontal tap strip on metal1, n-type in the well, p-type outside it
proc tapstrip {type x1 x2 y} {
    global TAPH
    set diff    [expr {$type eq "n" ? "nsd" : "psd"}]
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 [expr {$y - $TAPH / 2}] $x2 [expr {$y + $TAPH / 2}]
    rect li $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.5}]} {
        rect $contact $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.4} {set x [expr {$x + 0.5}]} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# A single-finger device from the kit's generator, centred at (cx, cy).
# The generator places the cell by its lower left corner, so it is drawn at
# the origin and then moved (internal units are 5 nm).
proc place {name model w l cx cy} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$model $name w $w l $l nf 1 guard 0 topc 1 botc 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set left   [expr {int(round($cx / 0.005 - ($x2 - $x1) / 2.0))}]
    set bottom [expr {int(round($cy / 0.005 - ($y2 - $y1) / 2.0))}]
    move to ${left}i ${bottom}i
    select clear
}

# Strip x offset from the device centre, and the gate contact's y offset
proc strip {l} { expr {$l / 2.0 + 0.145} }
proc gate {type w} { expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)} }

# ---------------------------------------------------------------------------
# Rows and channels, top down
# ---------------------------------------------------------------------------

proc channel_nets {name} {
    global CHANNELS
    return [lindex [dict get $CHANNELS $name] 2]
}

# Half height of a row: the tallest device, its gate contact and the via on it
proc half_row {row} {
    global ROWS
    lassign [dict get $ROWS $row] type w
    return [expr {[gate $type $w] + 0.2 + 0.215}]
}

set y 0.0
set ROWY {}
set TAPY {}
set TRACKY {}
set SHIELDS {}
set ORDER {TOP IN1 IN2 XP XN SRN SRP}

# The channel above or below a row, if any
proc channel_of {row direction} {
    global CHANNELS
    dict for {name channel} $CHANNELS {
        lassign $channel upper lower
        if {$direction eq "down" && $upper eq $row} { return $name }
        if {$direction eq "up" && $lower eq $row} { return $name }
    }
    return ""
}

foreach row $ORDER {
    lassign [dict get $ROWS $row] type w strip
    set half [half_row $row]
    if {$strip eq "up"} {
        set y [expr {$y - $TAPH / 2}]
        dict set TAPY $row $y
        set y [expr {$y - $TAPH / 2 - $TAPGAP - $half}]
        dict set ROWY $row $y
        set y [expr {$y - $half}]
    } else {
        set y [expr {$y - $half}]
        dict set ROWY $row $y
        set y [expr {$y - $half - $TAPGAP - $TAPH / 2}]
        dict set TAPY $row $y
        set y [expr {$y - $TAPH / 2}]
    }
    set next [channel_of $row down]
    if {$next eq ""} {
        set y [expr {$y - $TAPGAP}]
    } else {
        foreach nets [channel_nets $next] {
            set y [expr {$y - $TRACK}]
            if {$nets eq "VDD"} {
                lappend SHIELDS $y
            }
            foreach net $nets {
                dict set TRACKY $next $net $y
            }
        }
        set y [expr {$y - $TRACK}]
    }
}
set BOTTOM $y

# ---------------------------------------------------------------------------
# Devices and their pins
# ---------------------------------------------------------------------------
# Every routed pin leaves on metal2 at its own column: the strips at PIN
# either side of the device centre, the gate at the centre.

set PINS {}
set LEFT 0.0
set RIGHT 0.0

proc add_pin {channel net point} {
    global PINS
    dict lappend PINS [list $channel $net] $point
}

set joins {}
foreach {name row slot w l outer inner gatepin} [subst $DEVICES] {
    lassign [dict get $ROWS $row] type wrow strip
    set model [expr {$type eq "pfet" ? $PFET : $NFET}]
    set cx [expr {$slot * $PITCH}]
    set cy [dict get $ROWY $row]
    place $name $model $w $l $cx $cy
    set LEFT  [expr {min($LEFT, $cx - $PITCH / 2)}]
    set RIGHT [expr {max($RIGHT, $cx + $PITCH / 2)}]

    # Outer and inner strips
    set side [expr {$cx < 0 || ($cx == 0) ? -1 : 1}]
    set sx [strip $l]
    set tapy [dict get $TAPY $row]
    foreach {pin sign} [list $outer $side $inner [expr {-$side}]] {
        lassign $pin net how
        set xs [expr {$cx + $sign * $sx}]
        set xp [expr {$cx + $sign * $PIN}]
        switch $how {
            join {
                dict lappend joins $net $xs $cy
            }
            tap {
                rect m1 [expr {min($xs, $xp) - 0.15}] [expr {$cy - $STUBH / 2}] \
                        [expr {max($xs, $xp) + 0.15}] [expr {$cy + $STUBH / 2}]
                rect m1 [expr {$xp - 0.15}] [expr {min($cy, $tapy)}] [expr {$xp + 0.15}] [expr {max($cy, $tapy)}]
            }
            default {
                rect m1 [expr {min($xs, $xp) - 0.115}] [expr {$cy - $STUBH / 2}] \
                        [expr {max($xs, $xp) + 0.115}] [expr {$cy + $STUBH / 2}]
                via1 $xp $cy
                add_pin [channel_of $row $how] $net [list $xp $cy]
            }
        }
    }

    # Gate, from the contact on the side it leaves by
    lassign $gatepin net how
    set gy [gate $type $w]
    if {$how eq "tap"} {
        set up [expr {$strip eq "up"}]
    } else {
        set up [expr {$how eq "up"}]
    }
    set contact [expr {$cy + ($up ? $gy : -$gy)}]

    # The other gate contact alone is under the metal1 area rule, so its
    # pad is lengthened away from the device.
    set other [expr {$cy + ($up ? -$gy : $gy)}]
    set reach [expr {$up ? -0.25 : 0.25}]
    rect m1 [expr {$cx - 0.145}] [expr {min($other - $reach * 0.46, $other + $reach)}] \
            [expr {$cx + 0.145}] [expr {max($other - $reach * 0.46, $other + $reach)}]
    if {$how eq "tap"} {
        rect m1 [expr {$cx - 0.145}] [expr {min($contact, $tapy)}] [expr {$cx + 0.145}] [expr {max($contact, $tapy)}]
    } else {
        set vy [expr {$contact + ($up ? 0.2 : -0.2)}]
        rect m1 [expr {$cx - 0.145}] [expr {min($contact, $vy)}] [expr {$cx + 0.145}] [expr {max($contact, $vy)}]
        via1 $cx $vy
        add_pin [channel_of $row $how] $net [list $cx $vy]
    }
}

# Series nodes of the SR latch: facing strips joined on metal1
dict for {net points} $joins {
    set xs {}
    foreach {x y} $points { lappend xs $x }
    rect m1 [expr {[::tcl::mathfunc::min {*}$xs] - 0.115}] [expr {$y - $STUBH / 2}] [expr {[::tcl::mathfunc::max {*}$xs] + 0.115}] [expr {$y + $STUBH / 2}]
}

# ---------------------------------------------------------------------------
# Channel tracks
# ---------------------------------------------------------------------------
# Each pin drops on metal2 to its net's metal3 track. Tracks run from the
# first to the last pin or trunk of their net.

set EDGE [expr {$LEFT - 2.0}]
set FAR  [expr {$RIGHT + 2.0}]
set TRACKSPAN {}

# Where the two nets of a pair take two tracks, every column of either runs
# on to the far one of the two, and every trunk from the near one, so the
# metal2 and metal4 of the pair stay mirrored and only the tracks differ.
set TWINS {P Q Q P OA OB OB OA V_INT V_TH V_TH V_INT}

proc pair_ends {channel net} {
    global TWINS TRACKY
    set ys [list [dict get $TRACKY $channel $net]]
    if {[dict exists $TWINS $net] && [dict exists $TRACKY $channel [dict get $TWINS $net]]} {
        lappend ys [dict get $TRACKY $channel [dict get $TWINS $net]]
    }
    return [list [::tcl::mathfunc::min {*}$ys] [::tcl::mathfunc::max {*}$ys]]
}

dict for {key points} $PINS {
    lassign $key channel net
    set ty [dict get $TRACKY $channel $net]
    lassign [pair_ends $channel $net] low high
    foreach point $points {
        lassign $point x py
        set end [expr {$py > $ty ? $low : $high}]
        rect m2 [expr {$x - $COLW / 2}] [expr {min($py, $end)}] [expr {$x + $COLW / 2}] [expr {max($py, $end)}]
        via2 $x $ty
        dict lappend TRACKSPAN $key $x
    }
    foreach {trunk x first last} $TRUNKS {
        if {$trunk eq $net && $channel in [list $first $last]} {
            dict lappend TRACKSPAN $key $x
        }
    }
}

# Two columns of one net half a pitch apart would leave a slot between
# their via2 pads under the metal2 spacing, so the pads are bridged.
dict for {key xs} $TRACKSPAN {
    set ty [dict get $TRACKY {*}$key]
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.75 && $b > $a} {
            rect m2 $a [expr {$ty - 0.2}] $b [expr {$ty + 0.2}]
        }
    }
}

# The port nets reach the left edge, DEC the right edge
foreach {channel net x} [list F RST_INT $EDGE F DEC $FAR A CLK_CMP $EDGE] {
    dict lappend TRACKSPAN [list $channel $net] $x
}

# MCN sits at the left end of XN and the dummy DN at the right, and the
# clock tracks of D run as far to both sides.
foreach net {CLKB CLK_CMP} {
    set xs [dict get $TRACKSPAN [list D $net]]
    dict lappend TRACKSPAN [list D $net] [expr {-[::tcl::mathfunc::min {*}$xs]}]
}

dict for {key xs} $TRACKSPAN {
    set ty [dict get $TRACKY {*}$key]
    rect m3 [expr {[::tcl::mathfunc::min {*}$xs] - $TRACKW / 2}] [expr {$ty - $TRACKW / 2}] \
            [expr {[::tcl::mathfunc::max {*}$xs] + $TRACKW / 2}] [expr {$ty + $TRACKW / 2}]
}

# ---------------------------------------------------------------------------
# Trunks
# ---------------------------------------------------------------------------

foreach {net x first last} $TRUNKS {
    set y1 [dict get $TRACKY $first $net]
    set y2 [dict get $TRACKY $last $net]
    set top    [expr {[lindex [pair_ends $first $net] 1] + 0.2}]
    set bottom [expr {[lindex [pair_ends $last $net] 0] - 0.2}]
    rect m4 [expr {$x - $TRUNKW / 2}] $bottom [expr {$x + $TRUNKW / 2}] $top
    via3 $x $y1
    via3 $x $y2
}

# ---------------------------------------------------------------------------
# Wells, taps and supply rails
# ---------------------------------------------------------------------------
# The core's p rows share one n-well and the latch's p row has another.
# Metal2 rails at both ends join the VDD tap strips, and metal1 the two VSS
# strips between the core and the latch.

set TOPY [expr {[dict get $TAPY TOP] + $TAPH / 2 + 0.6}]
rect nwell $EDGE [dict get $TRACKY D OB] $FAR $TOPY
rect nwell $EDGE [expr {$BOTTOM + $TRACK - 0.6}] $FAR [dict get $TRACKY F QB]

set STRIPL [expr {$EDGE + 0.6}]
set STRIPR [expr {$FAR - 0.6}]
foreach row {TOP IN1 IN2 XP SRP} {
    tapstrip n $STRIPL $STRIPR [dict get $TAPY $row]
}
foreach row {XN SRN} {
    tapstrip p $STRIPL $STRIPR [dict get $TAPY $row]
}

set RAILW 0.8
foreach x [list $STRIPL [expr {$STRIPR - $RAILW}]] {
    rect m2 $x [dict get $TAPY SRP] [expr {$x + $RAILW}] [dict get $TAPY TOP]
    foreach row {TOP IN1 IN2 XP SRP} {
        via1 [expr {$x + $RAILW / 2}] [dict get $TAPY $row]
    }
    rect m1 $x [dict get $TAPY SRN] [expr {$x + $RAILW}] [dict get $TAPY XN]
}

# Shield tracks from rail to rail
foreach y $SHIELDS {
    rect m3 [expr {$STRIPL + $RAILW / 2 - $TRACKW / 2}] [expr {$y - $TRACKW / 2}] \
            [expr {$STRIPR - $RAILW / 2 + $TRACKW / 2}] [expr {$y + $TRACKW / 2}]
    via2 [expr {$STRIPL + $RAILW / 2}] $y
    via2 [expr {$STRIPR - $RAILW / 2}] $y
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc trunk_x {name} {
    global TRUNKS
    foreach {net x first last} $TRUNKS {
        if {$net eq $name} { return $x }
    }
}

pin V_INT   metal4 [trunk_x V_INT] [dict get $TRACKY B P]
pin V_TH    metal4 [trunk_x V_TH] [dict get $TRACKY B P]
pin CLK_CMP metal3 [expr {$EDGE + 0.3}] [dict get $TRACKY A CLK_CMP]
pin RST_INT metal3 [expr {$EDGE + 0.3}] [dict get $TRACKY F RST_INT]
pin DEC     metal3 [expr {$FAR - 0.3}] [dict get $TRACKY F DEC]
pin VDD     metal1 [expr {$STRIPL + 1.65}] [dict get $TAPY IN1]
pin VSS     metal1 [expr {$STRIPL + 1.65}] [dict get $TAPY XN]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
puts "drc: [drc list count total] errors"
save beryl_strongarm
gds write beryl_strongarm

quit -noprompt
