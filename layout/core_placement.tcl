# ----------------------------------------------------------------------
# core_placement.tcl
# Shared rows and routing of the drawn cores
# ----------------------------------------------------------------------
# Rows of devices are separated by routing channels. Every terminal runs
# straight to its net's track in the channel above (metal2) or below
# (metal4), tracks are metal3, and a net that appears in more than one
# channel is joined by a metal5 trunk left of the devices. The input row
# sits at the bottom, over an RF bay that holds the match's pins, the
# local bypass of vb_rf and the straps to Q1. Only the input row's
# capacitors differ between the W-band and D-band cores.

crashbackups stop
drc off
locking disable

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds readonly false

# ----------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc wire {layer x1 y1 x2 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# One cut from metal N to N+1. Landings of 0.4 um keep a lone pad above
# the 0.144 um2 minimum area of metal2 and up.
proc via {level x y} {
    set lower [expr {$level == 1 ? 0.15 : 0.2}]
    rect metal$level [expr {$x - $lower}] [expr {$y - $lower}] [expr {$x + $lower}] [expr {$y + $lower}]
    rect metal[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via on a source or drain strip: the metal2 landing is only 0.2 um tall
# to clear the gate's metal2 on a 0.5 um wide device.
proc strip_via {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y}
}

proc bbox {name} {
    select cell $name
    set corners [box values]
    select clear
    return $corners
}

proc pin {name label} {
    findlabel $name/$label
    return [lrange [box values] 0 1]
}

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
# Devices of a row are placed left to right from x = 0, bottom-aligned.
set GAP 2.0

proc newrow {} {
    incr ::ROW
    set ::X 0.0
    set ::TOP $::Y
}

proc place {name {lift 0.0} {above 0.0}} {
    select cell $name
    move to $::X [expr {$::Y + $lift}]
    select clear
    set ::R($name) $::ROW
    lassign [bbox $name] x1 y1 x2 y2
    set ::X [expr {$x2 + $::GAP}]
    set ::TOP [expr {max($::TOP, $y2 + $above)}]
    return [list $x1 $y1 $x2 $y2]
}

proc skip {width} {set ::X [expr {$::X + $width}]}

# MOS in its own guard ring. Drains leave on metal2 to the left, sources
# to the right, and the gate and the bulk tap are reached from above.
proc mos {name type w l nf} {
    box values $::X $::Y $::X $::Y
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0
    lassign [place $name] x1 y1 x2 y2
    if {$nf == 1} {
        lassign [pin $name D] xd yc
        set xs [lindex [pin $name S] 0]
        set yd $yc
        set ys $yc
    } else {
        lassign [pin $name D0] xd yc
        set xs [lindex [pin $name S1] 0]
        set yd [expr {$yc + $w / 4.0}]
        set ys [expr {$yc - $w / 4.0}]
    }
    set pitch [expr {$xs - $xd}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$xd + $k * $pitch}]
        if {$k % 2 == 0} {strip_via $xk $yd; set xdrain $xk} else {strip_via $xk $ys}
    }
    wire metal2 [expr {$x1 - 0.4}] $yd $xdrain $yd 0.2
    wire metal2 $xs $ys [expr {$x2 + 0.4}] $ys 0.2
    set ::T($name/D) [list [expr {$x1 - 0.4}] $yd]
    set ::T($name/S) [list [expr {$x2 + 0.4}] $ys]
    set ::T($name/G) [pin $name G]

    # bulk tap just above the ring, at the end away from the gate tap, and
    # its stub a stub width plus 0.24 um (M2.e) from the gate's, as two
    # 0.4 um wide metal2 stubs run side by side. On the 0.5 um long pMOS of
    # 1 and 2 um (xmpd1, xmpp) the ring's end alone leaves 0.63 um.
    set inset [expr {[string match *pmos $type] ? 0.69 : 0.34}]
    set ring [expr {$y2 - $inset}]
    set xg [lindex $::T($name/G) 0]
    set clear [expr {0.4 + 0.24}]
    if {$xg - $x1 > $x2 - $xg} {
        set xb [expr {min($x1 + $inset + 0.4, $xg - $clear)}]
        set spare [expr {$xb - $x1 - $inset}]
    } else {
        set xb [expr {max($x2 - $inset - 0.4, $xg + $clear)}]
        set spare [expr {$x2 - $inset - $xb}]
    }
    # the tap must stay on the ring's top bar, clear of its corner
    if {$spare < 0.3} {error "$name: no room on the ring for a bulk tap $clear um from the gate"}
    rect metal1 [expr {$xb - 0.15}] [expr {$ring - 0.16}] [expr {$xb + 0.15}] [expr {$ring + 0.55}]
    via 1 $xb [expr {$ring + 0.4}]
    set ::T($name/B) [list $xb [expr {$ring + 0.4}]]
}

