snap internal
set root [pwd]
set out_gds build/layout/bias.gds

# GRID
# All coordinates below are in um and snapped to the 5 nm grid.
proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Via1 on a vertical Metal1 strip, both enclosures widened along the strip
proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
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

# Bounding box of some layers in the loaded cell, in um
proc layer_box {layers {x1 -100} {y1 -100} {x2 100} {y2 100}} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    select clear
    foreach layer $layers { select more area $layer }
    set bbox [select bbox]
    select clear
    return [lmap value $bbox {expr {$value / 200.0}}]
}

# SCHEMATIC DEVICES
# Sizes, fingers and nets come from the committed netlist, so the drawing cannot drift from it.
set handle [open $root/spice/bias.spice]
while {[gets $handle line] >= 0} {
    if {[regexp {^x(\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__res\S+) w=(\S+) l=(\S+)} \
            $line -> name first second body model width length]} {
        dict set devices $name [dict create first $first second $second model $model width $width length $length]
    } elseif {[regexp {^x(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) nf=(\S+)} \
            $line -> name drain gate source body model width length fingers]} {
        dict set devices $name [dict create drain $drain gate $gate source $source model $model \
            width $width length $length fingers $fingers]
    }
}
close $handle

# The wiring below is drawn for these connections, so a netlist that moves a device stops here
set expected {
    ref {first VREF second diode}
    diode {drain diode gate diode source diode_switch}
    enable {drain diode_switch gate EN source VSS}
    filter {first diode second NBIAS}
    cap {drain VSS gate NBIAS source VSS}
}
dict for {name terminals} $expected {
    dict for {terminal net} $terminals {
        if {[dict get $devices $name $terminal] ne $net} {
            error "x$name has $terminal on [dict get $devices $name $terminal], the drawing wires it to $net"
        }
    }
}

# RESISTORS
# Each resistor is one snake of four equal segments from the kit's generator, with both ends at
# the bottom. Magic extracts each bend as 0.19 um of extra length, so the segments are shortened
# to give the schematic's length.
set segments 4
set bend 0.19

# The kit has one generator for each width of the resistor
proc generator {model width} {
    return sky130::${model}_[string map {. p} [format %.2f $width]]_draw
}

proc resistor_cell {name model width length count} {
    global bend
    set segment [expr {round(($length - ($count - 1) * $bend) / $count * 200.0) / 200.0}]
    load $name -silent
    box values 0 0 0 0
    [generator $model $width] [list w $width l $segment nx $count m 1 snake 1 \
        guard 0 full_metal 1 vias 1 roverlap 0]
    lassign [layer_box {ppres xpc}] x1 y1 x2 y2
    lassign [layer_box xpc $x1 $y1 0 $y2] left_x1 pad_y1 left_x2 pad_y2
    return [dict create name $name segment $segment left $x1 right $x2 bottom $y1 top $y2 \
        pad_left [expr {($left_x1 + $left_x2) / 2.0}] pad_right [expr {-($left_x1 + $left_x2) / 2.0}] \
        pad_bottom $pad_y1 pad_top $pad_y2]
}

# Dummy segments of the same length stand beside each snake, both ends on VSS
proc dummy_cell {name model width length} {
    load $name -silent
    box values 0 0 0 0
    [generator $model $width] [list w $width l $length nx 1 m 1 snake 0 \
        guard 0 full_metal 1 vias 1 roverlap 0]
    lassign [layer_box {ppres xpc}] x1 y1 x2 y2
    lassign [layer_box m1 $x1 $y1 $x2 0] pad_x1 pad_y1 pad_x2 pad_y2
    return [dict create name $name bottom $y1 top $y2 pad_bottom $pad_y1 pad_top $pad_y2]
}

