if {[info commands lay::mos] eq ""} {
    source [file join [file dirname [info script]] common.tcl]
}

namespace eval stage {
    variable width 10.0
    variable height $lay::row

    # diffusion left edges of the two rail columns, and the gate of cross-coupling column a
    variable rail_x {a 0.955 b 4.34}
    variable cross_x 7.9

    # fingers of every rail device
    variable fingers 5

    # lower diffusion edges in the cross coupling; the starving PMOS sits high, close to the pstarve bus
    variable cross_y [list ppair 6.92 npair 4.655 pstarve [expr {$height - 4.19}] nstarve 3.36]

    # starving devices of the cross coupling
    variable cross_w {pstarve 1.26 nstarve 0.84}

    # distances of a gate head from the diffusion edge: contact li near and far, poly near and far
    variable head {nfet {0.19 0.36 0.11 0.44} pfet {0.235 0.405 0.155 0.485}}

    # met2 tracks
    variable track [dict merge {a 5.4 b 6.6} $lay::bus]

    # rail column devices: cell, kind, finger width, lower diffusion edge, first metal on the even and on the
    # odd columns (a single mcon at the end of the strip where its wire leaves), side of the gate heads
    variable column {
        pstarve pfet 5.12 8.22  +10 -10 top
        pinv    pfet 1.5  6.25  -10 +10 bottom
        ninv    nfet 0.7  4.155 +10 -10 top
        nstarve nfet 2.4  1.285 -10 +10 bottom
    }
}

# A generator device placed with the lower-left corner of its diffusion at (x, y).
proc stage::device {kind cell params x y} {
    variable offset
    if {![info exists offset($cell)]} {
        set parent [cellname list self]
        select cell [lay::mos $kind $cell $params 0 0]
        delete
        load $cell -silent
        select top cell
        lassign [box values] x1 y1 x2 y2
        select area ndiff,ndiffc,nmos,pdiff,pdiffc,pmos
        lassign [select bbox] dx1 dy1
        select clear
        set offset($cell) [list [expr {($dx1 - ($x1 + $x2) / 2.0) / 200.0}] \
                               [expr {($dy1 - ($y1 + $y2) / 2.0) / 200.0}]]
        load $parent -silent
    }
    lassign $offset($cell) ox oy
    return [lay::mos $kind $cell $params [expr {$x - $ox}] [expr {$y - $oy}]]
}

