# ============================================================================
# nic_core.tcl  Magic layout of the converter core
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/nic_core.tcl

# ----------------------------------------------------------------------------
# devices
# ----------------------------------------------------------------------------
# W is the total width, as in the schematic. Pins: drain gate source bulk.
set mos_table {
    MINVP     pfet  1     0.15  1    NIC_OFF      EN_NIC       VDD          VDD
    MINVN     nfet  0.5   0.15  1    NIC_OFF      EN_NIC       VSS          VSS
    MDIODE    pfet  16    0.35  4    IBIAS        IBIAS        VDD          VDD
    MPULLUP   pfet  1     0.15  1    IBIAS        EN_MAIN      VDD          VDD
    MTAIL     pfet  40    0.35  10   TAIL         IBIAS        VDD          VDD
    MINV2P    pfet  1     0.15  1    MAIN_OFF     EN_MAIN      VDD          VDD
    MINV2N    nfet  0.5   0.15  1    MAIN_OFF     EN_MAIN      VSS          VSS
    MGATEOFF  pfet  24    0.35  6    OUTPUT_GATE  EN_MAIN      VDD          VDD
    MPAIRN    pfet  40    0.35  4    MIRROR       FEEDBACK     TAIL         TAIL
    MPAIRP    pfet  40    0.35  4    STAGE1       SENSE        TAIL         TAIL
    MMIRD     nfet  2.5   0.15  1    MIRROR       MIRROR       VSS          VSS
    MMIRO     nfet  2.5   0.15  1    STAGE1       MIRROR       VSS          VSS
    MHOLD     nfet  0.5   0.15  1    STAGE1       MAIN_OFF     VSS          VSS
    MSOURCE   pfet  480   0.35  120  NOUT         OUTPUT_GATE  VDD          VDD
    MSINK     nfet  60    0.15  10   NOUT         STAGE1       VSS          VSS
    MCLAMP    nfet  3     0.15  1    STAGE1       STAGE1       NOUT         VSS
    MFOOT     nfet  10    0.15  2    RATIO_FOOT   EN_MAIN      VSS          VSS
    MTIE      nfet  4     0.15  1    NLOAD        MAIN_OFF     OUT          VSS
    MATTSW    nfet  1     0.15  1    ATT_FOOT     EN_MAIN      VSS          VSS
    MJOIN1    nfet  1     0.15  1    SENSE        EN_MAIN      JOIN         VSS
    MJOIN2    nfet  1     0.15  1    JOIN         NIC_OFF      WARM_TAP     VSS
    MWFOOT    nfet  10    0.15  2    WARM_LOW     EN_MAIN      VSS          VSS
    MWSLOW    nfet  10    0.15  2    WARM_FOOT    WARM_GATE    WARM_LOW     VSS
    MWUP      pfet  1     0.35  1    WARM_GATE    EN_NIC       VDD          VDD
    MWDIODE   nfet  1     0.5   1    WARM_GATE    WARM_GATE    WARM_SW      VSS
    MWSW      nfet  1     0.15  1    WARM_SW      EN_NIC       VSS          VSS
}

# Resistor ends: near and far, which are left and right in the attenuator.
# The attenuator is wound so that every joint is between neighbours.
set res_table {
    RGATE     0p35  54    IBIAS        OUTPUT_GATE
    RRATIO1   1p41  33.5  NLOAD        RATIO1
    RRATIO2   1p41  33.5  RATIO2       RATIO1
    RRATIO3   1p41  33.5  FEEDBACK     RATIO2
    RRATIO4   1p41  33.2  FEEDBACK     RATIO_FOOT
    RATT1     0p35  200   ATT1         OUT
    RATT2     0p35  200   ATT1         ATT2
    RATT3     0p35  200   SENSE        ATT2
    RATT4     0p35  200   SENSE        ATT_FOOT
    RWARM1    1p41  33.5  OUT          WARM1
    RWARM2    1p41  33.5  WARM2        WARM1
    RWARM3    1p41  33.5  WARM_TAP     WARM2
    RWARM4    1p41  32.9  WARM_TAP     WARM_FOOT
}

# MIM units: side, side, top plate, bottom plate (met3)
set cap_table {
    CGATE     22    22    VDD          OUTPUT_GATE
    CMILLER   6     6     STAGE1       NOUT
    CZERO     7     7     NLOAD        FEEDBACK
    CN1       29.5  29.5  OUT          NLOAD
    CN2       29.5  29.5  OUT          NLOAD
    CATT1     22    22    SENSE        OUT
    CATT2     22    22    SENSE        OUT
    CWARM     22    22    WARM_GATE    VSS
}

