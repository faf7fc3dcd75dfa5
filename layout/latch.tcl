snap internal
set root [pwd]
set out_gds build/layout/latch.gds

# GRID
# All coordinates below are in um and snapped to the 5 nm grid.
proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Via1 no wider than a drop strip, with the wider Metal1 enclosure along the strip, so that
# strips 0.44 um apart keep their spacing
proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    rect m2 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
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

# SCHEMATIC
# Every device's model, size and nets come from the committed netlist.
set devices [dict create]
set handle [open $root/spice/latch.spice]
set inside 0
while {[gets $handle line] >= 0} {
    regsub {\$.*} $line "" line
    if {[regexp {^\.subckt latch } $line]} { set inside 1 }
    if {[regexp {^\.ends} $line]} { set inside 0 }
    if {!$inside || ![regexp {^(x\S+)\s+(.*?)\s+(sky130_fd_pr__\S+)\s+(.*)$} $line -> name nets model rest]} {
        continue
    }
    set device [dict create nets $nets model $model nf 1]
    foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $rest] { dict set device $key $value }
    dict set devices $name $device
}
close $handle

proc device {name} {
    global devices
    if {![dict exists $devices $name]} { error "spice/latch.spice has no device $name" }
    return [dict get $devices $name]
}

# DEVICE CELLS
# One generator cell for each size and gate side, with the gate contacts on one side only.
set cells [dict create]
proc mos_cell {model finger length fingers gate_side} {
    global cells
    set name [format "latch_%s_w%d_l%d_nf%d_%s" [string map {sky130_fd_pr__ ""} $model] \
        [expr {round($finger * 1000)}] [expr {round($length * 1000)}] $fingers $gate_side]
    if {[dict exists $cells $name]} { return [dict get $cells $name] }
    set top [expr {$gate_side eq "top"}]
    load $name -silent
    box values 0 0 0 0
    sky130::${model}_draw [list w $finger l $length nf $fingers m 1 guard 0 \
        topc $top botc [expr {1 - $top}] min_allc 0 min_effl 0.26 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100 diffcov 100 polycov 100 \
        glc 0 grc 0 gtc 0 gbc 0 tbcov 100 rlcov 100 poverlap 0 doverlap 1]
    box values -40000 -40000 40000 40000
    select area m1
    set bbox [select bbox]
    select clear
    set pitch [expr {($fingers > 1 ? max($length, 0.26) : $length) + 0.29}]
    set cell [dict create name $name pitch $pitch fingers $fingers \
        m1_bottom [expr {[lindex $bbox 1] / 200.0}] m1_top [expr {[lindex $bbox 3] / 200.0}] \
        half [expr {$fingers / 2.0 * $pitch + 0.145}]]
    dict set cells $name $cell
    load latch -silent
    return $cell
}

proc device_cell {name gate_side} {
    set device [device $name]
    set fingers [dict get $device nf]
    set finger [expr {round(double([dict get $device w]) / $fingers * 100.0) / 100.0}]
    return [mos_cell [dict get $device model] $finger [dict get $device l] $fingers $gate_side]
}

# BANDS AND RAILS
# Each row has a band of Metal2 rails on either side. Sources and drains run up or down to their
# rails in Metal1, and Metal3 trunks join the rails of one net across bands.
#
# The two halves must load lp and ln, dp and dn alike to a fraction of a femtofarad, so a band
# holds a net of the P half left of the axis and its mirror on the same rail right of it. A
# rail's slot is named by the net it carries on the left, and a net of the P half that reaches
# the right half (a cross-coupled gate) takes the slot of its mirror there. Nets that belong to
# neither half run on slots of their own. In a crossing band every net has its own slot.
set rail_pitch 0.7
set bands [dict create]
set touches [dict create]
set mirror_of [dict create lp ln ln lp dp dn dn dp lpi lni lni lpi INP INN INN INP]

proc slot_of {band_name net x} {
    global bands mirror_of
    if {[dict get $bands $band_name crossing] || ![dict exists $mirror_of $net] || $x < 0} { return $net }
    return [dict get $mirror_of $net]
}

proc band {name base direction slots {crossing 0}} {
    global bands
    dict set bands $name [dict create base $base direction $direction slots $slots crossing $crossing]
}

proc band_height {slots} {
    global rail_pitch
    return [expr {[llength $slots] * $rail_pitch + 0.3}]
}

