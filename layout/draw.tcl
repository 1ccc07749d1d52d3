# Drawn analog blocks, placed from the kit's device generators.
#
# Matched devices are split into unit fingers that are placed in rows. Source and
# drain strips drop to metal2 tracks under their row, and each net that leaves a
# row runs on its own metal3 column at the left edge. Gates of a row that share
# one net are joined by a metal2 bar over the row.
#
# Devices that need no matching are drawn whole, each one generator instance with
# its fingers. Their rows are routed on packed metal2 tracks over and under each
# row, with a short metal3 column near the terminals for a net that reaches more
# than one track.

cd [lindex $argv end]
units microns
drc off
snap internal

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y} {
    set below [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $layer]
    set above [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $layer]
    rect $below [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect $above [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# unit cells, one generator call for each size
proc unit {type w l {viagate 100}} {
    global units_made
    set key $type/$w/$l/$viagate
    if {![info exists units_made($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$type unit_tmp w $w l $l nf 1 guard 0 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate $viagate
        set units_made($key) [instance list celldef unit_tmp]
        select cell unit_tmp
        delete
    }
    return $units_made($key)
}

# One row of unit fingers. Each entry is {gate left right}. Strips of the rail
# net drop to the tap, the others to a metal2 track each. Returns the y of the
# row's lowest edge.
proc row {type w l top units rail bar} {
    global x0 gap columns tracks_at
    set cell [unit $type $w $l]
    set pitch [expr {$l + 0.68 + $gap}]
    set yc [expr {$top - $w / 2.0 - 0.9}]
    set dtop [expr {$yc + $w / 2.0 - 0.095}]
    set dbot [expr {$yc - $w / 2.0 - 0.095}]
    set strip [expr {$l / 2.0 + 0.19}]

    set nets {}
    foreach u $units {
        foreach net [lrange $u 1 2] {
            if {$net ne $rail && [lsearch $nets $net] < 0} { lappend nets $net }
        }
    }
    set track_y {}
    set k 0
    foreach net $nets {
        dict set track_y $net [expr {$dbot - 0.8 - 0.8 * $k}]
        incr k
    }
    set ytap [expr {$dbot - 0.8 - 0.8 * $k}]

    set x [expr {$x0 + $l / 2.0 + 0.34}]
    set first ""
    set last ""
    foreach u $units {
        lassign $u gate left right
        set this [expr {$gate eq $rail ? [unit $type $w $l 0] : $cell}]
        box [um $x] [um $yc] [um $x] [um $yc]
        getcell $this child 0 0

        foreach net [list $left $right] side {-1 1} {
            set xs [expr {$x + $side * $strip}]
            if {$net eq $rail} {
                rect metal1 [expr {$xs - 0.13}] $ytap [expr {$xs + 0.13}] [expr {$dbot + 0.1}]
            } else {
                set yt [dict get $track_y $net]
                rect metal1 [expr {$xs - 0.13}] [expr {$yt - 0.2}] [expr {$xs + 0.13}] [expr {$dbot + 0.1}]
                via via1 $xs $yt
                dict lappend tracks_at $net [list $xs $yt]
            }
        }

        if {$gate eq $rail} {
            # dummy: gate, drain and source on the rail
            rect metal1 [expr {$x - $strip - 0.13}] [expr {$dtop - 0.2}] [expr {$x + $strip + 0.13}] [expr {$dtop + 0.325}]
        } elseif {$gate eq $bar} {
            if {$first eq ""} { set first $x }
            set last $x
        } else {
            set half [expr {max($l / 2.0 - 0.11, 0.1)}]
            rect metal2 [expr {$x - $half}] [expr {$dtop + 0.075}] [expr {$x + $half}] [expr {$dtop + 1.0}]
            pin $gate metal2 [expr {$x - $half}] [expr {$dtop + 0.5}] [expr {$x + $half}] [expr {$dtop + 1.0}]
        }
        set x [expr {$x + $pitch}]
    }
    set right_edge [expr {$x - $pitch + $l / 2.0 + 0.34}]

    if {$bar ne ""} {
        set half [expr {$l / 2.0 - 0.11}]
        set left [expr {$first - $half}]
        if {[dict exists $columns $bar]} {
            set xc [dict get $columns $bar]
            set left [expr {$xc - 0.2}]
            via via2 $xc [expr {$dtop + 0.5}]
            column_reach $bar [expr {$dtop + 0.5}]
        }
        rect metal2 $left [expr {$dtop + 0.2}] [expr {$last + $half}] [expr {$dtop + 0.8}]
        rect metal2 [expr {$first - $half}] [expr {$dtop + 0.075}] [expr {$last + $half}] [expr {$dtop + 0.8}]
        pin $bar metal2 [expr {$first - $half}] [expr {$dtop + 0.075}] [expr {$first + $half}] [expr {$dtop + 0.8}]
    }

    # tracks run left to the net's column
    dict for {net yt} $track_y {
        set xs [lmap p [dict get $tracks_at $net] {lindex $p 0}]
        set xc [dict get $columns $net]
        rect metal2 [expr {$xc - 0.2}] [expr {$yt - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.2}]
        via via2 $xc $yt
        column_reach $net $yt
    }
    set tracks_at {}

    # substrate or well tap along the row
    set diff [expr {$type eq "nmos" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$type eq "nmos" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff $x0 [expr {$ytap - 0.15}] $right_edge [expr {$ytap + 0.15}]
    rect $cont [expr {$x0 + 0.07}] [expr {$ytap - 0.08}] [expr {$right_edge - 0.07}] [expr {$ytap + 0.08}]
    rect metal1 [expr {$x0 + 0.07}] [expr {$ytap - 0.15}] [expr {$right_edge - 0.07}] [expr {$ytap + 0.15}]
    global taps
    lappend taps [list $rail $ytap $right_edge]
    if {$type eq "pmos"} {
        rect nwell [expr {$x0 - 0.6}] [expr {$ytap - 0.6}] [expr {$right_edge + 0.6}] $top
    }

    return [expr {$ytap - 0.5}]
}

# One whole device across a row, in the manner of row. Its gate contacts carry
# a labelled metal2 pad. Returns the y of the row's lowest edge.
proc whole {type w l nf top gate drain source rail} {
    global x0 columns tracks_at
    lassign [device $type $w $l $nf] cell bounds gate_at strips
    lassign $bounds llx lly urx ury
    set xc [grid [expr {$x0 + 0.4 - $llx}]]
    set yc [grid [expr {$top - 1.5 - $ury}]]
    box [um $xc] [um $yc] [um $xc] [um $yc]
    getcell $cell child 0 0
    set bottom [expr {$yc + $lly}]

    set nets [lsearch -all -inline -not -exact [lsort -unique [list $drain $source]] $rail]
    set track_y {}
    set k 0
    foreach net $nets {
        dict set track_y $net [grid [expr {$bottom - 0.6 - 0.8 * $k}]]
        incr k
    }
    set ytap [grid [expr {$bottom - 0.6 - 0.8 * $k}]]

    set i 0
    foreach strip $strips {
        set net [expr {$i % 2 ? $source : $drain}]
        set xs [expr {$xc + [lindex $strip 0]}]
        set ys [expr {$yc + [lindex $strip 1]}]
        if {$net eq $rail} {
            rect metal1 [expr {$xs - 0.13}] $ytap [expr {$xs + 0.13}] $ys
        } else {
            set yt [dict get $track_y $net]
            rect metal1 [expr {$xs - 0.13}] [expr {$yt - 0.2}] [expr {$xs + 0.13}] $ys
            via via1 $xs $yt
            dict lappend tracks_at $net [list $xs $yt]
        }
        incr i
    }

    set xg [expr {$xc + [lindex $gate_at 0]}]
    set yg [expr {$yc + [lindex $gate_at 1]}]
    rect metal1 [expr {$xg - 0.13}] $yg [expr {$xg + 0.13}] [expr {$yg + 0.8}]
    via via1 $xg [expr {$yg + 0.6}]
    rect metal2 [expr {$xg - 0.2}] [expr {$yg + 0.4}] [expr {$xg + 0.6}] [expr {$yg + 0.8}]
    pin $gate metal2 [expr {$xg - 0.2}] [expr {$yg + 0.4}] [expr {$xg + 0.6}] [expr {$yg + 0.8}]

    dict for {net yt} $track_y {
        set xs [lmap p [dict get $tracks_at $net] {lindex $p 0}]
        set column [dict get $columns $net]
        rect metal2 [expr {$column - 0.2}] [expr {$yt - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.2}]
        via via2 $column $yt
        column_reach $net $yt
    }
    set tracks_at {}

    tap $type $ytap [expr {$xc + $urx + 0.4}] $rail $top
    return [expr {$ytap - 0.5}]
}

proc column_reach {net y} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] lo hi
        dict set reach $net [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    } else {
        dict set reach $net [list $y $y]
    }
}

# metal3 columns, then the rails on metal1 at either side
proc finish {ports} {
    global columns reach taps x0 rail_tracks
    dict for {net span} $reach {
        lassign $span lo hi
        set xc [dict get $columns $net]
        rect metal3 [expr {$xc - 0.2}] [expr {$lo - 0.2}] [expr {$xc + 0.2}] [expr {$hi + 0.2}]
        if {[lsearch $ports $net] >= 0} {
            pin $net metal3 [expr {$xc - 0.2}] [expr {$lo - 0.2}] [expr {$xc + 0.2}] [expr {$lo + 0.2}]
        }
    }
    set left [expr {[tcl::mathfunc::min {*}[dict values $columns]] - 1.6}]
    set right 0
    foreach tap $taps { set right [expr {max($right, [lindex $tap 2])}] }
    set right [expr {$right + 0.6}]
    rails $left $right
}

proc new_block {name nets} {
    global x0 gap columns reach taps tracks_at rail_tracks block rows keepout
    load $name
    set block $name
    set x0 0
    set gap 0.6
    set columns {}
    set k 0
    foreach net $nets {
        dict set columns $net [expr {-1.0 - 0.8 * $k}]
        incr k
    }
    set reach {}
    set taps {}
    set tracks_at {}
    set rail_tracks {}
    set rows {}
    set keepout {}
}

proc write_block {name} {
    select top cell
    port makeall
    writeall force
    gds write $name.gds
}

proc grid {value} { return [expr {round($value / 0.005) * 0.005}] }

# lower left corner of a label in the loaded cell
proc label_at {name} {
    box 1000um 1000um 1000um 1000um
    findlabel $name
    lassign [box values] x y
    if {$x == 1000} { error "no label $name" }
    return [list $x $y]
}

# One generator instance for each device, its fingers in one cell and its gate
# contact over or under it. Returns the cell, its box, its gate contact and its
# diffusion strips from the left, drain first. Every block calls the generators
# anew, because a resistor cell that an earlier block had written lost its pSD
# in the next block's GDS.
proc device {type w l nf {under 0}} {
    global devices_made block
    set key $block/$type/$w/$l/$nf/$under
    if {![info exists devices_made($key)]} {
        box 0 0 0 0
        set joined [expr {$nf > 1 ? {conn_gates 1} : {}}]
        magic::gencell sg13g2::sg13_lv_$type device_tmp w [expr {$w / double($nf)}] l $l nf $nf guard 0 \
            topc [expr {!$under}] botc $under viasrc 0 viadrn 0 viagate 0 {*}$joined
        set cell [instance list celldef device_tmp]
        select cell device_tmp
        delete
        load $cell
        select top cell
        set bounds [box values]
        set gate [label_at G]
        set first [label_at [expr {$nf > 1 ? "D0" : "D"}]]
        set second [label_at [expr {$nf > 1 ? "S1" : "S"}]]
        load $block
        set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend strips [list [grid [expr {[lindex $first 0] + $i * $pitch}]] [lindex $first 1]]
        }
        set devices_made($key) [list $cell $bounds $gate $strips]
    }
    return $devices_made($key)
}

proc tap {type ytap right_edge rail top} {
    global x0 taps
    set diff [expr {$type eq "nmos" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$type eq "nmos" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff $x0 [expr {$ytap - 0.15}] $right_edge [expr {$ytap + 0.15}]
    rect $cont [expr {$x0 + 0.07}] [expr {$ytap - 0.08}] [expr {$right_edge - 0.07}] [expr {$ytap + 0.08}]
    rect metal1 [expr {$x0 + 0.07}] [expr {$ytap - 0.15}] [expr {$right_edge - 0.07}] [expr {$ytap + 0.15}]
    lappend taps [list $rail $ytap $right_edge]
    if {$type eq "pmos"} {
        rect nwell [expr {$x0 - 0.6}] [expr {min($ytap - 0.6, $top)}] [expr {$right_edge + 0.6}] [expr {max($ytap + 0.6, $top)}]
    }
}

# Passive cells. Returns the cell, its box, and its upper and lower terminals
# on metal1.
proc passive {kind w l} {
    global passives_made block
    set key $block/$kind/$w/$l
    if {![info exists passives_made($key)]} {
        box 0 0 0 0
        if {$kind eq "rppd"} {
            magic::gencell sg13g2::rppd passive_tmp w $w l $l bar 0 guard 0 vias 0
        } else {
            magic::gencell sg13g2::cap_cmim passive_tmp w $w l $l
        }
        set cell [instance list celldef passive_tmp]
        select cell passive_tmp
        delete
        load $cell
        select top cell
        set bounds [box values]
        if {$kind eq "rppd"} {
            set upper [label_at R1]
            set lower [label_at R2]
        } else {
            lassign $bounds llx lly urx ury
            set upper [list 1.8 [expr {$ury + 1.5}]]
            set lower [list -0.6 [expr {$lly - 0.4}]]
            set bounds [list $llx [expr {$lly - 0.8}] $urx [expr {$ury + 2.4}]]
        }
        load $block
        set passives_made($key) [list $cell $bounds $upper $lower]
    }
    return $passives_made($key)
}

# The top plate goes up through TopVia1 beside the bottom plate, and both
# plates come down to metal1 on staggered vias.
proc feeds {xc yc yup ydown} {
    set yup [expr {$yc + $yup}]
    set ydown [expr {$yc + $ydown}]
    rect metal6 [expr {$xc - 0.9}] $yc [expr {$xc + 0.9}] [expr {$yup + 0.9}]
    rect metal5 [expr {$xc - 0.5}] [expr {$yup - 0.5}] [expr {$xc + 1.3}] [expr {$yup + 0.5}]
    rect via5 [expr {$xc - 0.31}] [expr {$yup - 0.31}] [expr {$xc + 0.31}] [expr {$yup + 0.31}]
    rect metal5 [expr {$xc - 1.8}] [expr {$ydown - 0.3}] [expr {$xc - 1.2}] [expr {$ydown + 0.7}]
    foreach layer {via4 via3 via2 via1} step {0 1 2 3} {
        via $layer [expr {$xc + 0.9 + 0.3 * $step}] $yup
        via $layer [expr {$xc - 1.5 + 0.3 * $step}] $ydown
    }
}

# Row items, each {cell orientation dx dy width bottom downs ups feed}. The
# cell's origin goes to (x + dx, gate line + dy), with x the item's left edge.
# Terminals {x y net} are measured the same way; ups rise to a track over the
# row and downs drop to one under it.
proc item {type spec} {
    if {[lindex $spec 0] eq "rppd"} {
        lassign $spec kind w l left right
        lassign [passive rppd $w $l] cell bounds up_at
        lassign $bounds llx lly urx ury
        set end [lindex $up_at 1]
        set dx $ury
        set dy [expr {0.2 - $urx}]
        # The bottom is set lower, to keep the row's tap off the resistor's pSD.
        return [list $cell 90 $dx $dy [expr {2 * $ury}] [expr {$dy - $urx - 1.0}] {} \
            [list [list [expr {$dx - $end}] $dy $left] [list [expr {$dx + $end}] $dy $right]] ""]
    }
    if {[lindex $spec 0] eq "cap_cmim"} {
        lassign $spec kind w l top bottom
        lassign [passive cap_cmim $w $l] cell bounds up_at down_at
        lassign $bounds llx lly urx ury
        set dx [expr {-$llx}]
        set dy [expr {0.2 - $ury}]
        lassign $up_at ux uy
        lassign $down_at bx by
        return [list $cell 0 $dx $dy [expr {$urx - $llx}] [expr {$lly + $dy}] \
            [list [list [expr {$bx + $dx}] [expr {$by + $dy}] $bottom]] \
            [list [list [expr {$ux + $dx}] [expr {$uy + $dy}] $top]] [list $uy $by]]
    }
    lassign $spec w l nf gate drain source under
    set under [expr {$under eq "under"}]
    lassign [device $type $w $l $nf $under] cell bounds gate_at strips
    lassign $bounds llx lly urx ury
    set dx [expr {-$llx}]
    set dy [expr {$under ? 0.15 - $ury : -[lindex $gate_at 1]}]
    set sides {}
    set i 0
    foreach strip $strips {
        lassign $strip sx sy
        lappend sides [list [expr {$sx + $dx}] [expr {$sy + $dy}] [expr {$i % 2 ? $source : $drain}]]
        incr i
    }
    set gates [list [list [expr {[lindex $gate_at 0] + $dx}] [expr {[lindex $gate_at 1] + $dy}] $gate]]
    if {$under} {
        return [list $cell 0 $dx $dy [expr {$urx - $llx}] [expr {$lly + $dy}] $gates $sides ""]
    }
    return [list $cell 0 $dx $dy [expr {$urx - $llx}] [expr {$lly + $dy}] $sides $gates ""]
}

# Places a row's items from the left and returns their x. The row's tap runs
# along its top or bottom side. Passives keep a wider gap, and a rppd lies
# along the row with both ends rising.
proc add_row {type rail side specs {start 0}} {
    global rows x0 keepout
    set x [expr {$x0 + 0.4 + $start}]
    set placed {}
    foreach spec $specs {
        set one [item $type $spec]
        set pad [expr {[lindex $spec 0] in {rppd cap_cmim} ? 0.6 : 0}]
        set x [grid [expr {$x + $pad}]]
        lappend placed [list $x {*}$one]
        if {[lindex $spec 0] eq "cap_cmim"} {
            lappend keepout [list [expr {$x - 0.6}] [expr {$x + [lindex $one 4] + 0.6}]]
        }
        set x [expr {$x + [lindex $one 4] + 0.6 + $pad}]
    }
    lappend rows [list $type $rail $placed [expr {$x - 0.2}] $side]
    return [lmap one $placed {lindex $one 0}]
}

# nearest x to target that keeps clear of the other columns and the capacitors
proc free_column {target} {
    global columns keepout
    for {set k 0} {$k < 4000} {incr k} {
        set x [grid [expr {$target + ($k % 2 ? 1 : -1) * 0.05 * (($k + 1) / 2)}]]
        set clear 1
        dict for {net xc} $columns {
            if {abs($x - $xc) < 0.8} { set clear 0 }
        }
        foreach range $keepout {
            if {$x > [lindex $range 0] - 0.3 && $x < [lindex $range 1] + 0.3} { set clear 0 }
        }
        if {$clear} { return $x }
    }
    error "no room for a column near $target"
}

# Routes the rows. A net that is in one channel (the tracks over or under one
# row) stays on one metal2 track there; a net in more channels also gets a
# metal3 column near its terminals. Tracks of one channel are packed from the
# left, so nets that do not overlap share a track.
proc route {ports} {
    global rows columns reach x0 taps rail_tracks

    # terminals of a rail on the tap's side drop to the tap, all others go to a track
    set users {}
    set r 0
    foreach row $rows {
        lassign $row type rail placed edge side
        foreach one $placed {
            lassign $one x cell orientation dx dy width bottom downs ups
            foreach channel {down up} terminals [list $downs $ups] {
                foreach terminal $terminals {
                    lassign $terminal tx ty net
                    if {$net eq $rail && $side eq [dict get {down bottom up top} $channel]} continue
                    dict lappend users $net [list "$r $channel" [expr {$x + $tx}]]
                }
            }
        }
        incr r
    }

    set columns {}
    dict for {net list} $users {
        if {$net in {vdda vssa}} continue
        if {[llength [lsort -unique [lmap u $list {lindex $u 0}]]] < 2} continue
        set xs [lmap u $list {lindex $u 1}]
        dict set columns $net [free_column [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
    }

    # track intervals, packed from the left in each channel
    set spans {}
    dict for {net list} $users {
        foreach channel [lsort -unique [lmap u $list {lindex $u 0}]] {
            set xs [lmap u $list {if {[lindex $u 0] ne $channel} continue; lindex $u 1}]
            if {[dict exists $columns $net]} { lappend xs [dict get $columns $net] }
            set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            if {$net eq "vssa"} { set lo -1e6 }
            if {$net eq "vdda"} { set hi 1e6 }
            dict lappend spans $channel [list $lo $hi $net]
        }
    }
    set slot {}
    set count {}
    dict for {channel list} $spans {
        set ends {}
        foreach span [lsort -real -index 0 $list] {
            lassign $span lo hi net
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] + 0.4 > $lo} { incr k }
            if {$k == [llength $ends]} { lappend ends $hi } else { lset ends $k $hi }
            dict set slot "$channel $net" $k
        }
        dict set count $channel [llength $ends]
    }

    # rows from the top down
    set top 0
    set last ""
    set reach {}
    set track_y {}
    set pads {}
    set right 0
    set r 0
    foreach row $rows {
        lassign $row type rail placed edge side
        set right [expr {max($right, $edge)}]
        if {$last ne "" && $last ne $type} { set top [expr {$top - 1.2}] }
        set last $type
        set row_top $top
        if {$side eq "top"} {
            set ytap [expr {$top - 0.5}]
            set top [expr {$top - 1.0}]
        }
        set above [expr {[dict exists $count "$r up"] ? [dict get $count "$r up"] : 0}]
        set below [expr {[dict exists $count "$r down"] ? [dict get $count "$r down"] : 0}]
        set yline [grid [expr {$top - 0.7 - 0.8 * $above}]]
        set bottom $yline
        foreach one $placed {
            set bottom [expr {min($bottom, $yline + [lindex $one 6])}]
        }
        set bottom [grid $bottom]
        set floor [expr {$bottom - 0.6 - 0.8 * $below}]
        if {$side eq "bottom"} { set ytap $floor }

        foreach one $placed {
            lassign $one x cell orientation dx dy width low downs ups feed
            set xc [expr {$x + $dx}]
            set yc [expr {$yline + $dy}]
            box [um $xc] [um $yc] [um $xc] [um $yc]
            if {$orientation eq "0"} {
                getcell $cell child 0 0
            } else {
                getcell $cell $orientation child 0 0
            }
            if {$feed ne ""} { feeds $xc $yc {*}$feed }
            foreach channel {down up} terminals [list $downs $ups] {
                foreach terminal $terminals {
                    lassign $terminal tx ty net
                    set xt [expr {$x + $tx}]
                    set yt [expr {$yline + $ty}]
                    if {$net eq $rail && $side eq [dict get {down bottom up top} $channel]} {
                        rect metal1 [expr {$xt - 0.09}] [expr {min($yt, $ytap)}] [expr {$xt + 0.09}] [expr {max($yt, $ytap)}]
                        continue
                    }
                    set k [dict get $slot "$r $channel $net"]
                    if {$channel eq "up"} {
                        set yk [expr {$yline + 0.7 + 0.8 * $k}]
                        rect metal1 [expr {$xt - 0.09}] $yt [expr {$xt + 0.09}] [expr {$yk + 0.2}]
                    } else {
                        set yk [expr {$bottom - 0.6 - 0.8 * $k}]
                        rect metal1 [expr {$xt - 0.09}] [expr {$yk - 0.2}] [expr {$xt + 0.09}] $yt
                    }
                    via via1 $xt $yk
                    dict set track_y "$r $channel $net" $yk
                    dict lappend pads "$r $channel $net" $xt
                }
            }
        }
        tap $type $ytap $edge $rail [expr {$side eq "top" ? $floor - 0.2 : $row_top}]
        set top [expr {$side eq "top" ? $floor - 0.2 : $floor - 0.5}]
        incr r
    }

    # tracks, columns and rails
    set left [expr {$x0 - 1.0}]
    set right [expr {$right + 0.6}]
    set labelled {}
    dict for {channel list} $spans {
        foreach span $list {
            lassign $span lo hi net
            set yt [dict get $track_y "$channel $net"]
            if {$net in {vdda vssa}} {
                lappend rail_tracks [list $net $yt [expr {$net eq "vssa" ? $hi - 0.2 : $lo + 0.2}]]
                continue
            }
            rect metal2 [expr {$lo + 0.1}] [expr {$yt - 0.1}] [expr {$hi - 0.1}] [expr {$yt + 0.1}]

            # via pads closer than a notch are joined at full width
            set xs [dict get $pads "$channel $net"]
            if {[dict exists $columns $net]} { lappend xs [dict get $columns $net] }
            set xs [lsort -real $xs]
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
                if {$b - $a < 0.6} {
                    rect metal2 $a [expr {$yt - 0.18}] $b [expr {$yt + 0.18}]
                }
            }
            if {[dict exists $columns $net]} {
                via via2 [dict get $columns $net] $yt
                column_reach $net $yt
            } elseif {$net in $ports && $net ni $labelled} {
                pin $net metal2 [expr {$lo + 0.1}] [expr {$yt - 0.1}] [expr {$lo + 0.5}] [expr {$yt + 0.1}]
                lappend labelled $net
            }
        }
    }
    dict for {net span} $reach {
        lassign $span lo hi
        set xc [dict get $columns $net]
        rect metal3 [expr {$xc - 0.1}] [expr {$lo - 0.18}] [expr {$xc + 0.1}] [expr {$hi + 0.18}]
        if {$net in $ports} {
            pin $net metal3 [expr {$xc - 0.1}] [expr {$lo - 0.18}] [expr {$xc + 0.1}] [expr {$lo + 0.18}]
        }
    }
    rails $left $right
}

proc rails {left right} {
    global taps rail_tracks x0
    foreach rail {vssa vdda} x [list $left $right] {
        set ys [lmap tap $taps {if {[lindex $tap 0] ne $rail} continue; lindex $tap 1}]
        foreach track $rail_tracks {
            lassign $track net y far
            if {$net ne $rail} continue
            lappend ys $y
            rect metal2 [expr {min($x, $far) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $far) + 0.2}] [expr {$y + 0.2}]
            via via1 $x $y
        }
        if {$ys eq ""} continue
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        rect metal1 [expr {$x - 0.5}] [expr {$lo - 0.2}] [expr {$x + 0.5}] [expr {$hi + 0.2}]
        foreach tap $taps {
            lassign $tap net y edge
            if {$net ne $rail} continue
            if {$x < $edge} {
                rect metal1 $x [expr {$y - 0.15}] [expr {$x0 + 0.2}] [expr {$y + 0.15}]
            } else {
                rect metal1 [expr {$edge - 0.2}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
            }
        }
        pin $rail metal1 [expr {$x - 0.5}] [expr {$lo - 0.2}] [expr {$x + 0.5}] [expr {$hi + 0.2}]
    }
}

# Charge pump
#
# The DN and OFFSET sinks and their cascodes are interleaved ABBA in two rows, so
# the pair shares one centroid in both directions. Every array ends in a dummy.
# The UP cascode is matched to nothing in the pump and is one whole device.

proc pattern {order a b dummy} {
    set units [list $dummy]
    foreach c [split $order ""] { lappend units [expr {$c eq "A" ? $a : $b}] }
    lappend units $dummy
    return $units
}

new_block cp {bdn bos sdn sos aup sup vpump vidle nbias}
set y 0

set y [row pmos 5 4 $y [pattern [string repeat A 16] {pbias aup vdda} {} {vdda vdda vdda}] vdda pbias]
set y [whole pmos 80 2 16 $y pcas sup aup vdda]
set y [row pmos 2 0.13 $y {{upb vpump sup} {up vidle sup}} vdda ""]

set y [expr {$y - 1.5}]
set y [row nmos 2 0.13 $y {{dn vpump sdn} {dnb vidle sdn} {off vpump sos} {offb vidle sos}} vssa ""]
set y [row nmos 5 2 $y [pattern ABBAABBAABBAABBAABBA {ncas sdn bdn} {ncas sos bos} {vssa vssa vssa}] vssa ncas]
set y [row nmos 5 10 $y [pattern ABBAABBAAB {nbias bdn vssa} {nbias bos vssa} {vssa vssa vssa}] vssa nbias]
set y [row nmos 5 10 $y [pattern BAABBAABBA {nbias bdn vssa} {nbias bos vssa} {vssa vssa vssa}] vssa nbias]

finish {vpump vidle}
write_block cp

# PFD
#
# Nothing in it is matched, so every device is one generator instance with its
# fingers. The UP and DN halves share the rows with the reset gate.
#
# The reset delay grows by about 4 ps for each fF on the delay node, and by about
# 1.4 and 0.9 ps for each fF on rst and rstx (ss_cold, -40 C), so these nets are
# kept short.
# The pmos row is turned, with its gates facing the nmos row, and the reset
# devices that drive rst and read the delay node are turned the other way, so
# that rst stays between the two rows and the delay node next to the RC row.

new_block pfd {}

add_row pmos vdda top {
    {0.15 2 1 ub ua vdda under} {0.15 1 1 up ub vdda under} {2 0.13 1 vssa upb ub under}
    {8 0.13 2 ub vdda up under} {18 0.13 4 ua vdda ub under} {2 0.13 1 up rstx vdda under}
    {1 0.13 1 ref ua ua1 under} {1 0.13 1 rst ua1 vdda under} {4 0.13 1 rstx rst vdda}
    {2 0.13 1 rst_n rst vdda} {1 0.13 1 rst da1 vdda under} {1 0.13 1 div da da1 under}
    {2 0.13 1 dn rstx vdda under} {18 0.13 4 da vdda db under} {8 0.13 2 db vdda dn under}
    {2 0.13 1 vssa dnb db under} {0.15 1 1 dn db vdda under} {0.15 2 1 db da vdda under}
}
set at [add_row nmos vssa bottom {
    {0.15 2 1 ub ua vssa} {0.15 1 1 up ub vssa} {1 0.13 1 vdda upb ub} {5 0.13 2 ub vssa up}
    {6 0.13 2 ref ub un} {6 0.13 2 ua un vssa} {6 0.13 2 up rn rstx under}
    {6 0.13 2 dn vssa rn under} {8 0.13 2 rst_n vssa rm under} {8 0.13 2 rst vssa ua}
    {8 0.13 2 rdly rm rst under} {8 0.13 2 rst vssa da} {6 0.13 2 da dn1 vssa}
    {6 0.13 2 div db dn1} {5 0.13 2 db vssa dn} {1 0.13 1 vdda dnb db} {0.15 1 1 dn db vssa}
    {0.15 2 1 db da vssa}
}]
add_row nmos vssa bottom {{rppd 0.5 18 rstx rdly} {cap_cmim 4 4 rdly vssa}} [expr {[lindex $at 10] - 19.5}]
route {ref div rst_n up upb dn dnb}
write_block pfd

# Idle follower
#
# Both input pairs, the pmos loads and the bias mirror are interleaved ABBA in
# unit fingers, and the two nmos mirrors sit side by side. They have no dummies,
# because every finger is a device of its own in the extraction anyway. The
# output device is one instance. The Miller capacitor and the resistors take
# rows of their own.

proc interleave {order a b} {
    lmap c [split $order ""] {expr {$c eq "A" ? $a : $b}}
}

new_block idlebuf {}

add_row pmos vdda top [list \
    {*}[interleave ABBA {5 4 1 ib_buf ib_buf vdda under} {5 4 1 ib_buf sp vdda under}] \
    {*}[interleave ABBAABBA {5 2 1 vfb dpf sp under} {5 2 1 vpump dpp sp under}]]
add_row pmos vdda top [list \
    {*}[interleave ABBAABBA {5 2 1 sum sum vdda under} {5 2 1 sum drive vdda under}] \
    {40 0.5 8 drive vidle vdda under}]
add_row nmos vssa bottom [list \
    {5 2 1 dpf dpf vssa} {5 2 1 dpf drive vssa} \
    {*}[interleave ABBAABBA {5 2 1 vfb sum sn} {5 2 1 vpump drive sn}] \
    {5 2 1 dpp sum vssa} {5 2 1 dpp dpp vssa}]
add_row nmos vssa bottom {{rppd 0.5 40 sn vssa}}
add_row nmos vssa bottom {{rppd 0.5 24 vidle vssa} {rppd 0.5 14 zc vidle}}
add_row nmos vssa bottom {{cap_cmim 24 24 drive zc}}
route {vpump vfb vidle ib_buf}
write_block idlebuf

quit -noprompt