# Bus tracks, top to bottom. The control nets lie nearest the device rows
# and span the switch group alone, so no riser of the amplifier crosses
# them. VDD shields them from the analog nets.
set tracks {
    NIC_OFF EN_NIC MAIN_OFF EN_MAIN VDD STAGE1 MIRROR TAIL VSS NOUT
    OUTPUT_GATE IBIAS JOIN SENSE FEEDBACK WARM_TAP NLOAD OUT RATIO_FOOT
    ATT_FOOT WARM_FOOT RATIO1 RATIO2 ATT1 ATT2 WARM1 WARM2 WARM_GATE WARM_LOW
    WARM_SW
}
set ports {VDD VSS OUT NOUT NLOAD IBIAS EN_MAIN EN_NIC}

# Control nets and the high-impedance nodes that they must not reach
set control {EN_MAIN EN_NIC NIC_OFF MAIN_OFF}
set quiet {STAGE1 MIRROR TAIL SENSE FEEDBACK WARM_TAP JOIN OUTPUT_GATE IBIAS}

# ----------------------------------------------------------------------------
# drawing rules (um)
# ----------------------------------------------------------------------------
set gap          4.0    ;# between device guard rings
set bar_reach    1.8    ;# metal2 bars past a MOS guard ring
set quad_reach   2.4    ;# the same in the input quad, whose risers pass both rows
set quad_gap     5.2
set switch_reach 3.2    ;# the same for a switch, whose gate rises alone
set res_gap      1.0    ;# between resistor units of a row
set stub         6.0    ;# metal2 past an attenuator unit's end contact
set track_pitch  1.0
set wide         0.4    ;# met3 risers and met4 tracks
set space3       0.3
set apart        2.4    ;# met3 between a control riser and a quiet one
set well_margin  0.265  ;# well past the generator's fixed box

foreach {name model w l nf d g s b} $mos_table {
    dict set mos $name [list $model $w $l $nf $d $g $s $b]
}
foreach {name model l near far} $res_table {
    dict set res $name [list $model $l $near $far]
}
foreach {name w l top bottom} $cap_table {
    dict set cap $name [list $w $l $top $bottom]
}

# ----------------------------------------------------------------------------
# paint helpers
# ----------------------------------------------------------------------------
proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 onto a narrow metal1 column or pad, which gets the extra enclosure
# at its ends.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

# Bounding box of an instance in um.
proc extent {name} {
    select cell $name
    set values [box values]
    select clear
    return [lmap value $values {expr {$value / 200.0}}]
}

proc generate {device name x y args} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    magic::gencell sky130::$device $name {*}$args
    return [extent $name]
}

# Net classes that must keep apart
proc clash {a b} {
    expr {([lsearch $::control $a] >= 0 && [lsearch $::quiet $b] >= 0) ||
          ([lsearch $::control $b] >= 0 && [lsearch $::quiet $a] >= 0)}
}

# ----------------------------------------------------------------------------
# risers and bus
# ----------------------------------------------------------------------------
# Every terminal reaches its net's met4 track through one met3 riser. A riser
# takes the free place nearest the middle of its terminal's metal2 bar (on a
# long bar, nearest its right end), so risers never touch, and met3 carries
# nothing else in the device rows. A control riser keeps clear of quiet
# risers and of quiet metal2 bars, and the other way round.
set blocked {}
set bars {}
set track_y [dict create]
set track_x [dict create]

proc free {net x1 y1 x2 y2} {
    foreach item $::blocked {
        lassign $item a b c d owner
        set space [expr {[clash $net $owner] ? $::apart : $::space3}]
        if {$x1 < $c + $space && $a < $x2 + $space &&
            $y1 < $d + $space && $b < $y2 + $space} {
            return 0
        }
    }
    foreach item $::bars {
        lassign $item a b c d owner
        if {![clash $net $owner]} continue
        if {$x1 < $c + $::apart && $a < $x2 + $::apart && $y1 < $d && $b < $y2} {
            return 0
        }
    }
    return 1
}