# TRANSISTORS
proc device_cell {name device} {
    set fingers [dict get $device fingers]
    set finger [expr {round(double([dict get $device width]) / $fingers * 100.0) / 100.0}]
    load $name -silent
    box values 0 0 0 0
    sky130::[dict get $device model]_draw [list w $finger l [dict get $device length] nf $fingers m 1 \
        guard 0 topc 1 botc 0 min_allc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100 \
        diffcov 100 polycov 100 glc 0 grc 0 gtc 0 gbc 0 tbcov 100 rlcov 100 poverlap 0 doverlap 1]
    lassign [layer_box m1] x1 y1 x2 y2
    lassign [layer_box ndiff] dx1 dy1 dx2 dy2
    return [dict create name $name fingers $fingers pitch [expr {$fingers > 1 ? [dict get $device length] + 0.29 : 0}] \
        half_width $dx2 m1_bottom $y1 m1_top $y2 diff_bottom $dy1 diff_top $dy2 \
        strip [expr {$fingers == 1 ? $x2 - 0.115 : 0}]]
}

foreach name {ref filter} {
    set device [dict get $devices $name]
    dict set cells $name [resistor_cell bias_$name [dict get $device model] [dict get $device width] \
        [dict get $device length] $segments]
    dict set cells ${name}_dummy [dummy_cell bias_${name}_dummy [dict get $device model] \
        [dict get $device width] [dict get $cells $name segment]]
}

# The diode is one finger as the generator draws each finger of the preamplifier's tail, with its
# gate contact on one side.
foreach name {diode enable cap} {
    dict set cells $name [device_cell bias_$name [dict get $devices $name]]
}

# TOP CELL
load bias -silent
box values 0 0 0 0

# FLOORPLAN
# The MOS capacitor fills the bottom row. Above it, the reference resistor on the left and the
# filter resistor on the right, each between its dummies, with the diode and the enable switch
# stacked in the gap between them, so that the diode node is short.
set resistor_pitch [expr {[dict get $devices ref width] + 0.48}]
set ring_x1 0.5
set rail_a 0.8

# MOS capacitor: strips down to the bottom rail, gate pads joined on top as NBIAS
set cap [dict get $cells cap]
set cap_x [expr {$ring_x1 + 1.2 + [dict get $cap half_width]}]
set cap_y [expr {$rail_a + 0.75 - [dict get $cap diff_bottom]}]
place [dict get $cap name] $cap_x $cap_y
set cap_bottom [expr {$cap_y + [dict get $cap m1_bottom]}]
for {set k 0} {$k <= [dict get $cap fingers]} {incr k} {
    set x [expr {$cap_x + ($k - [dict get $cap fingers] / 2.0) * [dict get $cap pitch]}]
    rect m1 [expr {$x - 0.115}] $rail_a [expr {$x + 0.115}] [expr {$cap_bottom + 0.1}]
}
set cap_gate [expr {$cap_y + [dict get $cap m1_top] - 0.115}]
set cap_span [expr {([dict get $cap fingers] / 2.0) * [dict get $cap pitch] - 0.3}]
rect m1 [expr {$cap_x - $cap_span}] [expr {$cap_gate - 0.115}] [expr {$cap_x + $cap_span}] [expr {$cap_gate + 0.115}]
set ring_x2 [expr {$cap_x + [dict get $cap half_width] + 1.2}]
set rail_b [expr {$cap_gate + 1.0}]

# Enable switch above the middle rail, its gate on top; the diode above it
set ref [dict get $cells ref]
set filter [dict get $cells filter]
set ref_x [expr {$ring_x1 + 1.2 - [dict get $ref left] + $resistor_pitch}]
set diode [dict get $cells diode]
set enable [dict get $cells enable]
set middle_x [expr {$ref_x + [dict get $ref right] + $resistor_pitch + 1.4 + [dict get $diode half_width]}]
set filter_x [expr {$middle_x + [dict get $diode half_width] + 1.4 + $resistor_pitch - [dict get $filter left]}]

