# Drawn analog blocks, placed from the kit's device generators.
#
# Every device is split into unit fingers that are placed in rows. Source and drain
# strips drop to metal2 tracks under their row, and each net that leaves a row runs
# on its own metal3 column at the left edge. Gates of a row that share one net are
# joined by a metal2 bar over the row.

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
    set below [dict get {via1 metal1 via2 metal2} $layer]
    set above [dict get {via1 metal2 via2 metal3} $layer]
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
    global columns reach taps x0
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
    foreach rail {vssa vdda} x [list $left $right] {
        set ys [lmap tap $taps {if {[lindex $tap 0] ne $rail} continue; lindex $tap 1}]
        if {$ys eq ""} continue
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        rect metal1 [expr {$x - 0.5}] [expr {$lo - 0.15}] [expr {$x + 0.5}] [expr {$hi + 0.15}]
        foreach tap $taps {
            lassign $tap net y edge
            if {$net ne $rail} continue
            if {$x < $x0} {
                rect metal1 $x [expr {$y - 0.15}] [expr {$x0 + 0.2}] [expr {$y + 0.15}]
            } else {
                rect metal1 [expr {$edge - 0.2}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
            }
        }
        pin $rail metal1 [expr {$x - 0.5}] [expr {$lo - 0.15}] [expr {$x + 0.5}] [expr {$hi + 0.15}]
    }
}

proc new_block {name nets} {
    global x0 gap columns reach taps tracks_at
    load $name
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
}

proc write_block {name} {
    select top cell
    port makeall
    writeall force
    gds write $name.gds
}

# Charge pump
#
# The DN and OFFSET sinks and their cascodes are interleaved ABBA in two rows, so
# the pair shares one centroid in both directions. Every array ends in a dummy.

proc pattern {order a b dummy} {
    set units [list $dummy]
    foreach c [split $order ""] { lappend units [expr {$c eq "A" ? $a : $b}] }
    lappend units $dummy
    return $units
}

new_block cp {bdn bos sdn sos aup sup vpump vidle nbias}
set y 0

set y [row pmos 5 4 $y [pattern [string repeat A 16] {pbias aup vdda} {} {vdda vdda vdda}] vdda pbias]
set y [row pmos 5 2 $y [pattern [string repeat A 16] {pcas sup aup} {} {vdda vdda vdda}] vdda pcas]
set y [row pmos 2 0.13 $y {{upb vpump sup} {up vidle sup}} vdda ""]

set y [expr {$y - 1.5}]
set y [row nmos 2 0.13 $y {{dn vpump sdn} {dnb vidle sdn} {off vpump sos} {offb vidle sos}} vssa ""]
set y [row nmos 5 2 $y [pattern ABBAABBAABBAABBAABBA {ncas sdn bdn} {ncas sos bos} {vssa vssa vssa}] vssa ncas]
set y [row nmos 5 10 $y [pattern ABBAABBAAB {nbias bdn vssa} {nbias bos vssa} {vssa vssa vssa}] vssa nbias]
set y [row nmos 5 10 $y [pattern BAABBAABBA {nbias bdn vssa} {nbias bos vssa} {vssa vssa vssa}] vssa nbias]

finish {vpump vidle}
write_block cp

quit -noprompt
