source [file join [file dirname [file normalize [info script]]] common.tcl]

# ROW CELL FRAME AND HELPERS
namespace eval control {
    variable widths [dict create]

    # N mirror of the control: total width (um) and fingers of XMSUM and XMCOPY, their gate length, and the
    # width of XMSSW and XMCSW
    variable mirror {sum_w 8 sum_nf 2 copy_w 13 copy_nf 4 mirror_l 0.35 switch_w 4}
}

# Rails, well, and taps under the rails at the heights the stage uses. The taps stop 0.27 short of each
# edge, so they keep the diffusion spacing to a neighbour's tap whether that one reaches the edge or not.
proc control::frame {width} {
    set top $lay::row
    lay::rect metal1 0 0 $width 0.6
    lay::rect metal1 0 [expr {$top - 0.6}] $width $top
    lay::rect nwell 0 6.0 $width $top
    foreach {diffusion contact y inset} [list psubdiff psc 0.325 0.27 nsubdiff nsc [expr {$top - 0.325}] 0.27] {
        set x1 $inset
        set x2 [expr {$width - $inset}]
        lay::rect $diffusion $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
        lay::rect locali $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
        lay::rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
        lay::rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    }
}

# The supply ports over the rails, and the height where a strap from a P device ends in the vreg rail.
proc control::supply_ports {width} {
    lay::pin vss metal1 0 0 $width 0.6
    lay::pin vreg metal1 0 [expr {$lay::row - 0.6}] $width $lay::row
}
proc control::vreg_in {} {
    return [expr {$lay::row - 0.5}]
}

# Gate rectangle (in internal units, cell coordinates; with several fingers the box around all gates), bounding
# box, and the x centres of the diffusion contacts, left to right, of a saved device cell. The gate layer is
# nmos or pmos, or one with its threshold flavour, as pmoslvt.
proc control::device_boxes {cellname} {
    set gate {}
    set box {}
    set contacts {}
    set section ""
    set file [::open $cellname.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {$section eq "checkpaint" || ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            continue
        }
        if {[regexp {^[np]mos(lvt|hvt|mvt)?$} $section]} {
            set gate [control::union $gate [list $x1 $y1 $x2 $y2]]
        }
        if {$section eq "ndiffc" || $section eq "pdiffc"} {
            lappend contacts [expr {($x1 + $x2) / 2.0}]
        }
        set box [control::union $box [list $x1 $y1 $x2 $y2]]
    }
    ::close $file
    return [list $gate $box [lsort -real -unique $contacts]]
}

