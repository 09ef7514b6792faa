# ==============================================================================
# core.tcl  chopped first stage drawn from the kit generators
# ==============================================================================

# Every device comes from the kit's Magic generators. Rows of finger arrays sit
# in one column, each finger's gate and diffusion strip tapped by a straight
# stub onto a horizontal bus of its net (gates Metal2 above, strips Metal3
# below). Buses run left onto one vertical Metal4 trunk per net. The resistor
# and capacitor terminals reach the same trunks on Metal3 lines of their own.

set output build/layout/core.gds
if {[info exists ::env(CORE_GDS)]} {set output $::env(CORE_GDS)}

drc off
load core -silent
snap internal
box 0 0 0 0

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
proc f {v} {format %.3f $v}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    rect $layer [expr {$x1 - $w/2}] [expr {$y - $w/2}] [expr {$x2 + $w/2}] [expr {$y + $w/2}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    rect $layer [expr {$x - $w/2}] [expr {$y1 - $w/2}] [expr {$x + $w/2}] [expr {$y2 + $w/2}]
}

# via cuts from metal $from up to metal $to, with 0.38 um pads between
proc stack {x y from to} {
    for {set k $from} {$k < $to} {incr k} {
        rect via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    for {set k $from} {$k <= $to} {incr k} {
        rect m$k [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
}

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------
# Each differential pair of trunks sits side by side between quiet lines (supply,
# bias, a common-mode net or a slow loop node), so both sides of a pair see the
# same neighbours. The phase lines, the clock and ENB keep to the far side of VDD,
# and CHOP_EN, still while chopping, comes last, beside the DP3 and DN3 trunks.
set trunk_pitch 1.0
set trunks {
    VSS G2P G2N CMS HP HN NBIAS VIP VIM NCAS XP XN PBIAS FOLDP FOLDN TAIL FP FN
    PCAS SRCP SRCN CTAIL SKP SKN SBIAS VREP CMC DUMA CMC_FB SINK_SP SINK_SN SINK_CP SINK_CN
    OUTP OUTN VR GP GN T3 SP3 SN3 TC CM3 VO VOM VI MD T4
    VDD PHA PHB PHA_N PHB_N ENB CLK WANT_A WANT_B PRE_A PRE_B DLY_A DLY_B CHOP_EN
}
array set span {}

# The loop OTA's drains DP3 and DN3 are switched every half period, and their
# capacitance acts as a resistor between VO and VOM. They get short trunks of
# their own between the Gm3 pair (last PMOS row) and the demodulator (first
# NMOS row), in the gap left of the rows. Nets inside one row only get a bus
# between their own taps.
array set local_trunk {DP3 63.0 DN3 63.8}
set local_nets {LP LN LD KP KN}

proc trunk_x {net} {
    global trunks trunk_pitch local_trunk
    if {[info exists local_trunk($net)]} {return $local_trunk($net)}
    set i [lsearch -exact $trunks $net]
    if {$i < 0} {error "net $net has no trunk"}
    return [expr {0.5 + $i * $trunk_pitch}]
}

proc tap_trunk {net y} {
    global span
    if {$net eq "VSS"} {lappend ::vss_stacks $y}
    if {[info exists span($net)]} {
        lassign $span($net) lo hi
        if {$y < $lo} {set lo $y}
        if {$y > $hi} {set hi $y}
        set span($net) [list $lo $hi]
    } else {
        set span($net) [list $y $y]
    }
    return [trunk_x $net]
}

# ------------------------------------------------------------------------------
# Rows of finger arrays
# ------------------------------------------------------------------------------
set column_x 65.0
set cursor 230.0
set vss_stacks {}
set cell_gap 1.2

# Each item is {w l strips gates}: strips lists the net of each diffusion strip
# from left to right ("-" for an inner node of a stack), gates the net of each
# finger. Cells share their bottom edge.
# An optional order lists nets whose buses come first, in that order, so that a
# sensitive bus gets chosen neighbours.
proc by_order {nets order} {
    set first {}
    foreach n $order {if {[lsearch -exact $nets $n] >= 0} {lappend first $n}}
    foreach n $nets {if {[lsearch -exact $first $n] < 0} {lappend first $n}}
    return $first
}

proc row {type items {order {}}} {
    global column_x cursor cell_gap rowcount
    incr rowcount
    if {$type eq "p"} {set well 0.13} else {set well 0.0}

    set gatenets {}
    set stripnets {}
    set height 0.0
    foreach item $items {
        lassign $item w l strips gates
        foreach n $gates {if {$n ne "-" && [lsearch -exact $gatenets $n] < 0} {lappend gatenets $n}}
        foreach n $strips {if {$n ne "-" && [lsearch -exact $stripnets $n] < 0} {lappend stripnets $n}}
        set h [expr {$w + 0.55 + $well}]
        if {$h > $height} {set height $h}
    }

    set gatenets [by_order $gatenets $order]
    set stripnets [by_order $stripnets $order]
    set top [expr {$cursor - 0.5 - [llength $gatenets] * 0.6}]
    set y0 [expr {$top - $height}]
    set bottom [expr {$y0 - 0.5 - [llength $stripnets] * 0.6}]
    set tie_y [expr {$bottom - 0.3}]

    array set gate_tap {}
    array set strip_tap {}
    set x $column_x
    set index 0
    foreach item $items {
        lassign $item w l strips gates
        set nf [llength $gates]
        set name "r${rowcount}c$index"
        incr index
        box values [f $x]um [f $y0]um [f $x]um [f $y0]um
        if {$type eq "p"} {set device sg13g2::sg13_lv_pmos} else {set device sg13g2::sg13_lv_nmos}
        magic::gencell $device $name w $w l $l nf $nf topc 1 botc 0 conn_gates 0 \
            viasrc 0 viadrn 0 viagate 0 guard 0 doports 0
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        select clear
        set cx [expr {($bx1 + $bx2) / 2.0}]
        # The generator widens the contact pitch of fingers narrower than 0.3 um.
        if {$w < 0.3} {set pitch [expr {$l + 0.44}]} else {set pitch [expr {$l + 0.38}]}
        set strip_bottom [expr {$by1 + 0.25 + $well}]
        set gate_y [expr {$by1 + $w + 0.40 + $well}]

        for {set k 0} {$k < $nf} {incr k} {
            set net [lindex $gates $k]
            if {$net eq "-"} continue
            set gx [expr {$cx + ($k - ($nf - 1) / 2.0) * $pitch}]
            set by [expr {$top + 0.5 + [lsearch -exact $gatenets $net] * 0.6}]
            # a narrow finger's strip contact sits close under its gate contact
            if {$w < 0.3} {
                vwire m1 $gx [expr {$gate_y + 0.1}] $by 0.2
            } else {
                vwire m1 $gx $gate_y $by 0.2
            }
            rect via1 [expr {$gx - 0.1}] [expr {$by - 0.1}] [expr {$gx + 0.1}] [expr {$by + 0.1}]
            rect m1 [expr {$gx - 0.13}] [expr {$by - 0.2}] [expr {$gx + 0.13}] [expr {$by + 0.2}]
            lappend gate_tap($net) $gx
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $strips $k]
            if {$net eq "-"} continue
            set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            set sy [expr {$strip_bottom + 0.2}]
            if {$w < 0.5} {
                # The generator's strip Metal1 on a narrow finger is too small to hold
                # a via, so the tap moves down onto a pad of its own below the diffusion.
                set sy [expr {$strip_bottom - 0.08}]
                if {$w < 0.3} {set sy [expr {$strip_bottom - 0.2}]}
                rect m1 [expr {$sx - 0.13}] [expr {$sy - 0.22}] [expr {$sx + 0.13}] [expr {$sy + 0.22}]
            }
            set by [expr {$y0 - 0.5 - [lsearch -exact $stripnets $net] * 0.6}]
            rect via1 [expr {$sx - 0.1}] [expr {$sy - 0.1}] [expr {$sx + 0.1}] [expr {$sy + 0.1}]
            rect m2 [expr {$sx - 0.1}] [expr {$by - 0.15}] [expr {$sx + 0.1}] [expr {$sy + 0.16}]
            rect via2 [expr {$sx - 0.1}] [expr {$by - 0.1}] [expr {$sx + 0.1}] [expr {$by + 0.1}]
            lappend strip_tap($net) $sx
        }
        set x [expr {$bx2 + $cell_gap}]
    }
    set right [expr {$x - $cell_gap}]

    # buses onto their trunks
    global local_nets
    foreach net $gatenets {
        set by [expr {$top + 0.5 + [lsearch -exact $gatenets $net] * 0.6}]
        set far [tcl::mathfunc::max {*}$gate_tap($net)]
        if {[lsearch -exact $local_nets $net] >= 0} {
            hwire m2 $by [tcl::mathfunc::min {*}$gate_tap($net)] $far
            continue
        }
        set tx [tap_trunk $net $by]
        hwire m2 $by $tx $far
        stack $tx $by 2 4
    }
    foreach net $stripnets {
        set by [expr {$y0 - 0.5 - [lsearch -exact $stripnets $net] * 0.6}]
        set far [tcl::mathfunc::max {*}$strip_tap($net)]
        if {[lsearch -exact $local_nets $net] >= 0} {
            hwire m3 $by [tcl::mathfunc::min {*}$strip_tap($net)] $far
            continue
        }
        set tx [tap_trunk $net $by]
        hwire m3 $by $tx $far
        stack $tx $by 3 4
    }

    # the tie strip under the row is drawn with its region
    global tie_rows row_right
    lappend tie_rows $tie_y
    if {$right > $row_right} {set row_right $right}
    set cursor [expr {$tie_y - 0.6}]
}

proc repeat {n args} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {lappend out {*}$args}
    return $out
}

# Tie strips under every row of a region, joined by bars at both ends, so each
# row sits in a ring of well or substrate contacts on its rail.
proc region_ties {type right} {
    global column_x tie_rows
    if {$type eq "p"} {
        set rail VDD; set diff nsd; set cont nsc
    } else {
        set rail VSS; set diff psd; set cont psc
    }
    set x1 [expr {$column_x - 1.25}]
    set x2 [expr {$right + 1.25}]
    foreach y $tie_rows {
        rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
        set tx [tap_trunk $rail $y]
        hwire m1 $y $tx [expr {$x2 - 0.1}]
        stack $tx $y 1 4
    }
    set top [tcl::mathfunc::max {*}$tie_rows]
    set bottom [tcl::mathfunc::min {*}$tie_rows]
    foreach x [list $x1 [expr {$x2 - 0.5}]] {
        rect $diff $x [expr {$bottom - 0.25}] [expr {$x + 0.5}] [expr {$top + 0.25}]
        rect $cont [expr {$x + 0.15}] [expr {$bottom - 0.1}] [expr {$x + 0.35}] [expr {$top + 0.1}]
        rect m1 [expr {$x + 0.1}] [expr {$bottom - 0.1}] [expr {$x + 0.4}] [expr {$top + 0.1}]
    }
    return [list $x1 [expr {$bottom - 0.25}] $x2 [expr {$top + 0.25}]]
}

# ------------------------------------------------------------------------------
# Ripple-reduction loop sizes
# ------------------------------------------------------------------------------
# w per finger, l and stack units in um, capacitor sides in um
set rrl(MR)   {1    4     4}   ;# MR1 to MR4
set rrl(MT3)  {0.5  75}        ;# MT3
set rrl(MTC)  {0.5  98}        ;# MTC
set rrl(MT4)  {1    4}         ;# MT4, two fingers
set rrl(MLA)  {1    11}        ;# MLAP MLAN
set rrl(M3)   {1    8}         ;# M3P M3N, drains face each other
set rrl(MC)   {1    8}         ;# MCA MCB MCR1 MCR2
set rrl(M4)   {4    2}         ;# M4I M4R, four fingers a side
set rrl(MIP)  {0.5  0.5}       ;# MIP
set rrl(MRD)  {1    56    2}   ;# MRD1 MRD2
set rrl(MA)   {0.5  64}        ;# MAP MAN
set rrl(MK)   {1    4}         ;# MKP1 MKP2 MKN1 MKN2, two fingers each
set rrl(ML)   {4    4}         ;# MLP MLN MCD
set rrl(ML2)  {0.15 64}        ;# MLP2 MLN2 MCD2
set rrl(MS)   {0.5  0.5}       ;# MSPB MSPH MSNB MSNH
set rrl(MDA)  {0.15 0.13}      ;# MDA1 MDA2 MDB1 MDB2
set rrl(MH)   {0.3  0.13}      ;# MH MHM MHT
set rrl(MIN)  {0.5  0.5}       ;# MIN
set rrl(CS)   26               ;# CSP CSN
set rrl(CF)   8.8              ;# CFP CFN
set rrl(CI)   58               ;# CIA CIB

proc sized {key strips gates} {
    global rrl
    return [list {*}[lrange $rrl($key) 0 1] $strips $gates]
}

# series stack of identical units, one finger each
proc series {key first last gate} {
    global rrl
    lassign $rrl($key) w l units
    return [list $w $l [concat $first [repeat [expr {$units - 1}] -] $last] [repeat $units $gate]]
}

# two such stacks in one diffusion, mirrored about a shared strip
proc mirrored {key first shared last gate} {
    global rrl
    lassign $rrl($key) w l units
    set inner [repeat [expr {$units - 1}] -]
    return [list $w $l [concat $first $inner $shared $inner $last] [repeat [expr {2 * $units}] $gate]]
}

# A matched pair of two fingers a side, ABBA on shared source strips, between
# two dummy fingers with every terminal on the rail, so LVS drops them.
proc pair {key source drain_a drain_b gate_a gate_b rail} {
    global rrl
    lassign $rrl($key) w l
    set dummy [list $w $l [list $rail $rail] [list $rail]]
    set core [list $w $l [list $drain_a $source $drain_b $source $drain_a] \
                  [list $gate_a $gate_b $gate_b $gate_a]]
    return [list $dummy $core $dummy]
}

set rowcount 0

# ------------------------------------------------------------------------------
# PMOS rows
# ------------------------------------------------------------------------------
set row_right 0
set tie_rows [list $cursor]
set cursor [expr {$cursor - 0.6}]

# tail, 24 fingers
row p [list [list 1 4 [concat [repeat 12 VDD TAIL] VDD] [repeat 24 PBIAS]]]

# input pair, units of two fingers ABBA ABBA ABBA ABBA with a dummy unit at each end
set units {D A B B A A B B A A B B A A B B A D}
set strips TAIL
set gates {}
foreach u $units {
    switch $u {
        A {lappend strips FOLDN TAIL; lappend gates XP XP}
        B {lappend strips FOLDP TAIL; lappend gates XN XN}
        D {lappend strips TAIL TAIL; lappend gates TAIL TAIL}
    }
}
row p [list [list 24 2 $strips $gates]]

# branch sources, cascodes, level-shift stacks, the sink reference stack and the
# cmfb1 sources
row p [list \
    [list 1 4 {SRCP VDD SRCN VDD SRCP VDD SRCN} [repeat 6 PBIAS]] \
    {1 4 {SRCP FP} {PCAS}} {1 4 {SRCN FN} {PCAS}} \
    {1 4 {SRCP FP} {PCAS}} {1 4 {SRCN FN} {PCAS}} \
    {1 4 {SRCP FP} {PCAS}} {1 4 {SRCN FN} {PCAS}} \
    [list 1 4 {FP - - - VDD - - - FN} [repeat 8 PBIAS]] \
    [list 1 4 {SBIAS - - - VDD} [repeat 4 PBIAS]] \
    [list 1 4 {VREP VDD CTAIL VDD} [repeat 3 PBIAS]]]

# cmfb1 pair and the output chopper
row p {
    {4 2 {DUMA CTAIL CMC CTAIL DUMA} {CMS VREP VREP CMS}}
    {1 0.5 {HP FP HN FN HP} {PHA_N PHB_N PHA_N PHB_N}}
}

# phase driver
row p {
    {1 0.13 {VDD WANT_A VDD} {CLK CHOP_EN}}
    {1 0.13 {WANT_B VDD - PRE_A} {WANT_A WANT_B PHB}}
    {1 0.13 {VDD - PRE_B} {WANT_A PHA}}
    {1 2 {DLY_A VDD DLY_B} {PRE_A PRE_B}}
    {1 0.13 {PHA VDD PHB} {DLY_A DLY_B}}
    {1 0.13 {PHA_N VDD PHB_N} {PHA PHB}}
}

# loop tails, Gm3 and its common-mode feedback
row p [list [sized MT3 {T3 VDD} {PBIAS}] [sized MTC {VDD TC} {PBIAS}]]

# VR reference stack, Gm4 tail, sense loads and the ENB inverter
row p [list [series MR VDD VR PBIAS] [sized MT4 {T4 VDD T4} {PBIAS PBIAS}] \
    [sized MLA {SN3 VDD SP3} {PBIAS PBIAS}] [sized MIP {ENB VDD} {CHOP_EN}]]

# Gm3 pair, its common-mode pair (VO and VOM against VR) and Gm4 in ABBA ABBA,
# as the last PMOS row, just over the demodulator. The Gm3 devices are single
# fingers with their drains side by side next to the DP3 and DN3 trunks, since
# every fF on those switched nodes adds to the loop's residue; their mismatch
# is chopped.
lassign $rrl(M4) w4 l4
row p [concat [list [sized M3 {T3 DP3} {SP3}] [sized M3 {DN3 T3} {SN3}]] \
    [list [sized MC {VSS TC CM3 TC VSS} {VO VR VR VOM}]] \
    [list [list $w4 $l4 {VDD VDD} {VDD}] \
          [list $w4 $l4 {FOLDP T4 FOLDN T4 FOLDP T4 FOLDN T4 FOLDP} {VI MD MD VI VI MD MD VI}] \
          [list $w4 $l4 {VDD VDD} {VDD}]]] \
    {VO VOM MD SP3 SN3 VI VR VDD DP3 T3 DN3 VSS TC CM3 FOLDP T4 FOLDN}

lassign [region_ties p $row_right] wx1 wy1 wx2 wy2
rect nwell [expr {$wx1 - 0.55}] [expr {$wy1 - 0.55}] [expr {$wx2 + 0.55}] [expr {$wy2 + 0.55}]
set cursor [expr {$cursor - 2.0}]

# ------------------------------------------------------------------------------
# NMOS rows
# ------------------------------------------------------------------------------
set row_right 0
set tie_rows [list $cursor]
set cursor [expr {$cursor - 0.6}]

# Demodulator quad, hold switches and the self-cascoded OTA loads, as the first
# NMOS row, just under the Gm3 pair
row n [list \
    [sized MDA {DP3 VOM DN3 VO DP3} {PHA PHB PHA PHB}] \
    [sized ML {DP3 LP} {CM3}] [sized ML {DN3 LN} {CM3}] \
    [sized MH {VI VO VOM MD} {CHOP_EN ENB CHOP_EN}] \
    [sized ML2 {LP VSS LN} {CM3 CM3}] [sized ML {CM3 LD} {CM3}] [sized ML2 {LD VSS} {CM3}] \
    [sized MIN {ENB VSS} {CHOP_EN}]] \
    {PHA PHB CHOP_EN ENB CM3 DP3 DN3 VO VOM VI MD VSS LP LN LD}

# NMOS cascodes interleaved by side
row n {
    {2 8 {FOLDP FP} {NCAS}} {2 8 {FOLDN FN} {NCAS}}
    {2 8 {FOLDP FP} {NCAS}} {2 8 {FOLDN FN} {NCAS}}
    {2 8 {FOLDP FP} {NCAS}} {2 8 {FOLDN FN} {NCAS}}
}

# Sinks and CMFB shares are stacks of two unit fingers (upper on the folding
# node, lower on VSS), ten stacks a row in the side order P N N P P N N P P N and
# the next row with the sides swapped, so every group has its centroid at the
# middle of the array. Each row holds one CMFB stack a side, at its middle.
# The stack midpoints of each group are joined, as in the schematic.
proc sink_row {first} {
    set strips {}
    set gates {}
    for {set k 0} {$k < 10} {incr k} {
        set side [expr {($k % 4 == 0 || $k % 4 == 3) ? "P" : "N"}]
        if {$first eq "N"} {set side [expr {$side eq "P" ? "N" : "P"}]}
        if {$k == 4 || $k == 5} {
            set mid C$side; set gate CMC_FB
        } else {
            set mid S$side; set gate NBIAS
        }
        set fold FOLD$side
        if {$k % 2 == 0} {
            if {$k == 0} {lappend strips $fold}
            lappend strips SINK_$mid VSS
        } else {
            lappend strips SINK_$mid $fold
        }
        lappend gates $gate $gate
    }
    row n [list {1 4 {VSS VSS} {VSS}} [list 1 4 $strips $gates] {1 4 {VSS VSS} {VSS}}]
}
foreach first {P N P N P N} {sink_row $first}

# output chopper sinks on a shared VSS strip, their reference diode, cmfb1 loads
row n {
    {4 16 {SKP VSS SKN} {SBIAS SBIAS}}
    {4 16 {SBIAS VSS} {SBIAS}}
    {1 4 {DUMA VSS CMC} {DUMA CMC}}
    {0.86 3.4 {VREP VSS} {VREP}}
}

# chopper quads
row n {
    {0.5 0.5 {G2P SKP G2N SKN G2P} {PHA PHB PHA PHB}}
    {0.5 0.13 {XP VIP XN VIM XP} {PHA PHB PHA PHB}}
}

# Gm4 sinks, two fingers a level, and the VR reference stack
row n [list [sized MK {FOLDP KP FOLDP} {NBIAS NBIAS}] [sized MK {KP VSS KP} {NBIAS NBIAS}] \
    [sized MK {KN VSS KN} {NBIAS NBIAS}] [sized MK {FOLDN KN FOLDN} {NBIAS NBIAS}] \
    [series MRD VR VSS VR]]

# sense amplifiers mirrored about VSS
row n [list [sized MA {SN3 VSS SP3} {GP GN}]] {GP GN SN3 VSS SP3}

# Sense resets in a short row of their own, away from the loads' gate CM3:
# a phase line beside CM3 kicks the loads on every edge.
row n [list [sized MS {GP SN3 GP} {PHB ENB}] [sized MS {GN SP3 GN} {PHB ENB}]] {PHB ENB SN3 GP GN SP3}

# phase driver
row n {
    {0.5 0.13 {WANT_A - VSS} {CLK CHOP_EN}}
    {0.5 0.13 {WANT_B VSS PRE_A VSS} {WANT_A WANT_B PHB}}
    {0.5 0.13 {VSS PRE_B VSS} {WANT_A PHA}}
    {0.5 2 {DLY_A VSS DLY_B} {PRE_A PRE_B}}
    {0.5 0.13 {PHA VSS PHB} {DLY_A DLY_B}}
    {0.5 0.13 {PHA_N VSS PHB_N} {PHA PHB}}
}
region_ties n $row_right
set nmos_bottom $cursor

# ------------------------------------------------------------------------------
# Resistor arrays
# ------------------------------------------------------------------------------
set line_y 1.0e6

# substrate tie ring, on VSS
proc tie_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect psc [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
        rect m1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
    set tx [tap_trunk VSS [expr {$y1 + 0.25}]]
    hwire m1 [expr {$y1 + 0.25}] $tx $x2
    stack $tx [expr {$y1 + 0.25}] 1 4
}

# terminal line from a pad at (x, y) down to its own Metal3 line
proc terminal {net x y} {
    global line_y
    set line_y [expr {$line_y - 0.6}]
    vwire m2 $x $y $line_y
    rect via2 [expr {$x - 0.1}] [expr {$line_y - 0.1}] [expr {$x + 0.1}] [expr {$line_y + 0.1}]
    set tx [tap_trunk $net $line_y]
    hwire m3 $line_y $tx $x
    stack $tx $line_y 3 4
}

# Two resistors of half segments each, interleaved ABBA ABBA with a dummy
# segment at each end. Series joints alternate top and bottom, on Metal1 between
# neighbours and on Metal3 where they step over the other resistor. Both ends of
# each resistor come out at the bottom. nets: A start, A end, B start, B end.
proc resistor_pair {kind name half l x0 y0 nets} {
    set nx [expr {2 * $half + 2}]
    box values [f $x0]um [f $y0]um [f $x0]um [f $y0]um
    magic::gencell sg13g2::$kind $name w 0.5 l $l nx $nx bar 0 guard 0
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    set head_top [expr {$cy + $l / 2.0 + 0.24}]
    set head_bottom [expr {$cy - $l / 2.0 - 0.24}]
    proc seg_x {j} "expr {$cx + (\$j - ($nx - 1) / 2.0) * 0.98}"

    # The generator's Metal2 head pads fall short of the minimum area.
    for {set j 0} {$j < $nx} {incr j} {
        foreach y [list $head_top $head_bottom] {
            rect m2 [expr {[seg_x $j] - 0.19}] [expr {$y - 0.2}] [expr {[seg_x $j] + 0.19}] [expr {$y + 0.2}]
        }
    }

    set order(A) {}
    set order(B) {}
    for {set p 0} {$p < 2 * $half} {incr p} {
        if {$p % 4 == 0 || $p % 4 == 3} {lappend order(A) [expr {$p + 1}]} else {lappend order(B) [expr {$p + 1}]}
    }
    foreach r {A B} {
        set list $order($r)
        for {set k 0} {$k < $half - 1} {incr k} {
            set a [lindex $list $k]
            set b [lindex $list [expr {$k + 1}]]
            if {$k % 2 == 0} {set y $head_top} else {set y $head_bottom}
            set xa [seg_x $a]
            set xb [seg_x $b]
            if {$b - $a == 1} {
                rect m1 [expr {$xa - 0.23}] [expr {$y - 0.145}] [expr {$xb + 0.23}] [expr {$y + 0.145}]
            } else {
                foreach xv [list $xa $xb] {
                    rect via2 [expr {$xv - 0.1}] [expr {$y - 0.1}] [expr {$xv + 0.1}] [expr {$y + 0.1}]
                }
                hwire m3 $y $xa $xb
            }
        }
    }

    # ring and dummies on VSS
    set rx1 [expr {$bx1 - 1.5}]
    set rx2 [expr {$bx2 + 1.5}]
    set ry1 [expr {$by1 - 1.5}]
    set ry2 [expr {$by2 + 1.5}]
    tie_ring $rx1 $ry1 $rx2 $ry2
    foreach j [list 0 [expr {$nx - 1}]] {
        vwire m1 [seg_x $j] $head_top [expr {$ry2 - 0.25}]
        vwire m1 [seg_x $j] $head_bottom [expr {$ry1 + 0.25}]
    }

    global line_y
    if {$line_y > $ry1 - 0.6} {set line_y [expr {$ry1 - 0.6}]}
    lassign $nets a_start a_end b_start b_end
    terminal $a_start [seg_x [lindex $order(A) 0]] $head_bottom
    terminal $b_start [seg_x [lindex $order(B) 0]] $head_bottom
    terminal $b_end [seg_x [lindex $order(B) end]] $head_bottom
    terminal $a_end [seg_x [lindex $order(A) end]] $head_bottom
}

# An array placed at y0 has its ring's VSS stack 1.25 um below y0 and its four
# terminal lines under that. The lines cross the VSS trunk, which carries a via
# stack at every tie row, so the array moves down until each of them clears.
proc clear_of_ties {y0} {
    global vss_stacks
    while 1 {
        set ring [expr {$y0 - 1.25}]
        set ok 1
        foreach s $vss_stacks {
            set d [expr {abs($ring - $s)}]
            if {$d > 0.01 && $d < 0.6} {set ok 0}
            for {set k 1} {$k <= 4} {incr k} {
                if {abs($y0 - 1.5 - 0.6 * $k - $s) < 0.6} {set ok 0}
            }
        }
        if {$ok} {return $y0}
        set y0 [expr {$y0 - 0.1}]
    }
}

# cmfb1 sense, 80 segments of 167.5 um each side, left of the trunks, with its
# ring level with the top of the PMOS rows
set sense_height 168.72
set sense_y [clear_of_ties [expr {230.8 - 1.5 - $sense_height}]]
resistor_pair rhigh sense 80 167.5 -165 $sense_y {G2P CMS G2N CMS}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# The generator's dialog check caps a cmim at 30 um a side, while the kit's rules
# allow 5625 um2, so each square cmim is drawn by its draw procedure directly,
# once for each size, into a cell of its own.
proc cmim_cell {size} {
    set name cmim[string map {. p} $size]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        load $name -silent
        box 0 0 0 0
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size]]
        load core
    }
    return $name
}