# end: via2 onto a metal2 bar, a via3 and met4 stub up to a MIM top plate,
# or met3 up into a MIM bottom plate
proc riser {net xlo xhi y end {taps {}}} {
    set half [expr {$::wide / 2.0}]
    set top [dict get $::track_y $net]
    set low [expr {min($y, $top) - $half}]
    set high [expr {max($y, $top) + $half}]
    foreach tap $taps {
        set low [expr {min($low, $tap - $half)}]
        set high [expr {max($high, $tap + $half)}]
    }
    set first [expr {$xlo + 0.2}]
    set last [expr {$xhi - 0.2}]
    set middle [expr {($first + $last) / 2.0}]
    set steps [expr {int(($last - $first) / 0.05)}]
    for {set step 0} {$step <= 2 * $steps} {incr step} {
        if {$last - $first > 6.0} {
            set x [expr {$last - $step * 0.05}]
        } else {
            set x [expr {$middle + ($step + 1) / 2 * 0.05 * (($step % 2) ? 1 : -1)}]
        }
        set x [expr {round($x * 200.0) / 200.0}]
        if {$x < $first || $x > $last} continue
        if {![free $net [expr {$x - $half}] $low [expr {$x + $half}] $high]} continue
        lappend ::blocked [list [expr {$x - $half}] $low [expr {$x + $half}] $high $net]
        rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
        square via3 $x $top 0.32
        switch $end {
            via2 {square via2 $x $y 0.28}
            stub {
                square via3 $x $y 0.32
                rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 2.9}]
            }
            plate {rect metal3 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + 2.2}]}
        }
        foreach tap $taps {
            square via2 $x $tap 0.28
        }
        if {[dict exists $::track_x $net]} {
            lassign [dict get $::track_x $net] a b
            dict set ::track_x $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set ::track_x $net [list $x $x]
        }
        return $x
    }
    error "no room for a $net riser between $xlo and $xhi at $y"
}

# Requests are routed once every device is placed, those with the least
# room first.

# A request can name separate risers to take where its shared one finds no
# room.
set requests {}

proc request {net xlo xhi y end {taps {}} {instead {}}} {
    lappend ::requests [list [expr {$xhi - $xlo}] [list $net $xlo $xhi $y $end $taps] $instead]
}

proc route {} {
    foreach item [lsort -real -index 0 $::requests] {
        lassign $item width spec instead
        if {[catch {riser {*}$spec} problem]} {
            if {$instead eq ""} {error $problem}
            foreach single $instead {
                riser {*}$single
            }
        }
    }
}

# Sort order of pin heights, farthest from the track first.
proc farther {track a b} {
    set difference [expr {abs($b - $track) - abs($a - $track)}]
    return [expr {$difference > 0 ? 1 : ($difference < 0 ? -1 : 0)}]
}

# Horizontal metal2 bar of a terminal.
proc bar {x1 x2 y {net ""}} {
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    if {$net ne ""} {
        lappend ::bars [list $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}] $net]
    }
}