# The same as lay::pin. Inside namespace lay, a bare label resolves to lay::label, and ::label reports an
# error after it has placed the label, so Magic's own command is named in full.
proc stage::pin {name layer x1 y1 x2 y2} {
    lay::rect $layer $x1 $y1 $x2 $y2
    magic::label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# A via1 for a vertical met1 strap landing on a horizontal met2 track: the wider enclosures run along each
# wire, where lay::via1 puts them across.
proc stage::via1 {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    box grow n -0.05um
    box grow s -0.05um
    box grow e 0.05um
    box grow w 0.05um
    paint m2
}

# A li row over the poly contacts of the heads on one side of the diffusion edge y, or centred on y.
proc stage::head_row {kind x1 x2 y side} {
    variable head
    lassign [dict get $head $kind] near far
    switch $side {
        top {set y [expr {$y + ($near + $far) / 2}]}
        bottom {set y [expr {$y - ($near + $far) / 2}]}
    }
    lay::rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    return $y
}

# The poly bar that joins the heads on one side of a multi-finger device.
proc stage::comb {kind x1 x2 y side} {
    variable head
    lassign [dict get $head $kind] - - near far
    if {$side eq "top"} {
        lay::rect poly $x1 [expr {$y + $near}] $x2 [expr {$y + $far}]
    } else {
        lay::rect poly $x1 [expr {$y - $far}] $x2 [expr {$y - $near}]
    }
}

# One rail: starving PMOS over the inverter PMOS, inverter NMOS over the starving NMOS, with every contact
# column shared top to bottom. The even columns carry the virtual rails and are tied across between the
# rows. The odd columns carry the supply and the output. Gates gather on the left edge.
proc stage::rail {name x} {
    variable column
    variable track
    variable fingers
    variable height
    set contact [list]
    set outer_columns [list]
    set inner_columns [list]
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend contact [expr {$x + 0.145 + 0.48 * $k}]
        lappend [expr {$k % 2 ? "outer_columns" : "inner_columns"}] $k
    }
    set first [expr {$x + 0.22}]
    set last [expr {$x + 0.48 * $fingers + 0.07}]
    set strap [expr {$x - 0.3}]
    set middle [lindex $contact 2]

    # DEVICES
    # min_allc 0 stops the generator from alternating the gate contacts between the two ends of the fingers.
    # All heads of a device then sit on the side where its gate wire leaves, joined by a poly bar.
    foreach {cell kind w y even odd side} $column {
        if {$side eq "top"} {
            set heads {topc 1 botc 0}
        } else {
            set heads {topc 0 botc 1}
        }
        stage::device $kind dline_stage_$cell [dict merge \
            [list w $w l 0.15 nf $fingers guard 0 viagate 0 viadrn $even viasrc $odd min_allc 0] $heads] $x $y
        set lower($cell) $y
        set upper($cell) [expr {$y + $w}]
        set edge [expr {$side eq "top" ? $upper($cell) : $lower($cell)}]
        stage::comb $kind $first $last $edge $side
        set bar($cell) [stage::head_row $kind $first $last $edge $side]
    }

    # SUPPLY AND VIRTUAL RAILS
    # Each strap reaches 0.2 into the diffusion, onto the mcon at the end of its contact strip.
    foreach cell {pstarve pinv ninv nstarve} {
        set inner($cell) [expr {$lower($cell) + 0.2}]
        set outer($cell) [expr {$upper($cell) - 0.2}]
    }
    foreach k $outer_columns {
        set c [lindex $contact $k]
        lay::rect m1 [expr {$c - 0.115}] $outer(pstarve) [expr {$c + 0.115}] [expr {$height - 0.6}]
        lay::rect m1 [expr {$c - 0.115}] 0.6 [expr {$c + 0.115}] $inner(nstarve)
    }
    foreach k $inner_columns {
        set c [lindex $contact $k]
        lay::rect m1 [expr {$c - 0.115}] $outer(pinv) [expr {$c + 0.115}] $inner(pstarve)
        lay::rect m1 [expr {$c - 0.115}] $outer(nstarve) [expr {$c + 0.115}] $inner(ninv)
    }
    set c0 [expr {[lindex $contact 0] - 0.115}]
    set c_end [expr {[lindex $contact end] + 0.115}]
    foreach {y1 y2} [list $upper(pinv) $lower(pstarve) $upper(nstarve) $lower(ninv)] {
        set y [expr {($y1 + $y2) / 2}]
        lay::rect m1 $c0 [expr {$y - 0.1}] $c_end [expr {$y + 0.1}]
    }

    # OUTPUT
    set out_y [dict get $track $name]
    foreach k $outer_columns {
        set c [lindex $contact $k]
        lay::rect m1 [expr {$c - 0.115}] $outer(ninv) [expr {$c + 0.115}] $inner(pinv)
        stage::via1 $c $out_y
    }

    # STARVING GATES
    foreach bus {pstarve nstarve} {
        set y [dict get $track $bus]
        lay::mcon $middle $bar($bus)
        lay::rect m1 [expr {$middle - 0.145}] [expr {min($y, $bar($bus))}] \
            [expr {$middle + 0.145}] [expr {max($y, $bar($bus))}]
        stage::via1 $middle $y
    }

    # INPUT
    set left [expr {$strap - 0.085}]
    foreach cell {ninv pinv} {
        stage::head_row [dict get {ninv nfet pinv pfet} $cell] $left $first $bar($cell) center
        lay::mcon $strap $bar($cell)
    }
    set y1 [expr {min($bar(ninv), $out_y - 0.18)}]
    set y2 [expr {max($bar(pinv), $out_y + 0.18)}]
    lay::rect m1 [expr {$strap - 0.145}] $y1 [expr {$strap + 0.145}] $y2
    stage::via1 $strap $out_y
    return [list in [expr {$strap + 0.18}] out [expr {[lindex $contact 1] - 0.18}]]
}