# Each plate leaves from the bottom edge (or the top edge) on its own tab: the
# bottom plate on Metal5, the top plate on TopMetal1 through TopVia1 onto a
# separate Metal5 pad. The tabs sit at 8/36 of the side from the centre, and at
# least 2 um from it. The procedure returns each tab as {net x y}, top plate
# first.
set tab_lines(down) {}
set tab_lines(up) {}
proc capacitor {x0 yb top bottom {size 36} {side down}} {
    global tab_lines
    set cell [cmim_cell $size]
    box values [f $x0]um [f $yb]um [f $x0]um [f $yb]um
    getcell $cell
    set cx [expr {$x0 + ($size + 1.2) / 2.0}]
    set d [expr {max(2.0, $size * 8.0 / 36.0)}]
    if {$side eq "down"} {set e $yb; set s -1.0} else {set e [expr {$yb + $size + 1.2}]; set s 1.0}
    rect m5 [expr {$cx + $d}] [expr {$e + $s * 2.0}] [expr {$cx + $d + 1.0}] $e
    rect m6 [expr {$cx - $d - 1.0}] [expr {$e + $s * 3.5}] [expr {$cx - $d + 1.0}] [expr {$e - $s * 1.0}]
    rect via5 [expr {$cx - $d - 0.33}] [expr {$e + $s * 2.95}] [expr {$cx - $d + 0.33}] [expr {$e + $s * 2.29}]
    rect m5 [expr {$cx - $d - 0.4}] [expr {$e + $s * 4.2}] [expr {$cx - $d + 0.4}] [expr {$e + $s * 2.2}]
    set tabs {}
    foreach {net x y} [list $top [expr {$cx - $d}] [expr {$e + $s * 3.9}] $bottom [expr {$cx + $d + 0.5}] [expr {$e + $s * 1.7}]] {
        foreach other $tab_lines($side) {
            if {abs($other - $x) < 1.0} {error "tab line at $x runs into another at $other"}
        }
        lappend tab_lines($side) $x
        stack $x $y 4 5
        lappend tabs [list $net $x $y]
    }
    return $tabs
}