proc res {name type w l} {
    box values $::X $::Y $::X $::Y
    magic::gencell sg13g2::$type $name w $w l $l bar 0
    place $name
    set ::T($name/R1) [pin $name R1]
    set ::T($name/R2) [pin $name R2]
}

# Kit npn13G2. The collector and base bars are carried 1.6 um left of the
# emitter to clear its metal2, and the emitter leaves to the right.
proc npn {name} {
    box values $::X $::Y $::X $::Y
    getcell npn13G2
    identify $name
    place $name
    lassign [pin $name E] xe ye
    foreach terminal {C B} {
        set yt [lindex [pin $name $terminal] 1]
        rect metal1 [expr {$xe - 1.75}] [expr {$yt - 0.12}] [expr {$xe - 0.9}] [expr {$yt + 0.12}]
        via 1 [expr {$xe - 1.6}] $yt
        set ::T($name/$terminal) [list [expr {$xe - 1.6}] $yt]
    }
    wire metal2 $xe $ye [expr {$xe + 3.6}] $ye
    set ::T($name/E) [list [expr {$xe + 3.6}] $ye]
}

# cap_cmim with a TopMetal1 tab for the top plate (C1) and a Metal5 tab
# for the bottom plate (C2), each brought down to metal2. With flip the
# top plate leaves below and the bottom plate above. A 2 by 2 array has
# its columns joined on Metal5 and TopMetal1. The plates sit 3 um up in
# their row to keep the tabs out of the channel below.
proc cap {name w l {flip 0} {n 1}} {
    box values $::X $::Y $::X $::Y
    if {$n == 1} {
        magic::gencell sg13g2::cap_cmim $name w $w l $l
        lassign [place $name 3.0 2.5] x1 y1 x2 y2
        set xc [lindex [pin $name C1] 0]
    } else {
        magic::gencell sg13g2::cap_cmim $name w $w l $l nx $n ny $n
        lassign [place $name 3.0 2.5] x1 y1 x2 y2
        set xc [lindex [pin $name C1_0] 0]
        set xr [lindex [pin $name C1_1] 0]
        set ym [expr {($y1 + $y2) / 2.0}]
        rect metal5 [expr {$xc - 0.5}] [expr {$ym - 0.3}] [expr {$xr + 0.5}] [expr {$ym + 0.3}]
        rect metal6 [expr {$xc - 0.82}] [expr {$ym - 1.1}] [expr {$xr + 0.82}] [expr {$ym + 1.1}]
    }
    if {$flip} {
        set top [expr {$y1 - 1.8}]
        set bottom [expr {$y2 + 1.5}]
        rect metal6 [expr {$xc - 1}] [expr {$y1 + 1.5}] [expr {$xc + 1}] [expr {$y1 - 2.5}]
        rect metal5 [expr {$xc - 0.5}] [expr {$y2 - 0.5}] [expr {$xc + 0.5}] [expr {$y2 + 2}]
    } else {
        set top [expr {$y2 + 1.8}]
        set bottom [expr {$y1 - 1.5}]
        rect metal6 [expr {$xc - 1}] [expr {$y2 - 1.5}] [expr {$xc + 1}] [expr {$y2 + 2.5}]
        rect metal5 [expr {$xc - 0.5}] [expr {$y1 + 0.5}] [expr {$xc + 0.5}] [expr {$y1 - 2}]
    }
    top_via $xc $top
    stack 2 5 $xc $top
    stack 2 5 $xc $bottom
    set ::T($name/C1) [list $xc $top]
    set ::T($name/C2) [list $xc $bottom]
}