proc rail_y {band_name net x} {
    global bands rail_pitch
    set band [dict get $bands $band_name]
    set index [lsearch [dict get $band slots] [slot_of $band_name $net $x]]
    if {$index < 0} { error "band $band_name has no rail for $net at $x" }
    return [expr {[dict get $band base] + [dict get $band direction] * (0.5 + $index * $rail_pitch)}]
}

proc touch {band_name net x} {
    global touches
    dict lappend touches [list $band_name $net [slot_of $band_name $net $x]] $x
}

# Metal1 from a device at y = from to its rail, ending flush at the device end
proc drop {band_name net x from} {
    set y [rail_y $band_name $net $x]
    if {$y > $from} {
        rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] $from
    }
    via1_at $x $y
    touch $band_name $net $x
}

proc trunk {net x band_names} {
    set ys {}
    foreach band_name $band_names {
        set y [rail_y $band_name $net $x]
        lappend ys $y
        via2_at $x $y
        touch $band_name $net $x
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.25}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.25}] [expr {[lindex $ys end] + 0.2}]
}

proc draw_rails {} {
    global touches
    dict for {key xs} $touches {
        lassign $key band_name net
        set y [rail_y $band_name $net [lindex $xs 0]]
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
    }
}

# Slots of a row's band in order of distance from the axis, the set and reset lines first, so
# that they never run beside lp and ln
proc slots_for {items kind} {
    global mirror_of
    set slots {}
    foreach item $items {
        lassign [dict get [device [lindex $item 0]] nets] drain gate source
        foreach net [expr {$kind eq "gate" ? [list $gate] : [list $source $drain]}] {
            if {$net in {lpi lni} && [lindex $item 1] < 0 && [lsearch $slots $net] < 0} { lappend slots $net }
        }
    }
    foreach item [lsort -real -index 2 [lmap item $items {list {*}[lrange $item 0 1] [expr {abs([lindex $item 1])}]}]] {
        lassign $item device_name x
        lassign [dict get [device $device_name] nets] drain gate source
        set nets [expr {$kind eq "gate" ? [list $gate] : [list $source $drain]}]
        foreach net $nets {
            set slot [expr {[dict exists $mirror_of $net] && $x > 0 ? [dict get $mirror_of $net] : $net}]
            if {[lsearch $slots $slot] < 0} { lappend slots $slot }
        }
    }
    return $slots
}

# ROWS
# A row places transistors with their source and drain Metal1 edge on one line. With direction 1
# the sources and drains run up and the gates down; with -1 the other way. Strip k of a device is
# its source when k is even, so the outer strips of an even-fingered device are sources.
set cursor 0.0

proc mos_row {name direction items} {
    global cursor
    set sd_slots [slots_for $items sd]
    set gate_slots [slots_for $items gate]
    set depth 0
    foreach item $items {
        lassign $item device_name x
        set cell [device_cell $device_name [expr {$direction > 0 ? "bottom" : "top"}]]
        set depth [expr {max($depth, [dict get $cell m1_top] - [dict get $cell m1_bottom])}]
    }
    if {$direction > 0} {
        set gate_edge [expr {$cursor + [band_height $gate_slots]}]
        set edge [expr {$gate_edge + $depth}]
        band ${name}_gate $gate_edge -1 $gate_slots
        band ${name}_sd $edge 1 $sd_slots
        set cursor [expr {$edge + [band_height $sd_slots]}]
    } else {
        set edge [expr {$cursor + [band_height $sd_slots]}]
        set gate_edge [expr {$edge + $depth}]
        band ${name}_sd $edge -1 $sd_slots
        band ${name}_gate $gate_edge 1 $gate_slots
        set cursor [expr {$gate_edge + [band_height $gate_slots]}]
    }
    foreach item $items {
        lassign $item device_name x offset
        if {$offset eq ""} { set offset 0 }
        lassign [dict get [device $device_name] nets] drain gate source
        set cell [device_cell $device_name [expr {$direction > 0 ? "bottom" : "top"}]]
        set fingers [dict get $cell fingers]
        set pitch [dict get $cell pitch]
        if {$direction > 0} {
            set origin [expr {$edge - [dict get $cell m1_top]}]
            set pad [expr {$origin + [dict get $cell m1_bottom] + 0.115}]
        } else {
            set origin [expr {$edge - [dict get $cell m1_bottom]}]
            set pad [expr {$origin + [dict get $cell m1_top] - 0.115}]
        }
        place [dict get $cell name] $x $origin
        # An odd-fingered device right of the axis takes its drain on the left, as its mirror does
        set flip [expr {$x > 0 && $fingers % 2}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set strip [expr {$x + ($k - $fingers / 2.0) * $pitch}]
            drop ${name}_sd [expr {($k + $flip) % 2 ? $drain : $source}] $strip [expr {$edge - $direction * 0.1}]
        }
        set span [expr {($fingers - 1) / 2.0 * $pitch + 0.145}]
        rect m1 [expr {$x - $span}] [expr {$pad - 0.115}] [expr {$x + $span}] [expr {$pad + 0.115}]
        drop ${name}_gate $gate [expr {$x + $offset}] $pad
    }
}