# A tab runs down on Metal4 to a Metal3 line of its own below the arrays, and
# the line runs onto the net's trunk.
# A line may run on past its tab to a common left end, so that neighbouring
# lines run side by side over the same length.
proc tab_line_up {tab} {
    global line_top
    lassign $tab net x y
    set line_top [expr {$line_top + 0.6}]
    vwire m4 $x $y $line_top
    stack $x $line_top 3 4
    set tx [tap_trunk $net $line_top]
    hwire m3 $line_top $tx $x
    stack $tx $line_top 3 4
}

proc tab_line {tab {left {}}} {
    global line_y
    lassign $tab net x y
    set line_y [expr {$line_y - 0.6}]
    vwire m4 $x $y $line_y
    stack $x $line_y 3 4
    set tx [tap_trunk $net $line_y]
    if {$left ne "" && $left < $x} {set x $left}
    hwire m3 $line_y $tx $x
    stack $tx $line_y 3 4
}

# level shift, 80 segments of 100 um each side, under the sense resistors. Its
# ring clears their terminal lines, and its own lines run below it.
set shift_y [clear_of_ties [expr {$line_y - 1.0 - 102.72}]]
resistor_pair rppd shift 80 100 -165 $shift_y {HP G2P HN G2N}

# The capacitors lie over the sense resistors in three rows: the bypass pairs
# at the top, with their tabs and lines above the array, then the loop's sense
# and feedback pairs and the two halves of its integrator, with their lines
# below. cmim sits on Metal5 and TopMetal1, clear of the resistor layers. A line
# of the loop that runs under a capacitor runs under the loop's own integrator,
# the OUTP side under CIA and the OUTN side under CIB at the same place, so no
# bypass line reaches a sense plate.
set sense_top [expr {$sense_y + $sense_height}]
set cap_y [expr {$sense_top - 37.2 - 1.0}]
set line_top [expr {$sense_top + 4.4}]
foreach {x top bottom} {-165 G2P CMS -126 G2N CMS -87 HP G2P -48 HN G2N} {
    foreach tab [capacitor $x $cap_y $top $bottom 36 up] {tab_line_up $tab}
}