# The box around two boxes, either of which may be empty.
proc control::union {a b} {
    if {$a eq {}} {
        return $b
    }
    if {$b eq {}} {
        return $a
    }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# A device with the centre of its gate (of all its gates, with several fingers) at x and the lower end of its
# channel at y. w is the total width, in nf equal fingers. heads: top or bottom, the side of the gate contacts
# (all on that side), or none.
# orient 90 turns the gate horizontal (contact on the right), and y is then the centre of the gate and x the
# left end of the channel. kind: nfet, pfet or pfet_lvt (lay::device_name). Upright (orient 0), returns the x
# centres of the source and drain strips, left to right; turned, an empty list.
proc control::device {kind w l heads x y {orient 0} {nf 1}} {
    if {$heads ni {top bottom none}} {
        error "control::device: heads $heads is not top, bottom or none"
    }
    set top [expr {$heads eq "top"}]
    set finger [expr {$w / double($nf)}]
    set name [format "left_%s_w%d_l%d_%s" $kind [expr {round($finger * 100)}] [expr {round($l * 100)}] $heads]
    if {$nf > 1} {
        append name _nf$nf
    }
    set params [dict create w $finger l $l nf $nf guard 0 topc $top botc [expr {$heads eq "bottom"}] min_allc 0]
    if {$l > 1} {
        # a narrow gate contact leaves room for the source and drain wires to pass it
        dict set params polycov 25
        dict set params viagate 25
    }
    set instance [lay::mos $kind $name $params 0 0 $orient]

    # offset of the gate centre from the centre of the bounding box, internal units
    lassign [control::device_boxes $name] gate box contacts
    lassign $gate gx1 gy1 gx2 gy2
    lassign $box bx1 by1 bx2 by2
    set dx [expr {($gx1 + $gx2 - $bx1 - $bx2) / 2.0}]
    set dy [expr {($gy1 + $gy2 - $by1 - $by2) / 2.0}]
    if {$orient eq "90"} {
        set cx [expr {$x + $finger / 2.0}]
        set cy $y
        lassign [list $dy [expr {-$dx}]] dx dy
    } else {
        set cx $x
        set cy [expr {$y + $finger / 2.0}]
    }

    select cell $instance
    lassign [box values] px1 py1 px2 py2
    move e [expr {round($cx * 200 - ($px1 + $px2) / 2.0 - $dx)}]i
    move n [expr {round($cy * 200 - ($py1 + $py2) / 2.0 - $dy)}]i
    select clear

    set strips {}
    if {$orient eq "0"} {
        foreach c $contacts {
            lappend strips [expr {round(($cx * 200 + $c - ($gx1 + $gx2) / 2.0)) / 200.0}]
        }
    }
    return $strips
}

# Every other item of a list, from index first.
proc control::alternate {items first} {
    set picked {}
    for {set k $first} {$k < [llength $items]} {incr k 2} {
        lappend picked [lindex $items $k]
    }
    return $picked
}

# Via1 with the first metal long in y and the second long in x (the kit's own is the other way round).
proc control::via1_turned {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    paint via1
    box [expr {$x - 0.13}]um [expr {$y - 0.18}]um [expr {$x + 0.13}]um [expr {$y + 0.18}]um
    paint metal1
    box [expr {$x - 0.18}]um [expr {$y - 0.13}]um [expr {$x + 0.18}]um [expr {$y + 0.13}]um
    paint metal2
}

# A met3 stub from y down to the bottom edge, labelled as a port.
proc control::stub {name x y} {
    lay::via2 $x $y
    lay::pin $name metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$y + 0.165}]
}

# Vertical and horizontal wires by centre line and width.
proc control::vwire {layer x y1 y2 {width 0.23}} {
    lay::rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}
