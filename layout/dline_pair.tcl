# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dline_pair.tcl
# Writes build/gds/dline_pair.gds and the Magic cells under build/layout/.

set root [pwd]
set out $root/build/layout
# Magic exits 0 after a Tcl error: with the old GDS gone, the Makefile's size test tells of the failure.
file delete -force $out $root/build/gds/dline_pair.gds
file mkdir $out $root/build/gds
cd $out

foreach part {common stage band control entry} {
    source $root/layout/$part.tcl
}

# LEAF CELLS
stage::draw
band::draw
control::draw_sel
# name, ctl_w, min_w, the gate length of XMMIN and XMMINN, and the width of XMCOPY, as in the schematic
set controls {
    dline_control_fast 3.9 1.8 2.4 13
    dline_control_slow 2.31 1.5 4.3 16.5
}
# The two controls share one width: a longer XMMIN widens a control, and the other is drawn as wide.
set control_width [tcl::mathfunc::max {*}[lmap {- - - min_l -} $controls {dict get [control::columns $min_l] least_width}]]
foreach {name ctl_w min_w min_l copy_w} $controls {
    control::draw $name $ctl_w $min_w $min_l $control_width $copy_w
    if {[control::width $name] != $control_width} {
        error "dline_pair: $name is [control::width $name] um wide, not $control_width"
    }
}
entry::draw

# FLOOR PLAN
# The slow row lies upside down under the band and the fast row over it, each with its vss rail on the band's.
set row $lay::row
set band 12.0
set pitch 10.0
set stages 11
set sel_width [control::width dline_sel]
set entry_width [entry::width]
set x_control $sel_width
set x_entry [expr {$x_control + $control_width}]
set x_stage [expr {$x_entry + $entry_width}]
set x_right [expr {$x_stage + $stages * $pitch}]
set y_band $row
set y_fast [expr {$row + $band}]
set y_top [expr {$y_fast + $row}]

load dline_pair -silent
cellname delete dline_pair
load dline_pair -silent

# ROWS
# The slow row is the fast row turned upside down, with its vss rail on the band.
lay::place dline_sel 0 $y_fast
lay::place dline_control_fast $x_control $y_fast
lay::place dline_control_slow $x_control $row v
lay::place dline_entry $x_entry $y_fast
lay::place dline_entry $x_entry $row v
for {set k 0} {$k < $stages} {incr k} {
    set x [expr {$x_stage + $k * $pitch}]
    lay::place dline_stage $x $y_fast
    lay::place dline_stage $x $row v
}
lay::place dline_band $x_stage $y_band

# LEFT REGION
source $root/layout/left.tcl
left::draw $x_control $x_entry $x_stage $y_band

# TAP OUTPUTS
for {set k 0} {$k < 9} {incr k} {
    set x [expr {$x_stage + $k * $pitch + 8.5}]
    lay::rect m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $row
    lay::pin t$k m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
}

# SUPPLY STRAPS
# Each rail runs on past the last stage to two straps: vss on met3, then vreg on met2 further out.
set vss_strap [expr {$x_right + 0.5}]
set vreg_strap [expr {$x_right + 2.0}]
# vreg: the slow row's rail, the band's middle rail and the fast row's rail; vss: the rails that meet on the band
set vreg_rails [list 0 0.6 [expr {$y_band + 5.7}] [expr {$y_band + 6.3}] [expr {$y_top - 0.6}] $y_top]
set vss_rails [list [expr {$y_band - 0.6}] [expr {$y_band + 0.6}] [expr {$y_fast - 0.6}] [expr {$y_fast + 0.6}]]
foreach {y1 y2} $vreg_rails {
    lay::rect m1 $x_right $y1 [expr {$vreg_strap + 0.8}] $y2
    lay::via1 [expr {$vreg_strap + 0.4}] [expr {($y1 + $y2) / 2}]
}
foreach {y1 y2} $vss_rails {
    lay::rect m1 $x_right $y1 [expr {$vss_strap + 0.8}] $y2
    lay::via1 [expr {$vss_strap + 0.4}] [expr {($y1 + $y2) / 2}]
    lay::via2 [expr {$vss_strap + 0.4}] [expr {($y1 + $y2) / 2}]
}
lay::pin vss m3 $vss_strap [lindex $vss_rails 0] [expr {$vss_strap + 0.8}] [lindex $vss_rails end]
lay::pin vreg m2 $vreg_strap 0 [expr {$vreg_strap + 0.8}] $y_top

# INNER NETS
# Labels on the rail nodes and buses, so benches can probe them in the extracted netlist.
for {set k 0} {$k < $stages} {incr k} {
    set x [expr {$x_stage + $k * $pitch}]
    foreach {node dx} {a 3.5 b 4.5} {
        lay::tag ${node}${k}_fast m3 [expr {$x + $dx}] [expr {$y_fast - 0.3}]
        lay::tag ${node}${k}_slow m3 [expr {$x + $dx}] [expr {$row + 0.3}]
    }
}
foreach {bus y} $lay::bus {
    lay::tag ${bus}_fast m2 [expr {$x_stage + 1}] [expr {$y_fast + $y}]
    lay::tag ${bus}_slow m2 [expr {$x_stage + 1}] [expr {$row - $y}]
}

save dline_pair
gds write $root/build/gds/dline_pair.gds
quit -noprompt