set loop_cap_y [expr {$cap_y - 2.0 - ($rrl(CS) + 1.2)}]
lassign [capacitor -163 $loop_cap_y OUTP GP $rrl(CS)] outp_tab gp_tab
lassign [capacitor -133 $loop_cap_y SN3 GP $rrl(CF)] sn3_tab gpf_tab
lassign [capacitor  -98 $loop_cap_y OUTN GN $rrl(CS)] outn_tab gn_tab
lassign [capacitor  -68 $loop_cap_y SP3 GN $rrl(CF)] sp3_tab gnf_tab

set integ_y [expr {$loop_cap_y - 6.0 - ($rrl(CI) + 1.2)}]
lassign [capacitor -165 $integ_y VI MD $rrl(CI)] via_tab mda_tab
lassign [capacitor -100 $integ_y VI MD $rrl(CI)] vib_tab mdb_tab

# The loop's lines run from one left end in this order, with VSS lines between
# the groups: a sense line beside the other side's amplifier output would add to
# that side's feedback capacitor, and lower the sense gain by as much.
proc shield_line {left} {
    global line_y
    set line_y [expr {$line_y - 0.6}]
    set tx [tap_trunk VSS $line_y]
    hwire m3 $line_y $tx $left
    stack $tx $line_y 3 4
}
foreach tab [list $outp_tab $outn_tab $vib_tab $mda_tab S $gp_tab $gpf_tab S $sn3_tab $via_tab \
                 $sp3_tab S $gnf_tab $gn_tab S $mdb_tab] {
    if {$tab eq "S"} {shield_line -160.0} else {tab_line $tab -160.0}
}

