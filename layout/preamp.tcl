snap internal
set root [pwd]
set out_gds build/layout/preamp.gds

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
set handle [open $root/spice/preamp.spice]
set inside 0
while {[gets $handle line] >= 0} {
    regsub {\$.*} $line "" line
    if {[regexp {^\.subckt preamp } $line]} { set inside 1 }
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
    if {![dict exists $devices $name]} { error "spice/preamp.spice has no device $name" }
    return [dict get $devices $name]
}

# DEVICE CELLS
# One generator cell for each size and gate side, with the gate contacts on one side only.
set cells [dict create]
proc mos_cell {model finger length fingers gate_side} {
    global cells
    set name [format "preamp_%s_w%d_l%d_nf%d_%s" [string map {sky130_fd_pr__ ""} $model] \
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
    load preamp -silent
    return $cell
}

proc device_cell {name gate_side} {
    set device [device $name]
    set fingers [dict get $device nf]
    set finger [expr {round(double([dict get $device w]) / $fingers * 100.0) / 100.0}]
    return [mos_cell [dict get $device model] $finger [dict get $device l] $fingers $gate_side]
}

# Resistor segment with its end contacts on Metal1
proc res_cell {name} {
    global cells
    set device [device $name]
    set width [dict get $device w]
    set length [dict get $device l]
    set cell_name [format "preamp_res_w%d_l%d" [expr {round($width * 1000)}] [expr {round($length * 1000)}]]
    if {[dict exists $cells $cell_name]} { return [dict get $cells $cell_name] }
    load $cell_name -silent
    box values 0 0 0 0
    set kind [format "sky130_fd_pr__res_high_po_%s" [string map {. p} [format "%.2f" $width]]]
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] [list w $width l $length guard 0 endcov 100]]
    box values -40000 -40000 40000 40000
    select area m1
    set bbox [select bbox]
    select clear
    set cell [dict create name $cell_name m1_bottom [expr {[lindex $bbox 1] / 200.0}] \
        m1_top [expr {[lindex $bbox 3] / 200.0}] half [expr {$width / 2.0}]]
    dict set cells $cell_name $cell
    load preamp -silent
    return $cell
}

# BANDS AND RAILS
# Each row has a band of Metal2 rails on either side, one rail a net. Sources and drains run up
# or down to their rails in Metal1, and Metal3 trunks join the rails of one net across bands.
set rail_pitch 0.7
set bands [dict create]
set touches [dict create]

proc band {name base direction nets} {
    global bands
    dict set bands $name [dict create base $base direction $direction nets $nets]
}

proc band_height {nets} {
    global rail_pitch
    return [expr {[llength $nets] * $rail_pitch + 0.3}]
}

proc rail_y {band_name net} {
    global bands rail_pitch
    set band [dict get $bands $band_name]
    set index [lsearch [dict get $band nets] $net]
    if {$index < 0} { error "band $band_name has no rail $net" }
    return [expr {[dict get $band base] + [dict get $band direction] * (0.5 + $index * $rail_pitch)}]
}

proc touch {band_name net x} {
    global touches
    dict lappend touches "$band_name $net" $x
}

# Metal1 from a device at y = from to its rail, ending flush at the device end
proc drop {band_name net x from} {
    set y [rail_y $band_name $net]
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
        set y [rail_y $band_name $net]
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
        set y [rail_y $band_name $net]
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
    }
}

# Substrate tap under the boundary between two bands, in local interconnect only so that the
# Metal1 drops pass over it; it keeps every n-diffusion within the 15 um of LU.2.
proc tap_strip {y} {
    global ring_x
    if {$y < 2.0} { return }
    rect psd [expr {-$ring_x}] [expr {$y - 0.3}] $ring_x [expr {$y + 0.3}]
    rect psc [expr {-$ring_x + 0.3}] [expr {$y - 0.085}] [expr {$ring_x - 0.3}] [expr {$y + 0.085}]
    rect li [expr {-$ring_x}] [expr {$y - 0.165}] $ring_x [expr {$y + 0.165}]
}

# ROWS
# A row places transistors with their source and drain Metal1 edge on one line. With direction 1
# the sources and drains run up and the gates down; with -1 the other way. Strip k of a device is
# its source when k is even, so the outer strips of an even-fingered device are sources.
set cursor 0.0