# PLACEMENT
load latch -silent
box values 0 0 0 0

# Devices of a row placed outwards from the axis: the centre device on it, the P half to the
# left and the N half to the right in mirrored order.
set gap 0.6
proc half_of {name direction} {
    return [dict get [device_cell $name [expr {$direction > 0 ? "bottom" : "top"}]] half]
}
proc mirrored {direction centre left right} {
    global gap
    set items {}
    set reach 0.0
    if {$centre ne ""} {
        lappend items [list $centre 0]
        set reach [half_of $centre $direction]
    }
    foreach name_left $left name_right $right {
        if {[half_of $name_left $direction] != [half_of $name_right $direction]} {
            error "$name_left and $name_right differ, so the halves cannot mirror"
        }
        set x [expr {$reach + $gap + [half_of $name_left $direction]}]
        lappend items [list $name_left [expr {-$x}]] [list $name_right $x]
        set reach [expr {$x + [half_of $name_left $direction]}]
    }
    return [list $items $reach]
}

# Rows from the bottom: input pair with its kickback replicas, NMOS cross pair, then in the well
# the PMOS cross pair and resets, and the SR latch's PMOS, and last the SR latch's NMOS. The SR
# latch sits above the StrongARM on the same axis, so that the set and reset lines reach it alike,
# with the clock inverter in its middle.
lassign [mirrored 1 xtail {xinp xdp} {xinn xdn}] input_items input_reach
lassign [mirrored 1 xck2n {xnp xin} {xnn xjn}] cross_n_items cross_n_reach
lassign [mirrored 1 xck2p {xpp xrlp xrdp xip} {xpn xrln xrdn xjp}] cross_p_items cross_p_reach
lassign [mirrored 1 xck1p {xa2 xa1 xqp} {xb2 xb1 xqbp}] latch_p_items latch_p_reach
lassign [mirrored 1 xck1n {xa4 xa3 xqn} {xb4 xb3 xqbn}] latch_n_items latch_n_reach
set reach [expr {max($input_reach, $cross_n_reach, $cross_p_reach, $latch_p_reach, $latch_n_reach)}]

# Trunks over the devices, close to the axis to keep lp and ln short; P half's nets left
set trunk_pitch 1.0
proc trunk_x {index side} {
    global trunk_pitch
    return [expr {($side eq "p" ? -1 : 1) * $index * $trunk_pitch}]
}
set edge_x [expr {max($reach, [trunk_x 10 n]) + 1.0}]
set left_x [expr {-$edge_x - 0.5}]
set right_x [expr {$edge_x + 0.5}]

# TAPS
# Substrate and well taps in local interconnect under the band boundaries, joined to the side
# rails, so that the Metal1 drops pass over them and every diffusion meets LU.2.
proc tap_strip {y type} {
    global left_x right_x
    set implant [expr {$type eq "n" ? "nsd" : "psd"}]
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    rect $implant $left_x [expr {$y - 0.3}] $right_x [expr {$y + 0.3}]
    rect $contact [expr {$left_x + 0.3}] [expr {$y - 0.085}] [expr {$right_x - 0.3}] [expr {$y + 0.085}]
    rect li $left_x [expr {$y - 0.165}] $right_x [expr {$y + 0.165}]
}

proc tap_column {x y1 y2 type} {
    set implant [expr {$type eq "n" ? "nsd" : "psd"}]
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    rect $implant [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.215}] [expr {$x + 0.085}] [expr {$y2 - 0.215}]
    rect li [expr {$x - 0.17}] [expr {$y1 + 0.13}] [expr {$x + 0.17}] [expr {$y2 - 0.13}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.215}] [expr {$x + 0.085}] [expr {$y2 - 0.215}]
    rect m1 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
}

# STACK
set cursor 0.9
tap_strip 0.3 p
mos_row input 1 $input_items
tap_strip $cursor p
mos_row cross_n 1 $cross_n_items