proc control::hwire {layer y x1 x2 {width 0.23}} {
    lay::rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# Open a cell empty, and return the name of the cell to go back to. A cell already in memory, or read from
# an old .mag in the working folder, is cleared first, so that a second run does not draw every device twice.
proc control::start {name} {
    set parent [cellname list self]
    load $name -silent
    box values -100000 -100000 100000 100000
    select area
    delete
    select clear
    return $parent
}
proc control::finish {name parent} {
    select clear
    save $name
    load $parent -silent
}

# Columns of the control that set its width, for a gate length min_l of XMMIN and XMMINN: the first and last
# strips of XMSUM, XMCOPY and the long devices, the pitch of the mirror's strips, the centre of the long gate, the
# vreg wire to it and XMPOFF's gate, and the least width of the cell.
# The kit's generator steps its fingers by the gate length and one contacted strip. The first strip of XMSUM,
# with the via of its strap, keeps met1 spacing from the vreg wire; XMCOPY keeps diffusion spacing from XMSUM.
# The long devices start where they keep diffusion spacing from XMPOFF; their gate centre stays on the 5 nm grid
# for a gate length on the 10 nm grid. The last diffusion edge lies 0.4 um inside the cell edge: the neighbour's
# diffusion may start 0.135 from it.
proc control::columns {min_l} {
    variable mirror
    dict with mirror {}
    set poff 9.265
    set vreg_x 10.19
    set pitch [expr {$mirror_l + 0.29}]
    set sum_first [expr {$vreg_x + 0.38}]
    set sum_last [expr {$sum_first + $sum_nf * $pitch}]
    set copy_first [expr {$sum_last + 0.56}]
    set copy_last [expr {$copy_first + $copy_nf * $pitch}]
    set long_first [expr {$poff + 0.78}]
    set long_gate [expr {$long_first + 0.145 + $min_l / 2.0}]
    set long_last [expr {$long_first + 0.29 + $min_l}]
    set least_width [expr {max(11.66, ceil(($copy_last + 0.145 + 0.4) * 100 - 1e-6) / 100.0,
                               ceil(($long_last + 0.145 + 0.4) * 100 - 1e-6) / 100.0)}]
    return [dict create pitch $pitch sum_first $sum_first sum_last $sum_last copy_first $copy_first \
                copy_last $copy_last long_first $long_first long_gate $long_gate long_last $long_last \
                poff $poff vreg_x $vreg_x least_width $least_width]
}

# V-TO-I CONTROL
# Devices are single fingers but for the N branch's mirror and the P replica XMPD. N gates have their contacts
# on top and P gates below, so the gate wiring runs in the middle of the cell, on met1 and on one met2 lane
# between the a and b tracks. Crossings of enable and disable go on met3. XMPD, a diode, has its gate contacts
# on top, where its drain leaves for the pstarve bus.
# The mirror (XMSUM and XMCOPY, low-threshold, several fingers each) sits at the right end, with the tops of
# its fingers at p_top and its gate contacts on top. Fingers longer than the P half allows take the well down
# past the row's middle. The finger widths move the lower ends of the fingers. Its sources, its drain and the
# sources of the switches (one finger of switch_w each) meet on met2 straps across the P
# half, at heights that every finger of 2 um or more reaches.
# The long devices on vreg, XMMINN over XMMIN, share one gate of length min_l in the N half under the mirror,
# with its contact on top. The cell's width follows the mirror's finger counts, or min_l where that reaches
# further; width, if given, is the least width, so that both controls of a pair can be drawn alike.
proc control::draw {name ctl_w min_w {min_l 2} {width 0} {copy_width ""}} {
    variable widths
    variable mirror
    set parent [control::start $name]
    dict with mirror {}
    if {$copy_width ne ""} {
        set copy_w $copy_width
    }
    set columns [control::columns $min_l]
    dict with columns {}

    set n_top 5.1
    set p_bottom 6.6
    set p_top 10.75
    set lane 5.83

    # gate centres
    set en 3.415
    set nsw 4.415
    set nd 5.415
    set ctl 7.34
    set soff 1.855
    set ssw 3.415
    set csw 4.415
    set noff 6.415
    set psw 7.415
    set pd 8.675                        ;# the middle of XMPD's two gates
    set pd_w 7.6
    set pd_nf 2
    set vreg_in [control::vreg_in]
    set pstarve_y [dict get $lay::bus pstarve]

    # Mirror fingers, equal, rounded to 10 nm so that the ends of each finger stay on the grid.
    set sum_f [expr {round($sum_w / double($sum_nf) * 100) / 100.0}]
    set copy_f [expr {round($copy_w / double($copy_nf) * 100) / 100.0}]
    set sum [expr {($sum_first + $sum_last) / 2.0}]
    set copy [expr {($copy_first + $copy_last) / 2.0}]
    # straps, met2: nstarve, c_source and s_source
    set strap_n 8.95
    set strap_c 9.45
    set strap_s 9.95
    foreach {device f} [list XMSUM $sum_f XMCOPY $copy_f] {
        if {$p_top - $f > $strap_n - 0.18} {
            error "control::draw: a finger of $device ($f um) does not reach the strap at $strap_n um; at least [expr {$p_top - $strap_n + 0.18}] um"
        }
        if {$p_top - $f - 0.18 < $n_top + 0.34} {
            error "control::draw: a finger of $device ($f um) takes the well within 0.34 um of the N devices"
        }
    }

    # third-size branch, rounded to 10 nm so that the gate centre stays on the grid
    set ctl_n [expr {round($ctl_w / 3.0 * 100) / 100.0}]
    set min_n [expr {round($min_w / 3.0 * 100) / 100.0}]
    set ctln_top 3.82
    set ctln_bottom [expr {$ctln_top - $ctl_n}]
    set vctrl_y [expr {$ctln_top + 0.275}]

    # Long devices: XMMINN's top at n_top, XMMIN 0.3 below it. Their strips: sink_n over pstarve on the left,
    # sum_n over sink on the right.
    set minn_bottom [expr {$n_top - $min_n}]
    set min_top [expr {$minn_bottom - 0.3}]
    set min_bottom [expr {$min_top - $min_w}]
    # Heights of the sink bus and of the pstarve link from XMCTL, both on XMCTL and on XMMIN, 0.4 apart, and of
    # the sink_n link to XMMINN. The sink bus passes under the vctrl via on XMCTL.
    set sink_y [expr {max(3.0, $n_top - $ctl_w + 0.18, $min_bottom + 0.18)}]
    set link_y [expr {max(3.65, $sink_y + 0.4)}]
    set sink_n_y 4.85
    if {$min_l < 2 || $link_y > $min_top - 0.18 || $sink_y > $vctrl_y - 0.4 \
            || $minn_bottom > $sink_n_y - 0.18 || $ctln_bottom < 1.78} {
        error "control::draw: ctl_w $ctl_w, min_w $min_w or min_l $min_l is out of the range drawn here"
    }

    set width [expr {max($width, $least_width)}]
    dict set widths $name $width

    control::frame $width

    # N BRANCH
    control::device nfet 2 0.15 top 0.25 1.14 90                        ;# XMENN
    control::device nfet $ctl_n 2 top 1.49 $ctln_bottom                  ;# XMCTLN
    control::device nfet 4 0.15 top $en [expr {$n_top - 4}]             ;# XMEN
    control::device nfet 2 0.15 top $nsw [expr {$n_top - 2}]            ;# XMNSW
    control::device nfet 2.4 0.15 top $nd [expr {$n_top - 2.4}]         ;# XMND

    # P BRANCH CONTROL
    control::device nfet $ctl_w 2 top $ctl [expr {$n_top - $ctl_w}]      ;# XMCTL
    control::device nfet 0.42 0.15 top $poff [expr {$n_top - 0.42}]     ;# XMPOFF

    # LONG DEVICES
    # The generator's gate ends stop 0.13 short of the gap between the two, which a poly bar closes.
    control::device nfet $min_n $min_l top $long_gate $minn_bottom       ;# XMMINN
    control::device nfet $min_w $min_l none $long_gate $min_bottom       ;# XMMIN
    lay::rect poly [expr {$long_gate - $min_l / 2.0}] $min_top [expr {$long_gate + $min_l / 2.0}] $minn_bottom

    # P DEVICES
    control::device pfet 0.42 0.15 bottom $soff $p_bottom                ;# XMSOFF
    control::device pfet $switch_w 0.15 bottom $ssw $p_bottom            ;# XMSSW
    control::device pfet $switch_w 0.15 bottom $csw $p_bottom            ;# XMCSW
    control::device pfet 0.84 0.15 bottom $noff $p_bottom                ;# XMNOFF
    control::device pfet 4 0.15 bottom $psw $p_bottom                    ;# XMPSW
    set pd_strips [control::device pfet $pd_w 0.15 top $pd 6.26 0 $pd_nf]  ;# XMPD

    # VSS AND VREG
    lay::rect metal1 0.3 0.5 2.2 0.9
    control::vwire metal1 [expr {$en - 0.22}] 0.3 [expr {$n_top - 4}]
    control::vwire metal1 [expr {$nsw - 0.22}] 0.3 [expr {$n_top - 2}]
    control::vwire metal1 [expr {$poff + 0.22}] 0.3 [expr {$n_top - 0.42}]
    foreach x [list [expr {$soff - 0.22}] [expr {$ssw + 0.22}] [expr {$csw - 0.22}] \
                   [expr {$noff + 0.22}] [expr {$psw - 0.22}]] {
        control::vwire metal1 $x $p_bottom $vreg_in
    }

    # vreg down to the gate contact of XMMINN and XMMIN, on a bar over the contact
    control::vwire metal1 $vreg_x [expr {$n_top + 0.16}] $vreg_in 0.2
    lay::rect metal1 [expr {$vreg_x - 0.1}] [expr {$n_top + 0.16}] [expr {$long_gate + 0.1}] [expr {$n_top + 0.39}]

    # SUM_N
    control::vwire metal1 0.345 1.245 $n_top
    control::vwire metal1 2.635 $ctln_bottom 11.2
    lay::rect metal1 [expr {$soff + 0.105}] 6.7 2.75 6.93
    lay::via1 2.635 11.07
    control::hwire metal2 11.07 2.505 [expr {max($copy + 0.13, $long_last + 0.14)}] 0.26
    # XMMINN's strip up to the bus on met3, over the mirror
    control::via1_turned $long_last $sink_n_y
    lay::via2 $long_last $sink_n_y
    lay::rect metal3 [expr {$long_last - 0.15}] [expr {$sink_n_y - 0.165}] [expr {$long_last + 0.15}] 11.235
    lay::via2 $long_last 11.07

    # N MIRROR
    # Strips left to right: XMSUM s_source, sum_n, s_source, ...; XMCOPY c_source, nstarve, c_source, ...
    # A met1 bar joins the gate contacts (the generator's contact pads lie 0.205 to 0.435 um above the
    # channel) and meets the sum_n bus over each device; XMSUM's drain strips rise to the bus on met2.
    set sum_strips [control::device pfet_lvt $sum_w $mirror_l top $sum [expr {$p_top - $sum_f}] 0 $sum_nf]     ;# XMSUM
    set copy_strips [control::device pfet_lvt $copy_w $mirror_l top $copy [expr {$p_top - $copy_f}] 0 $copy_nf] ;# XMCOPY
    foreach {strips first} [list $sum_strips $sum_first $copy_strips $copy_first] {
        if {abs([lindex $strips 0] - $first) > 0.003} {
            error "control::draw: the mirror's strips lie at $strips, not from $first in steps of $pitch"
        }
    }
    set lowest [expr {$p_top - max($sum_f, $copy_f) - 0.18}]
    if {$lowest < 6.0} {
        lay::rect nwell [expr {$sum_first - 0.325}] $lowest [expr {$copy_last + 0.325}] 6.0
    }
    lay::rect metal1 [expr {$sum_first + $pitch / 2}] [expr {$p_top + 0.205}] \
        [expr {$copy_last - $pitch / 2}] [expr {$p_top + 0.435}]
    lay::via1 $copy 11.07
    foreach strip [control::alternate $sum_strips 1] {
        lay::via1 $strip 10.55
        lay::via1 $strip 11.07
        control::vwire metal2 $strip 10.55 11.2 0.26
    }

    # SOURCES OF THE SWITCHED DEVICES
    # XMSSW's left strip and XMCSW's right strip, each on its strap with the mirror's source strips
    foreach {y left strips} [list $strap_s [expr {$ssw - 0.22}] $sum_strips $strap_c [expr {$csw + 0.22}] $copy_strips] {
        set picked [concat [list $left] [control::alternate $strips 0]]
        foreach x $picked {
            control::via1_turned $x $y
        }
        control::hwire metal2 $y [expr {$left - 0.18}] [expr {[lindex $picked end] + 0.18}] 0.26
    }
    # p_source: XMPSW's right strip and XMPD's first on met1, XMPD's outer strips on met2 over its drain
    lay::rect metal1 [expr {$psw + 0.105}] 8.4 [expr {[lindex $pd_strips 0] + 0.115}] 8.63
    set outer [control::alternate $pd_strips 0]
    foreach x $outer {
        control::via1_turned $x 7.4
    }
    control::hwire metal2 7.4 [expr {[lindex $outer 0] - 0.18}] [expr {[lindex $outer end] + 0.18}] 0.26
    lay::rect metal1 [expr {$nsw + 0.105}] 3.8 [expr {$nd - 0.105}] 4.03

    # NSTARVE
    # XMND and XMNOFF on a met1 wire, XMCOPY's drain strips on the lowest strap
    set x [expr {$nd + 0.22}]
    control::vwire metal1 $x [expr {$n_top - 2.4}] [expr {$strap_n + 0.18}]
    control::vwire metal1 $x 1.35 [expr {$n_top - 2.4}]
    lay::rect metal1 [expr {$x - 0.115}] 6.8 [expr {$noff - 0.105}] 7.03
    lay::via1 $x 1.5
    lay::pin nstarve metal2 [expr {$x - 0.13}] 1.35 $width 1.65
    set drains [control::alternate $copy_strips 1]
    foreach strip [concat [list $x] $drains] {
        control::via1_turned $strip $strap_n
    }
    control::hwire metal2 $strap_n [expr {$x - 0.18}] [expr {[lindex $drains end] + 0.18}] 0.26

    # PSTARVE
    # XMCTL's drain up to XMPD's drain, between XMPD's outer strips; XMPOFF on a bar, XMMIN on met2 over
    # XMPOFF's vss wire; XMPD's drain and gate contacts straight up to the bus.
    set x [expr {$ctl + 1.145}]
    set drain [lindex $pd_strips 1]
    control::vwire metal1 $x $n_top 6.06
    lay::rect metal1 [expr {$x - 0.115}] 5.83 [expr {$drain + 0.115}] 6.06
    lay::rect metal1 [expr {$drain - 0.115}] 5.83 [expr {$drain + 0.115}] 6.26
    lay::rect metal1 [expr {$x - 0.115}] 4.75 [expr {$poff - 0.105}] 4.98
    control::via1_turned $x $link_y
    control::via1_turned $long_first $link_y
    control::hwire metal2 $link_y [expr {$x - 0.18}] [expr {$long_first + 0.18}] 0.26
    # the generator's gate contacts, 0.155 to 0.485 um above the channel, joined in poly, li and met1 (its met1
    # pads lie 0.205 to 0.435 um above)
    set p_head [expr {6.26 + $pd_w / $pd_nf}]
    set g1 [expr {[lindex $pd_strips 0] + 0.24}]
    set g2 [expr {[lindex $pd_strips end] - 0.24}]
    lay::rect poly [expr {$g1 - 0.165}] [expr {$p_head + 0.155}] [expr {$g2 + 0.165}] [expr {$p_head + 0.485}]
    lay::rect locali [expr {$g1 - 0.165}] [expr {$p_head + 0.235}] [expr {$g2 + 0.165}] [expr {$p_head + 0.405}]
    lay::rect metal1 [expr {$g1 - 0.145}] [expr {$p_head + 0.205}] [expr {$g2 + 0.145}] [expr {$p_head + 0.435}]
    control::vwire metal1 $drain [expr {$p_head - 0.3}] [expr {$pstarve_y + 0.18}]
    control::via1_turned $drain $pstarve_y
    lay::pin pstarve metal2 [expr {$drain - 0.13}] [expr {$pstarve_y - 0.15}] $width [expr {$pstarve_y + 0.15}]

    # SINK
    lay::via1 [expr {$en + 0.22}] $sink_y
    lay::via1 [expr {$ctl - 1.145}] $sink_y
    control::via1_turned $long_last $sink_y
    control::hwire metal2 $sink_y [expr {$en + 0.09}] [expr {$long_last + 0.18}] 0.26

    # SINK_N
    # from XMCTLN and XMENN on the left to XMMINN
    control::via1_turned 0.345 $sink_n_y
    control::via1_turned $long_first $sink_n_y
    control::hwire metal2 $sink_n_y 0.165 [expr {$long_first + 0.18}] 0.26

    # VCTRL
    control::via1_turned 1.49 $vctrl_y
    control::vwire metal1 $ctl $vctrl_y [expr {$n_top + 0.2}] 0.14
    control::via1_turned $ctl $vctrl_y
    control::hwire metal2 $vctrl_y 0.86 [expr {$ctl + 0.18}] 0.26
    control::stub vctrl 1.0 $vctrl_y

    # ENABLE
    # XMENN under the stub, XMEN and XMNSW on a bar, XMSOFF on the lane, XMNOFF over the top on met3
    control::via1_turned 2.525 1.04
    lay::rect metal1 [expr {$en - 0.145}] [expr {$n_top + 0.16}] [expr {$nsw + 0.145}] [expr {$n_top + 0.39}]
    foreach x [list $soff $en $noff] {
        control::via1_turned $x $lane
    }
    control::vwire metal1 $soff $lane 6.2 0.15
    control::vwire metal1 $en 5.45 $lane 0.15
    control::vwire metal1 $noff $lane 6.2 0.15
    control::hwire metal2 $lane [expr {$soff - 0.18}] [expr {$en + 0.18}] 0.26
    lay::via2 2.25 6.0
    lay::via2 2.25 1.0
    set x [expr {$noff - 0.455}]
    control::hwire metal2 $lane [expr {$x - 0.14}] [expr {$noff + 0.18}] 0.26
    lay::via2 $x 6.0
    lay::rect metal3 2.1 6.0 2.4 7.65
    lay::rect metal3 2.1 7.35 [expr {$x + 0.15}] 7.65
    lay::rect metal3 [expr {$x - 0.15}] 6.0 [expr {$x + 0.15}] 7.65
    lay::pin enable metal3 2.1 0 2.4 6.165

    # DISABLE
    # XMSSW and XMCSW on a bar, XMPSW and XMPOFF on the lane, both joined under the lane on met3
    lay::rect metal1 [expr {$ssw - 0.145}] [expr {$p_bottom - 0.435}] [expr {$csw + 0.145}] [expr {$p_bottom - 0.205}]
    set x [expr {$ssw + 0.535}]
    control::via1_turned $x $lane
    control::vwire metal1 $x $lane 6.2 0.15
    control::via1_turned $psw $lane
    control::vwire metal1 $psw $lane 6.2 0.15
    control::via1_turned $poff $lane
    control::vwire metal1 $poff 5.45 $lane 0.15
    set stub [expr {$x + 0.41}]
    control::hwire metal2 $lane [expr {$x - 0.18}] [expr {$stub + 0.14}] 0.26
    control::stub disable $stub 6.0
    control::hwire metal2 $lane [expr {$psw - 0.18}] [expr {$poff + 0.18}] 0.26
    set x [expr {$psw + 0.545}]
    lay::via2 $x 6.0
    lay::rect metal3 [expr {$x - 0.15}] 4.45 [expr {$x + 0.15}] 6.0
    lay::rect metal3 [expr {$stub - 0.15}] 4.45 [expr {$x + 0.15}] 4.75

    # NBIAS
    # Only a port: no device of the control uses nbias.
    lay::pin nbias metal3 3.25 0 3.55 1.0

    # SUPPLY PORTS
    control::supply_ports $width

    control::finish $name $parent
}

# SELECT COMPLEMENT
proc control::draw_sel {} {
    variable widths
    set name dline_sel
    set parent [control::start $name]
    set width 2.0
    dict set widths $name $width

    control::frame $width
    control::device nfet 0.42 0.15 top 1.0 4.68                      ;# XMNSEL
    control::device pfet 0.84 0.15 bottom 1.0 6.6                    ;# XMPSEL

    control::vwire metal1 0.78 0.3 4.68
    control::vwire metal1 0.78 7.44 [control::vreg_in]

    # common gate, out on the met2 lane
    lay::rect metal1 0.855 5.26 1.145 6.395
    control::via1_turned 1.0 5.83
    control::hwire metal2 5.83 0.41 1.18 0.26
    control::stub sel_fast 0.55 6.0

    # drains
    lay::rect metal1 1.105 4.4 1.74 4.8
    lay::rect metal1 1.105 7.0 1.74 7.23
    lay::rect metal1 1.48 3.7 1.74 7.23
    control::via1_turned 1.61 4.0
    lay::rect metal2 1.47 3.55 1.75 4.0
    control::stub sel_slow 1.61 3.55

    control::supply_ports $width
    control::finish $name $parent
}

# Width of a cell drawn here.
proc control::width {name} {
    variable widths
    return [dict get $widths $name]
}