proc mos_row {name direction items} {
    global cursor
    tap_strip $cursor
    set sd_nets {}
    set gate_nets {}
    set depth 0
    foreach item $items {
        lassign $item device_name x
        lassign [dict get [device $device_name] nets] drain gate source
        foreach net [list $source $drain] { if {[lsearch $sd_nets $net] < 0} { lappend sd_nets $net } }
        if {[lsearch $gate_nets $gate] < 0} { lappend gate_nets $gate }
        set cell [device_cell $device_name [expr {$direction > 0 ? "bottom" : "top"}]]
        set depth [expr {max($depth, [dict get $cell m1_top] - [dict get $cell m1_bottom])}]
    }
    if {$direction > 0} {
        set gate_edge [expr {$cursor + [band_height $gate_nets]}]
        set edge [expr {$gate_edge + $depth}]
        band ${name}_gate $gate_edge -1 $gate_nets
        band ${name}_sd $edge 1 $sd_nets
        set cursor [expr {$edge + [band_height $sd_nets]}]
    } else {
        set edge [expr {$cursor + [band_height $sd_nets]}]
        set gate_edge [expr {$edge + $depth}]
        band ${name}_sd $edge -1 $sd_nets
        band ${name}_gate $gate_edge 1 $gate_nets
        set cursor [expr {$gate_edge + [band_height $gate_nets]}]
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
        for {set k 0} {$k <= $fingers} {incr k} {
            set strip [expr {$x + ($k - $fingers / 2.0) * $pitch}]
            drop ${name}_sd [expr {$k % 2 ? $drain : $source}] $strip [expr {$edge - $direction * 0.1}]
        }
        set span [expr {($fingers - 1) / 2.0 * $pitch + 0.145}]
        rect m1 [expr {$x - $span}] [expr {$pad - 0.115}] [expr {$x + $span}] [expr {$pad + 0.115}]
        drop ${name}_gate $gate [expr {$x + $offset}] $pad
    }
}

# Resistor segments side by side, each given as {name x top_net bottom_net}; the first net of
# the device is its top end.
proc res_row {name items} {
    global cursor
    tap_strip $cursor
    set top_nets {}
    set bottom_nets {}
    set depth 0
    foreach item $items {
        lassign $item device_name x top bottom
        if {[lsearch $top_nets $top] < 0} { lappend top_nets $top }
        if {[lsearch $bottom_nets $bottom] < 0} { lappend bottom_nets $bottom }
        set cell [res_cell $device_name]
        set depth [expr {max($depth, [dict get $cell m1_top] - [dict get $cell m1_bottom])}]
    }
    set bottom_edge [expr {$cursor + [band_height $bottom_nets]}]
    set top_edge [expr {$bottom_edge + $depth}]
    band ${name}_bottom $bottom_edge -1 $bottom_nets
    band ${name}_top $top_edge 1 $top_nets
    set cursor [expr {$top_edge + [band_height $top_nets]}]
    foreach item $items {
        lassign $item device_name x top bottom
        set cell [res_cell $device_name]
        set origin [expr {$bottom_edge - [dict get $cell m1_bottom]}]
        place [dict get $cell name] $x $origin
        drop ${name}_top $top $x [expr {$top_edge - 0.3}]
        drop ${name}_bottom $bottom $x [expr {$bottom_edge + 0.3}]
    }
}

# PLACEMENT
load preamp -silent
box values 0 0 0 0

# Input pair: two rows of two-finger units sharing their sources on the tail, A for xinp and B
# for xinn, in ABBA order on the upper row and BAAB on the lower, each row ending in a dummy.
# Units are split from the schematic devices by their finger count.
foreach name {xinp xinn} {
    set fingers [dict get [device $name] nf]
    if {$fingers % 4} { error "$name needs a multiple of four fingers for the two crossed rows" }
}
set units [expr {[dict get [device xinp] nf] / 2}]
set unit_w [expr {double([dict get [device xinp] w]) / $units}]
dict set devices unit_a [dict merge [device xinp] [dict create w $unit_w nf 2]]
dict set devices unit_b [dict merge [device xinn] [dict create w $unit_w nf 2]]
dict set devices unit_dummy [dict merge [device xinp] [dict create w $unit_w nf 2 nets {VSS VSS VSS VSS}]]
set unit_pitch [expr {2 * [dict get [device_cell unit_a bottom] half] + 0.6}]
set per_row [expr {$units + 2}]

proc pair_items {first second} {
    global per_row unit_pitch
    set items {}
    for {set i 0} {$i < $per_row} {incr i} {
        set x [expr {($i - ($per_row - 1) / 2.0) * $unit_pitch}]
        if {$i == 0 || $i == $per_row - 1} {
            set name unit_dummy
        } else {
            set name [expr {($i / 2) % 2 ? $second : $first}]
        }
        lappend items [list $name $x]
    }
    return $items
}
set pair_half [expr {($per_row - 1) / 2.0 * $unit_pitch + [dict get [device_cell unit_a bottom] half]}]

# Trunks beside the pair, P side on the left and N side on the right
set trunk_pitch 1.0
proc side_x {index side} {
    global pair_half trunk_pitch
    set x [expr {$pair_half + 1.2 + $index * $trunk_pitch}]
    return [expr {$side eq "p" ? -$x : $x}]
}
set ring_x [expr {[side_x 3 n] + 1.5}]

# Rows from the bottom: gate hold, tail switch, tail, lower pair row, upper pair row, cascodes
set cursor 1.2
mos_row track 1 [list [list xtrack 0]]
mos_row switch 1 [list [list xamp 0]]
mos_row tail 1 [list [list xtail 0]]
mos_row lower -1 [pair_items unit_b unit_a]
mos_row upper 1 [pair_items unit_a unit_b]
set cascode_x [expr {2 * [dict get [device_cell xcasp bottom] half] + 1.0}]
mos_row cascode 1 [list [list xcasp [expr {-$cascode_x}]] [list xcasn $cascode_x]]

