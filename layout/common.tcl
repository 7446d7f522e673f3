# Common drawing procedures for the snetapclock layouts (Magic, sky130A).
# Every coordinate is in microns, on the 0.005 um grid. Devices come from the kit's own device generators
# (sky130::<device>_draw); each distinct device is drawn once into a cell of its own and placed as an instance.

namespace eval lay {
    # Every row cell (select, control, entry, stage) is this tall, with vss on met1 along the bottom, vreg along the
    # top and the n-well from the middle up, so that the cells abut in any order. The two starving buses run on met2
    # through every cell of a row at these heights. The stage's starving PMOS fingers set the height.
    variable row 14.6
    variable bus {nstarve 1.5 pstarve 13.1}
}

# Paint one rectangle of a Magic layer.
proc lay::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A label on a layer, over a rectangle, marked as a port when port is 1.
proc lay::pin {name layer x1 y1 x2 y2 {port 1}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    magic::label $name FreeSans 0.1um 0 0 0 c $layer
    if {$port} {
        port make
    }
}

# Contacts centred on (x, y), drawn by the kit's via procedures at their least size.
proc lay::mcon {x y} {
    box [expr {$x - 0.085}]um [expr {$y - 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
    sky130::mcon_draw
}
proc lay::via1 {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}
proc lay::via2 {x y} {
    box [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}
proc lay::via3 {x y} {
    box [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}

# The kit's device name for a kind: nfet or pfet (sky130_fd_pr__<kind>_01v8), or either with a threshold
# flavour after an underscore, as pfet_lvt (sky130_fd_pr__pfet_01v8_lvt).
proc lay::device_name {kind} {
    if {![regexp {^([np]fet)(?:_(lvt|hvt))?$} $kind -> type flavour]} {
        error "lay::device_name: unknown device kind $kind"
    }
    set name sky130_fd_pr__${type}_01v8
    if {$flavour ne ""} {
        append name _$flavour
    }
    return $name
}

# A MOS device from the kit's generator, drawn once into its own cell and placed with the centre of its
# bounding box at (x, y) (the generator draws the device centred on its origin).
# kind: as lay::device_name takes it; params: a dict over the generator's defaults (its w is one finger's).
# orient: 0 or one of Magic's orientations (90, 180, 270, v, h, 90v, 90h). Returns the instance name.
proc lay::mos {kind cellname params x y {orient 0}} {
    set parent [cellname list self]
    if {[lsearch -exact [cellname list allcells] $cellname] < 0} {
        set device [lay::device_name $kind]
        set all [dict merge [sky130::${device}_defaults] $params]
        load $cellname -silent
        box 0 0 0 0
        sky130::${device}_draw $all
        save $cellname
        load $parent -silent
    }
    box ${x}um ${y}um ${x}um ${y}um
    set name [getcell $cellname]
    select cell $name
    if {$orient ne "0"} {
        rotate $orient
    }
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x * 200 - ($x1 + $x2) / 2.0)}]
    set dy [expr {round($y * 200 - ($y1 + $y2) / 2.0)}]
    move e ${dx}i
    move n ${dy}i
    select clear
    return $name
}

# Place an instance of a cell with its origin at (x, y); orient as getcell takes it (0, v, h, 90, ...).
proc lay::place {cellname x y {orient 0}} {
    box 0 0 0 0
    if {$orient eq "0"} {
        set name [getcell $cellname child 0 0 parent ${x}um ${y}um]
    } else {
        set name [getcell $cellname $orient child 0 0 parent ${x}um ${y}um]
    }
    select clear
    return $name
}

# A label on a net inside a cell, not a port (probes of inner nets need it in the top cell).
proc lay::tag {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::label $name FreeSans 0.1um 0 0 0 c $layer
}