# Weak cross coupling, as two columns of single fingers: column a drives out_a from out_b, column b drives
# out_b from out_a. The gates of a column meet in poly between the P and N devices, and their contact sits
# on the other rail's track between the columns. The drains face outwards and the starved sources face
# each other, sharing one starving device on each side.
proc stage::cross {x} {
    variable height
    variable track
    variable cross_y
    variable cross_w
    dict with cross_y {}
    set pstarve_w [dict get $cross_w pstarve]
    set nstarve_w [dict get $cross_w nstarve]
    set a [dict get $track a]
    set b [dict get $track b]
    set pair {w 0.42 l 0.15 nf 1 guard 0 viagate 0}
    set middle [expr {$x + 0.5}]
    set ptop [expr {$ppair + 0.42}]
    set ntop [expr {$npair + 0.42}]

    # INVERTING COLUMNS
    foreach {gate side drain_track gate_track} [list $x -1 $a $b [expr {$x + 1.0}] 1 $b $a] {
        set left [expr {$gate - 0.365}]
        stage::device pfet dline_stage_pcross [dict merge $pair {topc 0}] $left $ppair
        stage::device nfet dline_stage_ncross [dict merge $pair {botc 0}] $left $npair
        set drain [expr {$gate + 0.22 * $side}]
        lay::rect m1 [expr {$drain - 0.115}] $npair [expr {$drain + 0.115}] $ptop
        stage::via1 $drain $drain_track
        lay::rect poly [expr {$gate - 0.075}] [expr {$ntop + 0.3}] \
            [expr {$gate + 0.075}] [expr {$ppair - 0.3}]
        if {$side < 0} {
            set y [stage::head_row pfet [expr {$gate - 0.165}] [expr {$middle + 0.085}] $ppair bottom]
        } else {
            set y [stage::head_row nfet [expr {$middle - 0.085}] [expr {$gate + 0.165}] $ntop top]
        }
        lay::mcon $middle $y
        stage::via1 $middle $gate_track
    }

    # STARVED SOURCES
    lay::rect m1 [expr {$x + 0.105}] $ppair [expr {$x + 0.895}] $ptop
    lay::rect m1 [expr {$x + 0.105}] $npair [expr {$x + 0.895}] $ntop
    stage::device pfet dline_stage_pcross_starve [list w $pstarve_w l 0.15 nf 1 guard 0 viagate 0 botc 0] \
        [expr {$middle - 0.145}] $pstarve
    stage::device nfet dline_stage_ncross_starve [list w $nstarve_w l 0.15 nf 1 guard 0 viagate 0 topc 0] \
        [expr {$middle - 0.145}] $nstarve
    set pstarve_top [expr {$pstarve + $pstarve_w}]
    set nstarve_top [expr {$nstarve + $nstarve_w}]
    lay::rect m1 [expr {$middle - 0.115}] $ptop [expr {$middle + 0.115}] $pstarve
    lay::rect m1 [expr {$middle - 0.115}] $nstarve_top [expr {$middle + 0.115}] $npair
    set source [expr {$middle + 0.44}]
    lay::rect m1 [expr {$source - 0.115}] $pstarve_top [expr {$source + 0.115}] [expr {$height - 0.6}]
    lay::rect m1 [expr {$source - 0.115}] 0.6 [expr {$source + 0.115}] $nstarve
    set gate [expr {$middle + 0.22}]
    set bus [expr {$middle - 0.2}]
    set p [stage::head_row pfet [expr {$bus - 0.085}] [expr {$gate + 0.165}] $pstarve_top top]
    set n [stage::head_row nfet [expr {$bus - 0.085}] [expr {$gate + 0.165}] $nstarve bottom]
    lay::mcon $bus $p
    lay::mcon $bus $n
    lay::rect m1 [expr {$bus - 0.115}] $p [expr {$bus + 0.115}] [dict get $track pstarve]
    lay::rect m1 [expr {$bus - 0.115}] [dict get $track nstarve] [expr {$bus + 0.115}] $n
    stage::via1 $bus [dict get $track pstarve]
    stage::via1 $bus [dict get $track nstarve]
}