# ----------------------------------------------------------------------------
# device drawing
# ----------------------------------------------------------------------------
# MOS at x, y (lower left of its guard ring), with bars for every pin. The
# generator leaves fingers unconnected: sources and drains are strapped on
# metal2, and gates on metal1 above and below the fingers, because under
# 0.26 um the kit alternates the poly contacts between the two ends.
#
# A switch (a control gate on one finger, or on a long gate contacted at
# both ends, over a quiet source or drain) takes its gate from the middle of
# the lower strip alone. Its source and drain rise from the far ends of
# longer bars, so the control riser stays clear of both.
proc mos {name x y {unit ""} {nets ""}} {
    lassign [dict get $::mos [expr {$unit eq "" ? $name : $unit}]] model w l nf d g s b
    if {$nets ne ""} {lassign $nets d g s b}
    if {$unit ne ""} {
        set w [expr {$w / 2.0}]
        set nf [expr {$nf / 2}]
    }
    set switch [expr {[lsearch $::control $g] >= 0 && ($nf == 1 || $l >= 0.26) &&
                      ([lsearch $::quiet $d] >= 0 || [lsearch $::quiet $s] >= 0)}]
    set reach [expr {$switch ? $::switch_reach : $::bar_reach}]
    set x [expr {$x + $reach - $::bar_reach}]
    set finger [expr {$w / $nf}]
    set guard_via [expr {$s eq $b ? 100 : 0}]
    lassign [generate sky130_fd_pr__${model}_01v8 [string tolower $name] $x $y \
        w $finger l $l nf $nf viagl $guard_via topc [expr {!$switch}]] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]

    # A switch has no upper gate contact, which the generator takes off the
    # top of the guard ring, so the fingers sit below the middle.
    if {$switch} {
        set cy [expr {$cy + ($model eq "nfet" ? 0.155 : 0.175)}]
    }
    set ring [expr {($x2 - $x1) / 2.0 - $::well_margin}]
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && $l < 0.26} {set pitch [expr {$l + 0.33}]}

    # sources and drains
    if {$nf == 1} {
        set ys $cy
        set yd $cy
    } else {
        set ys [expr {$cy + $finger / 4.0}]
        set yd [expr {$cy - $finger / 4.0}]
    }
    set source_x {}
    set drain_x {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            via1 $xk $ys
            lappend source_x $xk
        } else {
            via1 $xk $yd
            lappend drain_x $xk
        }
    }
    set left [expr {$cx - $ring - $reach}]
    set right [expr {$cx + $ring + $reach}]
    set source_end [expr {[tcl::mathfunc::max {*}$source_x] + 0.13}]
    set drain_start [expr {[tcl::mathfunc::min {*}$drain_x] - 0.13}]
    bar $left $source_end $ys $s
    bar $drain_start $right $yd $d
    if {$guard_via} {via1 [expr {$cx - $ring}] $ys}

    # gates
    set reach [expr {max(($nf - 1) * $pitch / 2.0 + 0.145, 0.2)}]
    set near_gate [expr {$finger / 2.0 + 0.2975}]
    foreach side {1 -1} {
        set yg [expr {$cy + $side * $near_gate}]
        set inner [expr {$cy + $side * ($finger / 2.0 + 0.16)}]
        set outer [expr {$cy + $side * ($finger / 2.0 + 0.435)}]
        if {$switch && $side > 0} continue
        rect metal1 [expr {$cx - $reach}] [expr {min($inner, $outer)}] \
            [expr {$cx + $reach}] [expr {max($inner, $outer)}]
        square via1 $cx $yg 0.26
        if {$switch} {
            rect metal2 [expr {$cx - 0.3}] [expr {$yg - 0.75}] [expr {$cx + 0.3}] [expr {$yg + 0.16}]
            lappend ::bars [list [expr {$cx - 0.3}] [expr {$yg - 0.75}] [expr {$cx + 0.3}] [expr {$yg + 0.16}] $g]
        } else {
            bar $left $right $yg $g
        }
    }

    if {$switch} {
        set yg [expr {$cy - $near_gate - 0.5}]
        request $g [expr {$cx - 0.3}] [expr {$cx + 0.3}] $yg via2
        request $s $left [expr {$left + 1.4}] $ys via2
        request $d [expr {$right - 1.4}] $right $yd via2
        return [expr {$x2 + $::well_margin + $::switch_reach - $::bar_reach}]
    }

    # risers, one for each net where the bars overlap, which serves diodes
    # and dummies; the two gate bars always share one. The short source and
    # drain bars choose first.
    set groups [dict create]
    dict lappend groups $s [list $left $source_end $ys]
    dict lappend groups $d [list $drain_start $right $yd]
    dict lappend groups $g [list $left $right [expr {$cy + $near_gate}] [expr {$cy - $near_gate}]]
    dict for {net group} $groups {
        set low [tcl::mathfunc::max {*}[lmap pin $group {lindex $pin 0}]]
        set high [tcl::mathfunc::min {*}[lmap pin $group {lindex $pin 1}]]
        set singles {}
        foreach pin $group {
            set heights [lsort -real -command [list farther [dict get $::track_y $net]] [lrange $pin 2 end]]
            lappend singles [list $net [lindex $pin 0] [lindex $pin 1] [lindex $heights 0] via2 [lrange $heights 1 end]]
        }
        if {[llength $group] > 1 && $high - $low >= 0.6} {
            set heights [concat {*}[lmap pin $group {lrange $pin 2 end}]]
            set heights [lsort -real -command [list farther [dict get $::track_y $net]] $heights]
            request $net $low $high [lindex $heights 0] via2 [lrange $heights 1 end] $singles
        } else {
            foreach single $singles {
                request {*}$single
            }
        }
    }
    return [expr {$x2 + $::well_margin}]
}