# cap_cmim of the RF bay, standing on the row's base. The bay draws its
# tabs.
proc rf_cap {name w l} {
    box values $::X $::Y $::X $::Y
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    place $name
}

# One TopVia1 from Metal5 to TopMetal1, under a TopMetal1 strap or tab
proc top_via {x y} {
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Square via from metal N to N+1 on an RF path, painted n cuts of the
# kit's size and pitch wide. Magic aligns its cuts to a grid, so the
# lower vias hold one row and column fewer (n 5 gives 4 by 4), and
# TopMetal1 must stand 0.32 um beyond a TopVia1 array.
proc via_array {level x y n} {
    if {$level == 5} {
        lassign {0.42 0.42 0.1 0.1} size space border margin
    } else {
        lassign {0.19 0.22 0.005 0.05} size space border margin
    }
    set half [expr {($n * $size + ($n - 1) * $space) / 2.0 + $border + 0.01}]
    set pad [expr {$half + $margin}]
    rect metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    if {$level < 5} {
        rect metal[expr {$level + 1}] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Port on a tab at the bottom edge
proc pin_label {net x layer} {
    box values $x 0.3 $x 0.3
    label $net c $layer
}

# ----------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------
# Channel k lies above row k and holds one track for each listed net.
proc channel {nets} {
    set y [expr {$::TOP + 1.5}]
    foreach net $nets {
        set ::TRACK($::ROW,$net) $y
        set y [expr {$y + 0.8}]
    }
    set ::Y [expr {$y + 1.2}]
}

proc track {channel net} {
    if {![info exists ::TRACK($channel,$net)]} {
        error "net $net has no track in channel $channel"
    }
    return $::TRACK($channel,$net)
}

# Terminal up to the channel above its row on metal2
proc up {terminal net} {
    set channel $::R([lindex [split $terminal /] 0])
    set y [track $channel $net]
    lassign $::T($terminal) x yt
    rect metal2 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] $y
    via 2 $x $y
    lappend ::STUBS($channel,$net) $x
}

# Terminal down to the channel below its row on metal4
proc dn {terminal net} {
    set channel [expr {$::R([lindex [split $terminal /] 0]) - 1}]
    set y [track $channel $net]
    lassign $::T($terminal) x yt
    stack 2 4 $x $yt
    rect metal4 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] $y
    via 3 $x $y
    lappend ::STUBS($channel,$net) $x
}

# Stubs are drawn once every channel is known
proc wires {device args} {
    foreach {terminal direction net} $args {lappend ::PENDING $direction $device/$terminal $net}
}

# Tracks, trunks and port labels
proc finish {ports} {
    foreach {direction terminal net} $::PENDING {$direction $terminal $net}
    foreach key [lsort [array names ::STUBS]] {
        lassign [split $key ,] channel net
        lappend channels($net) $channel
    }
    set x -2.0
    set inner {}
    foreach net [lsort [array names channels]] {
        if {[llength $channels($net)] > 1 && $net ni [concat vss $::SHIELDED]} {lappend inner $net}
    }
    foreach net [concat $inner vss $::SHIELDED] {
        set trunk($net) $x
        set x [expr {$x - 0.8}]
    }

    # vss shield beyond the outermost trunk, joined at the bay's vss track
    set low [track -1 vss]
    set high [tcl::mathfunc::max {*}[lmap net $::SHIELDED {
        track [tcl::mathfunc::max {*}$channels($net)] $net}]]
    lappend ::STUBS(-1,vss) $x
    stack 3 5 $x $low
    wire metal5 $x $low $x $high

    # Tracks and port labels
    foreach net [array names channels] {
        set ys {}
        foreach channel $channels($net) {
            set y [track $channel $net]
            set xs $::STUBS($channel,$net)
            if {[info exists trunk($net)]} {
                lappend xs $trunk($net)
                stack 3 5 $trunk($net) $y
            }
            set width [expr {[info exists ::WIDTH($channel,$net)] ? $::WIDTH($channel,$net) : 0.4}]
            wire metal3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y $width
            lappend ys $y
            if {![info exists labelled($net)] && $net in $ports} {
                set xl [tcl::mathfunc::min {*}$xs]
                rect metal3 [expr {$xl - 0.3}] [expr {$y - 0.3}] [expr {$xl + 0.3}] [expr {$y + 0.3}]
                box values $xl $y $xl $y
                label $net c metal3
                set labelled($net) 1
            }
        }
        if {[info exists trunk($net)]} {
            wire metal5 $trunk($net) [tcl::mathfunc::min {*}$ys] $trunk($net) [tcl::mathfunc::max {*}$ys]
        }
    }
    foreach net $ports {
        if {![info exists labelled($net)]} {error "port $net is not wired"}
    }
}

set ROW -1
set BAY 8.0

# The detector's and replica's outputs get the outermost trunks, between
# the vss trunk and a vss shield, so that both see the same neighbours.
# Their capacitance to the other trunks turns supply ripple on the loads
# into a difference.
set SHIELDED {det_out rep_out}

# ----------------------------------------------------------------------
# Trim switches
# ----------------------------------------------------------------------
# The detector's load is fixed at the mid code: trim5 high, the rest low.
proc switches {side direction} {
    set previous vdd
    foreach bit {5 4 3 2 1 0} node {n4 n3 n2 n1 n0 nb} {
        if {$side eq "rep"} {
            set gate trim$bit
        } else {
            set gate [expr {$bit == 5 ? "vdd" : "vss"}]
        }
        mos ${side}_s$bit sg13_hv_pmos 10 0.45 4
        wires ${side}_s$bit D $direction $previous G up $gate \
            S $direction ${side}_$node B up vdd
        set previous ${side}_$node
    }
}

# ----------------------------------------------------------------------
# Load strings
# ----------------------------------------------------------------------
# Unit i joins string nodes i and i+1. The detector's even nodes are
# joined in the channel below the row and its odd nodes above, so the
# string runs as a serpentine. The replica runs the other way round, so
# that each string's switch taps meet it from its own switch row.
set string {vdd n5a n5b n5c n4 n4a n3 n2 n1 n0 nb nba nbb nbc out}
set length {17.225 17.225 17.225 17.225 17.280 17.280 17.395 8.750 4.430 2.270
            17.580 17.580 17.580 17.580}

proc load_unit {side i} {
    set name ${side}_r$i
    res $name rhigh 2 [lindex $::length $i]
    set here ${side}_[lindex $::string $i]
    set next ${side}_[lindex $::string [expr {$i + 1}]]
    if {$here in {det_vdd rep_vdd}} {set here vdd}
    if {($i + ($side eq "rep")) % 2 == 0} {
        wires $name R1 up $next R2 dn $here
    } else {
        wires $name R1 up $here R2 dn $next
    }
}

proc dummy_unit {name} {
    res $name rhigh 2 17.225
    wires $name R1 up vss R2 dn vss
}

proc nodes {side names} {
    set nets {}
    foreach name $names {lappend nets ${side}_$name}
    return $nets
}

# ----------------------------------------------------------------------
# Row 0: input devices with dummies, cascodes and collector shorts ABBA
# ----------------------------------------------------------------------
# The row starts above the RF bay. The vb_rf bypass and C_in stand on the
# bay's edge with both plates leaving downward, so that the choke's
# current turns round at the pin where it lands. dc_block is the side of
# C_in and short_length the length of each collector-short half, in um.
proc input_row {dc_block short_length} {
    set ::Y $::BAY
    newrow
    rf_cap cvb_rf 26 26
    rf_cap det_cin $dc_block $dc_block
    npn q_dummy0
    npn det_q1
    npn rep_q1
    npn q_dummy1
    foreach name {q_dummy0 q_dummy1} {wires $name C up vss B up vss E up vss}
    wires det_q1 C up det_coll
    wires rep_q1 C up rep_coll B dn vb_rf E up vss

    foreach name {det_m1a rep_m1a rep_m1b det_m1b} {
        mos $name sg13_hv_nmos 5 0.5 1
        set side [lindex [split $name _] 0]
        wires $name D up ${side}_out G up vcas S up ${side}_coll B up vss
    }

    # Collector shorts in halves, ABBA
    foreach name {det_cc_a rep_cc_a rep_cc_b det_cc_b} {cap $name 9.97 $short_length}
    cap rep_cin $dc_block $dc_block 1
    wires det_cc_a C1 up det_coll C2 dn vss
    wires det_cc_b C1 up det_coll C2 dn vss
    wires rep_cc_a C1 up rep_coll C2 dn vss
    wires rep_cc_b C1 up rep_coll C2 dn vss
    wires rep_cin C1 dn vb_rf C2 up vss
    channel {vcas det_coll det_out rep_out rep_coll vss}

    rf_bay
}

# ----------------------------------------------------------------------
# RF bay
# ----------------------------------------------------------------------
# Pins along the bottom edge, left to right: vss and vb_rf on the
# bypass's plates, rf on C_in's bottom plate, base_rf under Q1's base
# and det_emitter under its emitter. The bay's vss and vb_rf tracks join
# the trunks.
proc rf_bay {} {
    set ::TRACK(-1,vb_rf) 3.6
    set ::TRACK(-1,vss)   2.4
    set ::WIDTH(-1,vss)   1.0

    lassign [bbox cvb_rf] x1 y1 x2 y2
    rect metal5 [expr {$x2 - 11}] 0 [expr {$x2 - 7}] [expr {$y1 + 0.5}]
    rect metal6 [expr {$x2 - 5}] 0 [expr {$x2 - 1}] [expr {$y1 + 1.5}]
    stack 3 5 [expr {$x2 - 9}] $::TRACK(-1,vss)
    lappend ::STUBS(-1,vss) [expr {$x2 - 9}]
    top_via [expr {$x2 - 3}] $::TRACK(-1,vb_rf)
    stack 3 5 [expr {$x2 - 3}] $::TRACK(-1,vb_rf)
    lappend ::STUBS(-1,vb_rf) [expr {$x2 - 3}]
    pin_label vss   [expr {$x2 - 9}] metal5
    pin_label vb_rf [expr {$x2 - 3}] metal6

    # C_in's top plate comes down to a Metal2 strap through arrays of cuts,
    # and the strap meets Q1's base bar at both ends. A plain stack of
    # single cuts would put about 40 ohm in series with the base.
    lassign [bbox det_cin] x1 y1 x2 y2
    lassign [pin det_q1 E] xe ye
    set yb [lindex $::T(det_q1/B) 1]
    set xt [expr {$x2 - 2}]
    rect metal5 [expr {$x1 + 1}] 0 [expr {$x1 + 3}] [expr {$y1 + 0.5}]
    rect metal6 [expr {$xt - 1.5}] 4.5 [expr {$xt + 1.5}] [expr {$y1 + 1.5}]
    via_array 5 $xt 6.0 3
    foreach level {4 3 2} {via_array $level $xt 6.0 5}
    rect metal2 [expr {$xt - 1}] 5.0 [expr {$xe + 1.8}] 7.0

    # Cuts along the base bar, and one at each end of it
    rect metal1 [expr {$xe + 0.9}] [expr {$yb - 0.12}] [expr {$xe + 1.75}] [expr {$yb + 0.12}]
    via 1 [expr {$xe + 1.6}] $yb
    rect via1 [expr {$xe - 0.72}] [expr {$yb - 0.1}] [expr {$xe + 0.72}] [expr {$yb + 0.1}]
    rect metal2 [expr {$xe - 1.75}] [expr {$yb - 0.1}] [expr {$xe + 1.75}] [expr {$yb + 0.1}]
    foreach x [list [expr {$xe - 1.6}] [expr {$xe + 1.6}]] {
        rect metal2 [expr {$x - 0.2}] 7.0 [expr {$x + 0.2}] $yb
    }
    rect metal2 [expr {$xe - 0.8}] 0 [expr {$xe + 0.8}] 7.0
    pin_label rf      [expr {$x1 + 2}] metal5
    pin_label base_rf $xe metal2

    # Emitter on Metal2 all the way, with no cut
    rect metal2 $xe [expr {$ye - 0.5}] [expr {$xe + 4.1}] [expr {$ye + 0.5}]
    rect metal2 [expr {$xe + 3.1}] 0 [expr {$xe + 4.1}] [expr {$ye + 0.5}]
    pin_label det_emitter [expr {$xe + 3.6}] metal2
}

# ----------------------------------------------------------------------
# Row 1: detector trim switches
# ----------------------------------------------------------------------
proc detector_switch_row {} {
    newrow
    switches det up
    channel [concat vdd vss [nodes det {n4 n3 n2 n1 n0 nb n5b nbb out}] \
        [nodes rep {n5a n5c n4a n2 n0 nba nbc}]]
}

# ----------------------------------------------------------------------
# Row 2: loads interleaved ABBA with end dummies
# ----------------------------------------------------------------------
proc load_row {} {
    newrow
    set ::GAP 1.0
    dummy_unit load_dummy0
    for {set i 0} {$i < 14} {incr i} {
        if {$i % 2 == 0} {
            load_unit det $i
            load_unit rep $i
        } else {
            load_unit rep $i
            load_unit det $i
        }
    }
    dummy_unit load_dummy1
    set ::GAP 2.0
    channel [concat vdd vss [nodes det {n5a n5c n4a n2 n0 nba nbc}] \
        [nodes rep {n4 n3 n2 n1 n0 nb n5b nbb out}]]
}

# ----------------------------------------------------------------------
# Row 3: replica trim switches
# ----------------------------------------------------------------------
proc replica_switch_row {} {
    newrow
    switches rep dn
    channel {vdd vss trim0 trim1 trim2 trim3 trim4 trim5 na qx qr vb_rf}
}

# ----------------------------------------------------------------------
# Row 4: delta-Vbe pair 1:8 in common centroid with dummies, and diodes
# ----------------------------------------------------------------------
proc reference_row {} {
    newrow
    foreach name {qb_dummy0 qb1 qb2 qb3 qb4 qa qb5 qb6 qb7 qb8 qb_dummy1} {
        npn $name
        switch -glob $name {
            qa      {wires qa C up na B dn na E up vss}
            qb_dum* {wires $name C up vss B dn vss E up vss}
            default {wires $name C up nc B dn na E up ne}
        }
    }
    foreach name {qv1 qx qr} net {vb_rf qx qr} {
        npn $name
        wires $name C up $net B dn $net E up vss
    }
    channel {vss na nc ne nx qx qr vb_rf}
}

# ----------------------------------------------------------------------
# Row 5: bias nMOS, power-down clamps and the precharge nMOS
# ----------------------------------------------------------------------
proc bias_nmos_row {} {
    newrow
    foreach {name w l drain gate source} {
        xmpd3 1   0.5 na      en_b  vss
        xmna  5   0.5 ca      ca    na
        xmnb  5   0.5 pb      ca    nc
        xmpd4 1   0.5 nc      en_b  vss
        xmpd2 1   0.5 ca      en_b  vss
        xmr   2.5 0.5 vcas    vcas  nx
        xmpd5 1   0.5 nx      en_b  vss
        xmsn  0.5 4   st      vcas  vss
        xmst  0.5 4   pb      st    sn
        xmse  0.5 0.5 sn      en    vss
        xmpd6 1   0.5 vref    en_b  vss
        xmvb  1   0.5 vb_rf   en_b  vss
        xmvc  1   0.5 vcas    en_b  vss
        xmpn  2   0.5 det_out pre   rep_out
    } {
        mos $name sg13_hv_nmos $w $l 1
        set down [expr {$drain in {na nc nx} ? "dn" : "up"}]
        set sdown [expr {$source in {na nc nx} ? "dn" : "up"}]
        wires $name D $down $drain G up $gate S $sdown $source B up vss
    }
    channel {vdd ca pb vcas st sn vref vb_rf iamp en en_b det_out rep_out pre vss}
}

# ----------------------------------------------------------------------
# Row 6: bias PMOS and the precharge PMOS
# ----------------------------------------------------------------------
proc bias_pmos_row {} {
    newrow
    foreach {name w l drain gate source} {
        xma   8   4   ca      pb    sa
        xmb   8   4   pb      pb    sb
        xmv1  8   4   vb_rf   pb    sv1
        xmv2  8   4   vb_rf   pb    sv2
        xmc   4   4   vcas    pb    sc
        xmrf  4   4   vref    pb    sr
        xmi1  8   4   iamp    pb    si1
        xmi2  8   4   iamp    pb    si2
        xmsp  0.5 1   st      vcas  pb
        xmpd1 1   0.5 pb      en    vdd
        xmpp  2   0.5 det_out pre_b rep_out
    } {
        mos $name sg13_hv_pmos $w $l 1
        set sdir [expr {$source in {pb rep_out vdd} ? "dn" : "up"}]
        wires $name D dn $drain G up $gate S $sdir $source B up vdd
    }
    channel {vdd vss pb vcas en pre_b sa sb sv1 sv2 sc sr si1 si2 vref vb_rf ne nx qx qr vr2}
}

# ----------------------------------------------------------------------
# Row 7: rppd mirror degeneration, PTAT resistors and the vb bypass
# ----------------------------------------------------------------------
proc resistor_row {} {
    newrow
    foreach {name top bottom} {
        xra  vdd sa
        xrb  vdd sb
        xrv1 vdd sv1
        xrv2 vdd sv2
        xrc1 sch vdd
        xrc2 sch sc
        xrr1 srh vdd
        xrr2 srh sr
        xri1 vdd si1
        xri2 vdd si2
    } {
        res $name rppd 0.5 150
        wires $name R1 up $top R2 dn $bottom
    }
    res xrp rppd 2 85.9
    wires xrp R1 up vss R2 dn ne
    foreach {name length top bottom} {
        xrx1 90.5  xm  nx
        xrx2 90.5  xm  qx
        xrf1 140.1 vr1 vref
        xrf2 140.1 vr1 vr2
        xrf3 140.1 vr3 vr2
        xrf4 140.1 vr3 qr
    } {
        res $name rppd 0.5 $length
        wires $name R1 up $top R2 dn $bottom
    }
    skip 2.0
    cap cvb 26 26 1 2
    wires cvb C1 dn vb_rf C2 up vss
    channel {vdd vss sch srh xm vr1 vr3}
}

# ----------------------------------------------------------------------
# Tracks, trunks and output
# ----------------------------------------------------------------------
proc join_channels {} {
    finish {det_out rep_out vref iamp en en_b pre pre_b
            trim0 trim1 trim2 trim3 trim4 trim5 vdd}
}

# GDS, then an abstract in which each port is a pin on its own net's
# metal, the other metal an obstruction and gate poly left out. The size
# line comes last, so the build can tell a complete run from a script
# error, after which Magic still exits 0.
proc write_cell {name} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    file mkdir build/gds
    gds write build/gds/$name.gds
    port makeall
    lef write build/gds/$name.lef -nomaster
    puts [format "%s: %.1f by %.1f um" $name [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# ----------------------------------------------------------------------
# Whole core
# ----------------------------------------------------------------------
proc draw_core {name dc_block short_length} {
    load $name
    input_row $dc_block $short_length
    detector_switch_row
    load_row
    replica_switch_row
    reference_row
    bias_nmos_row
    bias_pmos_row
    resistor_row
    join_channels
    write_cell $name
}