# Loads: each side's segments in P N N P order twice, with a grounded dummy at both ends.
# Each chain runs from VDD through its segments, whose joints alternate between the two ends.
foreach name [dict keys $devices] {
    if {[regexp {^xload([pn])(\d+)$} $name -> side index]} { lappend segments($side) $name }
}
foreach side {p n} {
    set segments($side) [lsort -dictionary $segments($side)]
    if {[llength $segments($side)] != 4} { error "the $side load needs four segments" }
}
dict set devices res_dummy [dict merge [device [lindex $segments(p) 0]] [dict create nets {VSS VSS VSS}]]
set res_pitch [expr {[dict get [device res_dummy] w] + 1.0}]
set order {dummy p n n p p n n p dummy}
set used [dict create p 0 n 0]
set items {}
for {set i 0} {$i < [llength $order]} {incr i} {
    set side [lindex $order $i]
    set x [expr {($i - ([llength $order] - 1) / 2.0) * $res_pitch}]
    if {$side eq "dummy"} {
        lappend items [list res_dummy $x VSS VSS]
        continue
    }
    set name [lindex $segments($side) [dict get $used $side]]
    dict incr used $side
    lassign [dict get [device $name] nets] first second
    # Odd segments of a chain are flipped so that each joint stays at one end
    if {[dict get $used $side] % 2} {
        lappend items [list $name $x $first $second]
    } else {
        lappend items [list $name $x $second $first]
    }
}
res_row load $items
set top_edge [expr {$cursor + 0.6}]

# TRUNKS
foreach side {p n} drain {drain_p drain_n} input {INP INN} output {OUTP OUTN} {
    trunk $drain [side_x 0 $side] {lower_sd upper_sd cascode_sd}
    trunk tail [side_x 1 $side] {tail_sd lower_sd upper_sd}
    trunk $input [side_x 2 $side] {lower_gate upper_gate}
    trunk $output [side_x 3 $side] {cascode_sd load_top}
}
trunk tail_gate 0 {track_sd tail_gate}
set switch_trunk [expr {[dict get [device_cell xamp bottom] half] + 1.0}]
foreach x [list [expr {-$switch_trunk}] $switch_trunk] {
    trunk tail_switch $x {switch_sd tail_sd}
}
trunk VDD 0 {cascode_gate load_top}

# Both outputs' rails span the whole load, so that they carry the same Metal2
foreach net {OUTP OUTN} {
    touch load_top $net [side_x 3 p]
    touch load_top $net [side_x 3 n]
}

# GROUND
# Every ground rail reaches the tap ring on both sides.
dict for {key xs} $touches {
    lassign $key band_name net
    if {$net ne "VSS"} { continue }
    foreach x [list [expr {-$ring_x}] $ring_x] {
        touch $band_name $net $x
        via1_at $x [rail_y $band_name $net]
    }
}

# PORTS
foreach {net band_name} {NBIAS track_sd TRACK track_gate AMP switch_gate} {
    touch $band_name $net [expr {-$ring_x + 1.0}]
    set y [rail_y $band_name $net]
    pin $net m2 [expr {-$ring_x + 0.75}] [expr {$y - 0.15}] [expr {-$ring_x + 1.75}] [expr {$y + 0.15}]
}
draw_rails
foreach net {INP OUTP INN OUTN} side {p p n n} index {2 3 2 3} {
    set x [side_x $index $side]
    set y [rail_y [expr {$net in {INP INN} ? "upper_gate" : "load_top"}] $net]
    pin $net m3 [expr {$x - 0.25}] [expr {$y - 0.5}] [expr {$x + 0.25}] [expr {$y + 0.5}]
}
set vdd_y [rail_y load_top VDD]
pin VDD m2 -1.0 [expr {$vdd_y - 0.15}] 1.0 [expr {$vdd_y + 0.15}]

# TAP RING
set bottom_edge 0.0
foreach {x1 y1 x2 y2} [list \
        [expr {-$ring_x - 0.3}] [expr {$bottom_edge}] [expr {$ring_x + 0.3}] [expr {$bottom_edge + 0.6}] \
        [expr {-$ring_x - 0.3}] [expr {$top_edge}] [expr {$ring_x + 0.3}] [expr {$top_edge + 0.6}] \
        [expr {-$ring_x - 0.3}] $bottom_edge [expr {-$ring_x + 0.3}] [expr {$top_edge + 0.6}] \
        [expr {$ring_x - 0.3}] $bottom_edge [expr {$ring_x + 0.3}] [expr {$top_edge + 0.6}]] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect li [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
pin VSS m1 -1.0 [expr {$bottom_edge + 0.1}] 1.0 [expr {$bottom_edge + 0.5}]

# OUTPUT
file mkdir [file dirname $out_gds]
select top cell
gds write $out_gds
quit -noprompt