set link_y [expr {$rail_b + 0.65}]
set enable_y [expr {$link_y + 0.45 - [dict get $enable m1_bottom]}]
set enable_gate [expr {$enable_y + [dict get $enable m1_top] - 0.115}]
set diode_y [expr {$enable_gate + 0.75 - [dict get $diode diff_bottom]}]
set diode_gate [expr {$diode_y + [dict get $diode m1_top] - 0.115}]
set resistor_bottom [expr {$enable_gate + 0.6}]
set terminal_y [expr {$resistor_bottom + ([dict get $ref pad_bottom] + [dict get $ref pad_top]) / 2.0 - [dict get $ref bottom]}]

place [dict get $enable name] $middle_x $enable_y
place [dict get $diode name] $middle_x $diode_y
set enable_strip [dict get $enable strip]
set diode_strip [dict get $diode strip]

# Enable switch: drain on the left strip, source on the right strip down to the middle rail
rect m1 [expr {$middle_x + $enable_strip - 0.115}] $rail_b [expr {$middle_x + $enable_strip + 0.115}] \
    [expr {$enable_y + [dict get $enable m1_bottom] + 0.1}]
rect m1 [expr {$middle_x - $enable_strip - 0.115}] [expr {$link_y - 0.115}] [expr {$middle_x - $enable_strip + 0.115}] \
    [expr {$enable_y + [dict get $enable m1_bottom] + 0.1}]

# Diode: source on the left strip, down beside the switch to the link; drain on the right strip
# joined to its gate
rect m1 [expr {$middle_x - $diode_strip - 0.115}] [expr {$link_y - 0.115}] [expr {$middle_x - $diode_strip + 0.115}] \
    [expr {$diode_y + [dict get $diode m1_bottom] + 0.1}]
rect m1 [expr {$middle_x - $diode_strip - 0.115}] [expr {$link_y - 0.115}] [expr {$middle_x - $enable_strip + 0.115}] \
    [expr {$link_y + 0.115}]
rect m1 [expr {$middle_x - 0.5}] [expr {$diode_gate - 0.115}] [expr {$middle_x + $diode_strip + 0.115}] \
    [expr {$diode_gate + 0.115}]
rect m1 [expr {$middle_x + $diode_strip - 0.115}] [expr {$diode_y + [dict get $diode m1_top] - 0.4}] \
    [expr {$middle_x + $diode_strip + 0.115}] [expr {$diode_gate + 0.115}]

# Snakes and their dummies
foreach name {ref filter} x [list $ref_x $filter_x] {
    set cell [dict get $cells $name]
    set dummy [dict get $cells ${name}_dummy]
    set y [expr {$resistor_bottom - [dict get $cell bottom]}]
    place [dict get $cell name] $x $y
    foreach side {-1 1} {
        set dx [expr {$x + $side * (([dict get $cell right] - [dict get $cell left]) / 2.0 - \
            [dict get $devices $name width] / 2.0 + $resistor_pitch)}]
        set dy [expr {$resistor_bottom - [dict get $dummy bottom]}]
        place [dict get $dummy name] $dx $dy
        rect m1 [expr {$dx - 0.15}] [expr {$dy + [dict get $dummy pad_bottom]}] [expr {$dx + 0.15}] \
            [expr {$dy + [dict get $dummy top] - 0.2}]
        rect m1 [expr {$dx - 0.15}] $rail_b [expr {$dx + 0.15}] [expr {$dy + [dict get $dummy pad_bottom] + 0.2}]
    }

    # Metal1 on the terminal pads, which the generator leaves in local interconnect
    foreach pad [list [dict get $cell pad_left] [dict get $cell pad_right]] {
        set y1 [expr {$y + [dict get $cell pad_bottom]}]
        set y2 [expr {$y + [dict get $cell pad_top]}]
        rect mcon [expr {$x + $pad - 0.2}] [expr {$y1 + 0.1}] [expr {$x + $pad + 0.2}] [expr {$y2 - 0.1}]
        rect m1 [expr {$x + $pad - 0.3}] [expr {$y1 + 0.03}] [expr {$x + $pad + 0.3}] [expr {$y2 - 0.03}]
    }
}