# Taps along a rail: a contact row on the diffusion, with mcon up to the rail.
proc stage::taps {diffusion contact y inset} {
    variable width
    set x1 $inset
    set x2 [expr {$width - $inset}]
    lay::rect $diffusion $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    lay::rect li $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    lay::rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    lay::rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

proc stage::draw {} {
    variable width
    variable height
    variable rail_x
    variable cross_x
    variable track
    set parent [cellname list self]

    # A dline_stage.mag left in the working directory must not be read back, so the cell is made in memory.
    if {[lsearch -exact [cellname list allcells] dline_stage] < 0} {
        cellname create dline_stage
    }
    load dline_stage -silent
    box values -4000 -4000 4000 4000
    select area
    delete

    # WELL, RAILS AND TAPS
    # The well starts 0.25 below the row's 6.00, over the wells that the generator draws around the inverter
    # PMOS, which sits low in the row. Separate, those wells would stand too close to each other.
    lay::rect nwell 0 5.75 $width $height
    lay::rect m1 0 0 $width 0.6
    lay::rect m1 0 [expr {$height - 0.6}] $width $height
    # The taps stop 0.18 short of the cell edges, which keeps the n-tap inside the well and every implant
    # inside the cell.
    stage::taps psd psc 0.325 0.18
    stage::taps nsd nsc [expr {$height - 0.325}] 0.18

    # RAILS A AND B
    foreach {name x} $rail_x {
        set ends($name) [stage::rail $name $x]
    }
    stage::cross $cross_x

    # TRACKS
    # Each rail track is cut between the input strap and the first output column.
    foreach {name stub} {a 3.5 b 4.5} {
        set y [dict get $track $name]
        set out [expr {min([dict get $ends($name) out], $stub - 0.14)}]
        lay::rect m2 0 [expr {$y - 0.15}] [dict get $ends($name) in] [expr {$y + 0.15}]
        lay::rect m2 $out [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    foreach name {pstarve nstarve} {
        set y [dict get $track $name]
        lay::rect m2 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }

    # OUTPUT STUBS
    foreach {name x} {a 3.5 b 4.5} {
        set y [dict get $track $name]
        lay::via2 $x $y
        lay::rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $y
    }

    # PORTS
    set a [dict get $track a]
    set b [dict get $track b]
    stage::pin vss m1 0 0 $width 0.6
    stage::pin vreg m1 0 [expr {$height - 0.6}] $width $height
    stage::pin in_a m2 0 [expr {$a - 0.15}] 0.3 [expr {$a + 0.15}]
    stage::pin in_b m2 0 [expr {$b - 0.15}] 0.3 [expr {$b + 0.15}]
    stage::pin out_a m2 [expr {$width - 0.3}] [expr {$a - 0.15}] $width [expr {$a + 0.15}]
    stage::pin out_b m2 [expr {$width - 0.3}] [expr {$b - 0.15}] $width [expr {$b + 0.15}]
    foreach name {pstarve nstarve} {
        set y [dict get $track $name]
        stage::pin $name m2 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    }

    save dline_stage
    if {$parent ne "dline_stage" && [lsearch -exact [cellname list allcells] $parent] >= 0} {
        load $parent -silent
    }
}