# Resistor at x, with the top of its guard ring at y. Its near end faces up.
proc resistor {name x y {nets ""}} {
    lassign [dict get $::res [expr {[string match DUMMY* $name] ? [lindex $nets 0] : $name}]] model l near far
    if {$nets ne ""} {lassign [lrange $nets 1 end] near far}
    set height [expr {$l + 5.29}]
    lassign [generate sky130_fd_pr__res_high_po_$model [string tolower $name] \
        $x [expr {$y - $height}] l $l] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set reach [expr {($x2 - $x1 + $::res_gap) / 2.0 - 0.15}]
    set end [expr {$l / 2.0 + 1.0}]
    set left [expr {$cx - $reach}]
    set right [expr {$cx + $reach}]
    foreach yp [list [expr {$cy + $end}] [expr {$cy - $end}]] {
        via1 $cx $yp
        bar $left $right $yp
    }

    # a dummy's two ends share one riser
    if {$near eq $far} {
        request $near $left $right [expr {$cy - $end}] via2 [list [expr {$cy + $end}]]
    } else {
        request $near $left $right [expr {$cy + $end}] via2
        request $far $left $right [expr {$cy - $end}] via2
    }
    return [expr {$x2 + $::well_margin}]
}

# Resistor lying along x, with the top of its guard ring at y. Each end
# leaves on a metal2 stub past the guard ring, whose outer part takes the
# riser, so the risers of a row stand side by side beyond its ends.
proc strip {name x y {nets ""}} {
    lassign [dict get $::res [expr {[string match DUMMY* $name] ? [lindex $nets 0] : $name}]] model l near far
    if {$nets ne ""} {lassign [lrange $nets 1 end] near far}
    set cell [string tolower $name]
    generate sky130_fd_pr__res_high_po_$model $cell $x $y l $l
    select cell $cell
    rotate 90
    select cell $cell
    set size [lmap value [box values] {expr {$value / 200.0}}]
    set height [expr {[lindex $size 3] - [lindex $size 1]}]
    move to [internal $x] [internal [expr {$y - $height}]]
    select clear
    lassign [extent $cell] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set end [expr {$l / 2.0 + 1.0}]
    set west [expr {$cx - $end}]
    set east [expr {$cx + $end}]
    rect metal1 [expr {$west - 0.16}] [expr {$cy - 0.13}] [expr {$west + 0.16}] [expr {$cy + 0.13}]
    rect metal1 [expr {$east - 0.16}] [expr {$cy - 0.13}] [expr {$east + 0.16}] [expr {$cy + 0.13}]
    square via1 $west $cy 0.26
    square via1 $east $cy 0.26
    set outer_west [expr {$x1 - $::stub}]
    set outer_east [expr {$x2 + $::stub}]
    bar $outer_west [expr {$west + 0.13}] $cy $near
    bar [expr {$east - 0.13}] $outer_east $cy $far
    request $near $outer_west $x1 $cy via2
    request $far $x2 $outer_east $cy via2
    return $y1
}

# MIM above the bus. The top plate leaves through a met4 stub and a via3
# below the bottom plate, and the bottom plate runs down into its riser.
# The two risers take opposite halves, since their coupling adds to the
# capacitor, and other met3 keeps 1.34 um from the MIM (capm.11).
proc mim {name x y} {
    lassign [dict get $::cap $name] w l top bottom
    lassign [generate sky130_fd_pr__cap_mim_m3_1 [string tolower $name] $x $y \
        w $w l $l] x1 y1 x2 y2
    set below [expr {$y1 - 1.7}]
    set middle [expr {$x1 + 0.2 + $w / 2.0}]
    request $top [expr {$x1 + 0.8}] $middle $below stub
    request $bottom $middle [expr {$x2 - 1.2}] $below plate
    lappend ::blocked [list [expr {$x1 - 1.1}] [expr {$y1 - 1.1}] [expr {$x2 + 1.1}] [expr {$y2 + 1.1}] ""]
    return $x2
}

# ----------------------------------------------------------------------------
# cell
# ----------------------------------------------------------------------------
snap internal
box values 0 0 0 0
load nic_core -force
box values 0 0 0 0

set index 0
foreach net $tracks {
    dict set track_y $net [expr {-0.5 - $index * $track_pitch}]
    incr index
}
set bus_bottom [expr {-$index * $track_pitch}]