# NETS
# VREF from the left end of the reference snake to its pin at the left edge
set ref_in [expr {$ref_x + [dict get $ref pad_left]}]
via1_at $ref_in $terminal_y
rect m2 $ring_x1 [expr {$terminal_y - 0.2}] [expr {$ref_in + 0.13}] [expr {$terminal_y + 0.2}]
pin VREF m2 $ring_x1 [expr {$terminal_y - 0.2}] [expr {$ring_x1 + 1.0}] [expr {$terminal_y + 0.2}]

# Diode node: the other end of the reference, the diode's drain and the filter's input
set ref_out [expr {$ref_x + [dict get $ref pad_right]}]
set filter_in [expr {$filter_x + [dict get $filter pad_left]}]
set diode_drain [expr {$middle_x + $diode_strip}]
foreach x [list $ref_out $filter_in $diode_drain] {
    via1_at $x $terminal_y
}
rect m2 [expr {$ref_out - 0.13}] [expr {$terminal_y - 0.2}] [expr {$filter_in + 0.13}] [expr {$terminal_y + 0.2}]

# NBIAS from the filter's output down to the capacitor's gate
set filter_out [expr {$filter_x + [dict get $filter pad_right]}]
via1_at $filter_out $terminal_y
rect m1 [expr {$filter_out - 0.16}] [expr {$cap_gate - 0.13}] [expr {$filter_out + 0.16}] [expr {$cap_gate + 0.13}]
rect via1 [expr {$filter_out - 0.13}] [expr {$cap_gate - 0.13}] [expr {$filter_out + 0.13}] [expr {$cap_gate + 0.13}]
rect m2 [expr {$filter_out - 0.2}] [expr {$cap_gate - 0.16}] [expr {$filter_out + 0.2}] $terminal_y
pin NBIAS m2 [expr {$filter_out - 0.2}] [expr {$cap_gate + 0.3}] [expr {$filter_out + 0.2}] [expr {$cap_gate + 1.3}]

# EN from the switch's gate to its pin at the left edge
rect m1 [expr {$middle_x - 0.16}] [expr {$enable_gate - 0.13}] [expr {$middle_x + 0.16}] [expr {$enable_gate + 0.13}]
rect via1 [expr {$middle_x - 0.13}] [expr {$enable_gate - 0.13}] [expr {$middle_x + 0.13}] [expr {$enable_gate + 0.13}]
rect m2 $ring_x1 [expr {$enable_gate - 0.16}] [expr {$middle_x + 0.16}] [expr {$enable_gate + 0.16}]
pin EN m2 $ring_x1 [expr {$enable_gate - 0.16}] [expr {$ring_x1 + 1.0}] [expr {$enable_gate + 0.16}]

# TAPS
# A ring of substrate tap around the cell and one rail between the capacitor and the rest
set ring_top $resistor_bottom
foreach name {ref filter ref_dummy filter_dummy} {
    set cell [dict get $cells $name]
    set ring_top [expr {max($ring_top, $resistor_bottom + [dict get $cell top] - [dict get $cell bottom] + 1.2)}]
}
tap [expr {$ring_x1 - 0.3}] [expr {$rail_a - 0.3}] [expr {$ring_x2 + 0.3}] [expr {$rail_a + 0.3}]
tap [expr {$ring_x1 - 0.3}] [expr {$rail_b - 0.3}] [expr {$ring_x2 + 0.3}] [expr {$rail_b + 0.3}]
tap [expr {$ring_x1 - 0.3}] [expr {$ring_top - 0.3}] [expr {$ring_x2 + 0.3}] [expr {$ring_top + 0.3}]
foreach x [list $ring_x1 $ring_x2] {
    tap [expr {$x - 0.3}] [expr {$rail_a - 0.3}] [expr {$x + 0.3}] [expr {$ring_top + 0.3}]
}
pin VSS m1 [expr {$ring_x1 - 0.26}] [expr {$rail_a - 0.26}] [expr {$ring_x1 + 0.74}] [expr {$rail_a + 0.26}]

# OUTPUT
file mkdir [file dirname $out_gds]
select top cell
gds write $out_gds
quit -noprompt