# Crossing band: the one place where lp and ln pass the axis, between grounded rails, so that
# both see the same neighbours
tap_strip $cursor p
set crossing_slots {VSS lp VSS_middle ln VSS_top}
band crossing [expr {$cursor + 0.2}] 1 $crossing_slots 1
set cursor [expr {$cursor + 0.2 + [band_height $crossing_slots] + 0.3}]
tap_strip $cursor p
mos_row cross_p 1 $cross_p_items
set well_bottom [expr {[dict get $bands cross_p_gate base] - 0.3}]
tap_strip $cursor n
mos_row latch_p 1 $latch_p_items
set well_top [expr {$cursor - 0.7}]
tap_strip $cursor p
mos_row latch_n 1 $latch_n_items
set top_tap [expr {$cursor + 0.1}]
tap_strip $top_tap p
set top_edge [expr {$top_tap + 0.3}]

rect nwell [expr {$left_x - 0.5}] $well_bottom [expr {$right_x + 0.5}] $well_top
foreach x [list $left_x $right_x] {
    tap_column $x 0.0 [expr {$well_bottom - 0.8}] p
    tap_column $x [expr {$well_bottom + 0.6}] [expr {$well_top - 0.6}] n
    tap_column $x [expr {$well_top + 0.4}] $top_edge p
}

# TRUNKS
# The P half's nets left of the axis, the N half's right of it, in mirrored positions, lp and ln
# nearest the axis. Each cross-coupled gate reaches its net through a second trunk on the far
# half, which meets the first in the crossing band, and a grounded trunk parts the two. The
# grounded trunks also join the SR latch's NMOS above the well to the ground below it.
trunk CLK 0 {input_gate cross_p_gate latch_p_gate latch_n_gate}
foreach side {p n} far {n p} drive {dp dn} node {lp ln} inverted {lpi lni} state {holdb hold} output {Q QB} {
    trunk $node [trunk_x 1 $side] {cross_n_sd cross_n_gate crossing cross_p_sd cross_p_gate}
    trunk VSS [trunk_x 2 $side] {cross_n_sd crossing latch_n_sd}
    trunk $node [trunk_x 3 $far] {cross_n_gate crossing cross_p_gate}
    trunk $drive [trunk_x 4 $side] {input_sd cross_n_sd cross_p_sd}
    trunk cancel [trunk_x 5 $side] {input_sd cross_n_sd cross_p_sd}
    trunk clock_bar [trunk_x 6 $side] {cross_n_gate cross_p_gate latch_p_sd latch_n_sd}
    trunk $inverted [trunk_x 7 $side] {cross_n_sd cross_p_sd latch_p_gate latch_n_gate}
    trunk $state [trunk_x 8 $side] {latch_p_sd latch_p_gate latch_n_sd latch_n_gate}
    trunk $output [trunk_x 9 $side] {latch_p_sd latch_n_sd}
}

# Grounded rails of the crossing band, beyond the reach of either net
foreach slot {VSS VSS_middle VSS_top} {
    touch crossing $slot [trunk_x 4 p]
    touch crossing $slot [trunk_x 4 n]
}

# SUPPLIES
# Every supply rail reaches the tap columns on both sides.
dict for {key xs} $touches {
    lassign $key band_name net
    if {![regexp {^(VSS|VDD)} $net]} { continue }
    foreach x [list $left_x $right_x] {
        touch $band_name $net $x
        via1_at $x [rail_y $band_name $net $x]
    }
}

# PORTS
foreach net {INP INN} side {p n} {
    set x [trunk_x 10 $side]
    set y [rail_y input_gate $net $x]
    touch input_gate $net $x
    pin $net m2 [expr {$x - 0.5}] [expr {$y - 0.15}] [expr {$x + 0.5}] [expr {$y + 0.15}]
}
draw_rails
set y [rail_y input_gate CLK 0]
pin CLK m3 -0.25 [expr {$y - 0.5}] 0.25 [expr {$y + 0.5}]
foreach net {Q QB} side {p n} {
    set x [trunk_x 9 $side]
    set y [rail_y latch_n_sd $net $x]
    pin $net m3 [expr {$x - 0.25}] [expr {$y - 0.5}] [expr {$x + 0.25}] [expr {$y + 0.5}]
}
pin VSS m1 [expr {$left_x - 0.2}] 1.0 [expr {$left_x + 0.2}] 2.0
pin VDD m1 [expr {$left_x - 0.2}] [expr {$well_bottom + 1.0}] [expr {$left_x + 0.2}] [expr {$well_bottom + 2.0}]

# OUTPUT
file mkdir [file dirname $out_gds]
select top cell
gds write $out_gds
quit -noprompt