# Row 1, next to the bus: the quad's lower half, the mirror halves side by
# side in one orientation, the STAGE1 devices around CMILLER, then the
# switches whose drains are quiet nodes. The amplifier sits left of every
# control riser, so the control tracks never pass under it.
set row1 3.0
set x 0.0
set bar_reach $quad_reach
foreach {name unit nets} {
    PAIR_DUMMY1 MPAIRN {TAIL TAIL TAIL TAIL}
    MPAIRP_B    MPAIRP {}
    MPAIRN_B    MPAIRN {}
    PAIR_DUMMY2 MPAIRN {TAIL TAIL TAIL TAIL}
} {
    set x [expr {[mos $name $x $row1 $unit $nets] + $quad_gap}]
}
set bar_reach 1.8
set row1_top [lindex [extent mpairn_b] 3]
foreach name {MMIRD MMIRO MSINK} {
    set x [expr {[mos $name $x $row1] + $gap}]
}
foreach name {CMILLER CZERO} {
    set x [expr {[mim $name $x [expr {$row1 + 1.7}]] + $gap}]
}
foreach name {MCLAMP MHOLD MJOIN1 MJOIN2 MPULLUP MGATEOFF} {
    set x [expr {[mos $name $x $row1] + $gap}]
    set row1_top [expr {max($row1_top, [lindex [extent [string tolower $name]] 3])}]
}
set row1_top [expr {max($row1_top, [lindex [extent czero] 3] + 1.1)}]

# Row 2: the quad's upper half, crossed against the lower one, then the
# tail and bias beside it, MSOURCE, and the inverters and feet, which
# lie right of the switches of row 1
set row2 [expr {$row1_top + $gap}]
set x 0.0
set bar_reach $quad_reach
foreach {name unit nets} {
    PAIR_DUMMY3 MPAIRN {TAIL TAIL TAIL TAIL}
    MPAIRN_A    MPAIRN {}
    MPAIRP_A    MPAIRP {}
    PAIR_DUMMY4 MPAIRN {TAIL TAIL TAIL TAIL}
} {
    set x [expr {[mos $name $x $row2 $unit $nets] + $quad_gap}]
}
set bar_reach 1.8
set row2_top [lindex [extent mpairn_a] 3]
foreach name {MTAIL MDIODE MSOURCE MINVP MINVN MINV2P MINV2N MTIE MATTSW MFOOT MWFOOT MWSLOW
              MWUP MWDIODE MWSW} {
    set x [expr {[mos $name $x $row2] + $gap}]
    set row2_top [expr {max($row2_top, [lindex [extent [string tolower $name]] 3])}]
}

# MIM row on top, since no riser may cross a MIM. CATT sits over the pair,
# where SENSE starts, and CGATE over MSOURCE.
set row3 [expr {$row2_top + 2 * $gap}]
set x 0.0
foreach name {CATT1 CATT2 CGATE CN1 CN2 CWARM} {
    set x [expr {[mim $name $x $row3] + $gap}]
}

# Attenuator under the bus, its units lying along x and interdigitated with
# a dummy at each end. SENSE leaves at the left end, under the pair.
set y [expr {$bus_bottom - $gap}]
set x [expr {$stub + 1.0}]
foreach name {DUMMY_ATT1 RATT1 RATT2 RATT4 RATT3 DUMMY_ATT2} {
    set nets [expr {[string match DUMMY* $name] ? {RATT1 VSS VSS} : ""}]
    set y [expr {[strip $name $x $y $nets] - $res_gap}]
}
set attenuator_right [lindex [extent dummy_att2] 2]

# Ratio and warm-up rows under the attenuator, each interdigitated with a
# dummy at each end. The lower unit sits inside the row and its tap faces
# the bus, so FEEDBACK and WARM_TAP stay short.
set row4 [expr {$y - $gap}]
set x [expr {$stub + 8.0}]
foreach {row order} {
    RATIO  {RRATIO1 RRATIO2 RRATIO4 RRATIO3}
    WARM   {RWARM1 RWARM2 RWARM4 RWARM3}
} {
    set dummy [list [lindex $order 0] VSS VSS]
    foreach name [list DUMMY_${row}1 {*}$order DUMMY_${row}2] {
        set nets [expr {[string match DUMMY* $name] ? $dummy : ""}]
        set x [expr {[resistor $name $x $row4 $nets] + $res_gap}]
    }
    set x [expr {$x + $gap}]
}
resistor RGATE $x $row4

# ----------------------------------------------------------------------------
# bus and ports
# ----------------------------------------------------------------------------
route

set half [expr {$wide / 2.0}]
foreach net $tracks {
    lassign [dict get $track_x $net] a b
    set y [dict get $track_y $net]
    rect metal4 [expr {$a - $half}] [expr {$y - $half}] [expr {$b + $half}] [expr {$y + $half}]
}

set number 1
foreach net $ports {
    lassign [dict get $track_x $net] a b
    set y [dict get $track_y $net]
    box values [internal $a] [internal $y] [internal $a] [internal $y]
    label $net c metal4
    port make $number
    incr number
}

# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/nic_core.gds
quit -noprompt
