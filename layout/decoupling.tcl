snap internal
set root [pwd]
set out_gds build/layout/decoupling.gds

# GRID
# All coordinates below are in um and snapped to the 5 nm grid.
proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {cell x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
}

# Substrate tap along a rectangle, with its Metal1
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
}

# SCHEMATIC DEVICES
# Sizes, fingers and nets come from the committed netlist, so the drawing cannot drift from it.
set devices {}
set handle [open $root/spice/decoupling.spice]
while {[gets $handle line] >= 0} {
    if {![regexp {^x(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) nf=(\S+)} \
            $line -> name drain gate source body model width length fingers]} {
        continue
    }
    if {$gate ne "VREF" || $drain ne "VSS" || $source ne "VSS" || $body ne "VSS"} {
        error "x$name is not a MOS capacitor from VREF to VSS"
    }
    lappend devices [dict create name $name model $model width $width length $length fingers $fingers]
}
close $handle

# DEVICE CELLS
# Gate contacts on top only; every strip is VSS and runs down to the tap rail under its row.
proc device_cell {device} {
    set model [dict get $device model]
    set fingers [dict get $device fingers]
    set finger [expr {round(double([dict get $device width]) / $fingers * 100.0) / 100.0}]
    set length [dict get $device length]
    set name [format "decoupling_%s_w%d_l%d_nf%d" [string map {sky130_fd_pr__ ""} $model] \
        [expr {round($finger * 1000)}] [expr {round($length * 1000)}] $fingers]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::${model}_draw [list w $finger l $length nf $fingers m 1 guard 0 \
            topc 1 botc 0 min_allc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100 \
            diffcov 100 polycov 100 glc 0 grc 0 gtc 0 gbc 0 tbcov 100 rlcov 100 poverlap 0 doverlap 1]
    }
    load $name
    box values -20000 -20000 20000 20000
    select area m1
    set bbox [select bbox]
    select clear
    select area ndiff
    set diffusion [select bbox]
    select clear
    return [dict create name $name fingers $fingers pitch [expr {$length + 0.29}] \
        m1_bottom [expr {[lindex $bbox 1] / 200.0}] m1_top [expr {[lindex $bbox 3] / 200.0}] \
        half_width [expr {[lindex $diffusion 2] / 200.0}] diff_bottom [expr {[lindex $diffusion 1] / 200.0}]]
}

foreach device $devices {
    lappend cells [device_cell $device]
}

# TOP CELL
load decoupling -silent
box values 0 0 0 0

# FLOORPLAN
# Two rows of five capacitors, one row of taps under each. Five columns keep every channel within
# 15 um of the tap stripes at both edges, which join the tap rails. Each row's gate pads are
# joined in Metal1 and strapped to VREF by Metal2 at both ends of the block.
set columns 5
set rows [expr {([llength $devices] + $columns - 1) / $columns}]
set cell [lindex $cells 0]
foreach other $cells {
    if {$other ne $cell} { error "the capacitors differ in size" }
}
set half_width [dict get $cell half_width]
set edge_x 0.5
set strap_x [expr {$edge_x + 1.0}]
set column_pitch [expr {2 * $half_width + 1.6}]
set first_x [expr {$strap_x + 1.2 + $half_width}]
set last_x [expr {$first_x + ($columns - 1) * $column_pitch}]
set right_strap [expr {$last_x + $half_width + 1.2}]
set right_edge [expr {$right_strap + 1.0}]
set rail_to_diffusion 0.75
set row_pitch [expr {$rail_to_diffusion + [dict get $cell m1_top] - [dict get $cell diff_bottom] + 1.0}]
set first_rail 0.8

for {set index 0} {$index < [llength $devices]} {incr index} {
    set row [expr {$index / $columns}]
    set column [expr {$index % $columns}]
    set rail [expr {$first_rail + $row * $row_pitch}]
    set x [expr {$first_x + $column * $column_pitch}]
    set y [expr {$rail + $rail_to_diffusion - [dict get $cell diff_bottom]}]
    place [dict get $cell name] $x $y

    # Strips down to the tap rail
    set fingers [dict get $cell fingers]
    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [expr {$x + ($k - $fingers / 2.0) * [dict get $cell pitch]}]
        rect m1 [expr {$sx - 0.115}] $rail [expr {$sx + 0.115}] [expr {$y + [dict get $cell m1_bottom] + 0.1}]
    }
}

# Gate bars, one a row across both columns, out to the VREF straps
for {set row 0} {$row < $rows} {incr row} {
    set rail [expr {$first_rail + $row * $row_pitch}]
    set y [expr {$rail + $rail_to_diffusion - [dict get $cell diff_bottom]}]
    set gate [expr {$y + [dict get $cell m1_top] - 0.115}]
    rect m1 [expr {$strap_x - 0.16}] [expr {$gate - 0.115}] [expr {$right_strap + 0.16}] [expr {$gate + 0.115}]
    foreach x [list $strap_x $right_strap] {
        rect m1 [expr {$x - 0.16}] [expr {$gate - 0.13}] [expr {$x + 0.16}] [expr {$gate + 0.13}]
        rect via1 [expr {$x - 0.13}] [expr {$gate - 0.13}] [expr {$x + 0.13}] [expr {$gate + 0.13}]
        rect m2 [expr {$x - 0.2}] [expr {$gate - 0.16}] [expr {$x + 0.2}] [expr {$gate + 0.16}]
    }
    set top_gate $gate
    if {$row == 0} { set bottom_gate $gate }
}
foreach x [list $strap_x $right_strap] {
    rect m2 [expr {$x - 0.2}] [expr {$bottom_gate - 0.16}] [expr {$x + 0.2}] [expr {$top_gate + 0.16}]
}
pin VREF m2 [expr {$strap_x - 0.2}] [expr {$top_gate - 1.0}] [expr {$strap_x + 0.2}] [expr {$top_gate + 0.16}]

# TAPS
set top_rail [expr {$first_rail + $rows * $row_pitch}]
for {set row 0} {$row <= $rows} {incr row} {
    set rail [expr {$first_rail + $row * $row_pitch}]
    tap [expr {$edge_x - 0.3}] [expr {$rail - 0.3}] [expr {$right_edge + 0.3}] [expr {$rail + 0.3}]
}
foreach x [list $edge_x $right_edge] {
    tap [expr {$x - 0.3}] [expr {$first_rail - 0.3}] [expr {$x + 0.3}] [expr {$top_rail + 0.3}]
}
pin VSS m1 [expr {$edge_x - 0.26}] [expr {$first_rail - 0.26}] [expr {$edge_x + 0.74}] [expr {$first_rail + 0.26}]

# OUTPUT
file mkdir [file dirname $out_gds]
select top cell
gds write $out_gds
quit -noprompt