# ------------------------------------------------------------------------------
# Trunks and ports
# ------------------------------------------------------------------------------
set ports {VIP VIM G2P G2N OUTP OUTN CMC CMC_FB CLK CHOP_EN NBIAS PBIAS NCAS PCAS VDD VSS}
if {[trunk_x [lindex $trunks end]] > $column_x - 3.0} {error "trunks run into the transistor column"}
foreach net [concat $trunks [array names local_trunk]] {
    if {![info exists span($net)]} {error "trunk $net is never used"}
    lassign $span($net) lo hi
    set tx [trunk_x $net]
    vwire m4 $tx $lo $hi
    if {[lsearch -exact $ports $net] >= 0} {
        box values [f [expr {$tx - 0.15}]]um [f [expr {$hi - 0.15}]]um [f [expr {$tx + 0.15}]]um [f [expr {$hi + 0.15}]]um
        label $net c m4
        port make
    }
}

# The loop's integrator and OTA output nets and the folding nodes carry labels
# with their flat schematic names, so a testbench reaches them by one name
# whether or not LVS has named the nets (a planted fault's build has no LVS).
foreach {net name} {VI xrrl_vi MD xrrl_md VO xrrl_vo FOLDP FOLDP FOLDN FOLDN} {
    lassign $span($net) lo hi
    set tx [trunk_x $net]
    box values [f [expr {$tx - 0.15}]]um [f [expr {$lo - 0.15}]]um [f [expr {$tx + 0.15}]]um [f [expr {$lo + 0.15}]]um
    label $name c m4
}

select top cell
gds write $output
quit -noprompt
