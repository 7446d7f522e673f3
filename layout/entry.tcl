# row helpers
if {[info procs ::control::frame] eq ""} {
    source [file join [file dirname [file normalize [info script]]] control.tcl]
}

namespace eval entry {
    variable width 8.0
}

# INPUT PASS GATES AND ENTRY INVERTERS
# Rail a fills the left half and rail b the right half, with the same columns: the hold device, the pass
# gate, and two inverter columns. The N pass gate has its gate contact below and the P pass gate above, so
# the node between pass gate and inverter runs straight across the middle of the cell. Each inverter column
# joins its N and P gate contacts, and the two columns are tied on the met2 lane. out_b starts on its
# track as far left as out_a does, so the two outputs carry the same length of wire.
proc entry::draw {} {
    variable width
    set name dline_entry
    set parent [control::start $name]
    set n_top 5.1
    set p_bottom 6.6
    set p_top 10.75
    set lane 5.83
    set vreg_in [control::vreg_in]

    control::frame $width

    foreach rail {a b} x0 {0 4.0} {
        set hold [expr {$x0 + 0.5}]
        set pass [expr {$x0 + 1.5}]
        set first [expr {$x0 + 2.5}]
        set second [expr {$x0 + 3.5}]
        set middle [expr {$x0 + 3.0}]

        # DEVICES
        control::device nfet 2 0.15 bottom $pass [expr {$n_top - 2}]     ;# XMNG
        control::device pfet 4 0.15 top $pass [expr {$p_top - 4}]        ;# XMPG
        control::device nfet 1.1 0.15 top $first [expr {$n_top - 1.1}]  ;# XMN, first half
        control::device nfet 1.1 0.15 top $second [expr {$n_top - 1.1}] ;# XMN, second half
        control::device pfet 4 0.15 bottom $first $p_bottom              ;# XMP, first half
        control::device pfet 4 0.15 bottom $second $p_bottom             ;# XMP, second half
        if {$rail eq "a"} {
            control::device nfet 0.42 0.15 top $hold [expr {$n_top - 0.42}] ;# XMHA
        } else {
            control::device pfet 0.42 0.15 bottom $hold $p_bottom            ;# XMHB
        }

        # SUPPLIES
        control::vwire metal1 [expr {$first - 0.22}] 0.3 $n_top
        control::vwire metal1 [expr {$second + 0.22}] 0.3 $n_top
        control::vwire metal1 [expr {$first - 0.22}] $p_bottom $vreg_in
        control::vwire metal1 [expr {$second + 0.22}] $p_bottom $vreg_in

        # GATE NODE
        control::vwire metal1 [expr {$pass - 0.22}] $n_top [expr {$p_top - 4}]
        lay::rect metal1 [expr {$pass - 0.335}] 5.72 [expr {$first + 0.145}] 5.94
        foreach column [list $first $second] {
            lay::rect metal1 [expr {$column - 0.145}] [expr {$n_top + 0.16}] [expr {$column + 0.145}] [expr {$p_bottom - 0.205}]
            control::via1_turned $column $lane
        }
        control::hwire metal2 $lane [expr {$first - 0.18}] [expr {$second + 0.18}] 0.26

        # OUTPUT
        lay::rect metal1 [expr {$first + 0.105}] 4.5 [expr {$second - 0.105}] $n_top
        lay::rect metal1 [expr {$first + 0.105}] $p_bottom [expr {$second - 0.105}] 7.0
        control::vwire metal1 $middle 5.0 6.7 0.28
        if {$rail eq "a"} {
            lay::via1 $middle 4.85
            lay::rect metal2 [expr {$middle - 0.13}] 4.67 [expr {$middle + 0.13}] 5.3
        } else {
            lay::via1 $middle 6.71
        }

        # REFERENCE INPUT
        set strip [expr {$pass + 0.22}]
        set stub [expr {$pass + 0.62}]
        foreach y {4.0 9.0} {
            lay::via1 $strip $y
            lay::rect metal2 [expr {$strip - 0.13}] [expr {$y - 0.19}] [expr {$stub + 0.14}] [expr {$y + 0.19}]
        }
        lay::via2 $stub 9.0
        lay::via2 $stub 4.0
        lay::pin [expr {$rail eq "a" ? "ref" : "refb"}] metal3 [expr {$stub - 0.15}] 0 [expr {$stub + 0.15}] 9.165

        # enable on the pass gate
        lay::via1 $pass 2.825
        # disable on the pass gate
        lay::via1 $pass 11.07
    }

    # HOLD DEVICES
    # XMHA takes disable up to the met2 lane at the top, XMHB takes enable down to the met2 line below.
    lay::rect metal1 0.72 4.75 1.395 4.98
    control::vwire metal1 0.5 [expr {$n_top + 0.16}] 11.2 0.2
    lay::via1 0.5 11.07
    lay::rect metal1 4.72 6.78 5.395 7.0
    control::vwire metal1 4.5 2.7 [expr {$p_bottom - 0.205}] 0.2
    lay::via1 4.5 2.825
    control::vwire metal1 4.28 [expr {$p_bottom + 0.42}] $vreg_in
    control::vwire metal1 0.28 0.3 [expr {$n_top - 0.42}]

    # ENABLE AND DISABLE
    control::hwire metal2 2.825 1.37 5.63 0.26
    lay::via2 4.0 2.825
    lay::pin enable metal3 3.85 0 4.15 2.99
    control::hwire metal2 11.07 0.37 5.63 0.26
    lay::via2 0.95 11.07
    lay::pin disable metal3 0.8 0 1.1 11.235

    # TRACKS
    lay::pin out_a metal2 2.87 5.25 $width 5.55
    lay::pin out_b metal2 2.87 6.45 $width 6.75
    foreach y [dict values $lay::bus] {
        lay::rect metal2 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }

    control::supply_ports $width
    control::finish $name $parent
}

proc entry::width {} {
    variable width
    return $width
}
