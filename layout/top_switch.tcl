snap internal
set root [pwd]
set out_gds build/layout/top_switch.gds

# GRID
# All coordinates below are in um and snapped to the 5 nm grid.
proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Via1 on a vertical Metal1 strip, with both enclosures widened along the strip, so that the
# strips of a single finger can take vias side by side at the same height
proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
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

# Substrate or well tap along a rectangle, with its Metal1
proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
}

# SCHEMATIC DEVICES
# Sizes, fingers and nets come from the committed netlist, so the drawing cannot drift from it.
set devices {}
set handle [open $root/spice/top_switch.spice]
while {[gets $handle line] >= 0} {
    if {![regexp {^x(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) nf=(\S+)} \
            $line -> name drain gate source body model width length fingers]} {
        continue
    }
    lappend devices [dict create name $name drain $drain gate $gate source $source model $model \
        width $width length $length fingers $fingers]
}
close $handle

# Each device belongs to the TOPP side, the TOPN side or the axis between them
proc place_of {device} {
    set nets [list [dict get $device drain] [dict get $device source]]
    if {"TOPP" in $nets && "TOPN" in $nets} { return axis }
    if {"TOPP" in $nets} { return p }
    if {"TOPN" in $nets} { return n }
    error "device [dict get $device name] touches neither top plate"
}

proc is_pfet {device} { return [string match *pfet* [dict get $device model]] }

set column {}
foreach device $devices {
    set where [place_of $device]
    set kind [expr {[is_pfet $device] ? "pfet" : "nfet"}]
    if {$where eq "axis"} {
        if {[dict get $device fingers] != 1} {
            error "device [dict get $device name] on the axis must be a single finger"
        }
        if {$kind eq "pfet"} {
            lappend column $device
        } else {
            set axis_nfet $device
        }
    } else {
        dict set side_device $where $kind $device
    }
}
foreach kind {pfet nfet} {
    foreach key {model width length fingers} {
        if {[dict get $side_device p $kind $key] ne [dict get $side_device n $kind $key]} {
            error "the two side ${kind}s differ in $key, so the sides can't mirror each other"
        }
    }
}

# DEVICE CELLS
# Single fingers take gate contacts at both ends, so that stacked fingers share them. The side
# devices have their contacts on top only, with the finger pitch stretched to fit them.
proc device_cell {device both_ends} {
    set model [dict get $device model]
    set fingers [dict get $device fingers]
    set finger [expr {round(double([dict get $device width]) / $fingers * 100.0) / 100.0}]
    set length [dict get $device length]
    set name [format "top_switch_%s_w%d_l%d_nf%d" [string map {sky130_fd_pr__ ""} $model] \
        [expr {round($finger * 1000)}] [expr {round($length * 1000)}] $fingers]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::${model}_draw [list w $finger l $length nf $fingers m 1 guard 0 \
            topc 1 botc $both_ends min_allc 0 min_effl 0.26 \
            full_metal 1 viasrc 100 viadrn 100 viagate 100 diffcov 100 polycov 100 \
            glc 0 grc 0 gtc 0 gbc 0 tbcov 100 rlcov 100 poverlap 0 doverlap 1]
    }
    load $name
    box values -20000 -20000 20000 20000
    select area m1
    set bbox [select bbox]
    select clear
    select area pdiff
    select more area ndiff
    set diffusion [select bbox]
    select clear
    set pitch [expr {($fingers > 1 ? max($length, 0.26) : $length) + 0.29}]
    return [dict create name $name pitch $pitch fingers $fingers \
        m1_bottom [expr {[lindex $bbox 1] / 200.0}] m1_top [expr {[lindex $bbox 3] / 200.0}] \
        diff_bottom [expr {[lindex $diffusion 1] / 200.0}] diff_top [expr {[lindex $diffusion 3] / 200.0}] \
        half_width [expr {[lindex $diffusion 2] / 200.0}]]
}

set column_cell [device_cell [lindex $column 0] 1]
foreach device $column {
    if {[device_cell $device 1] ne $column_cell} {
        error "the fingers of the shorting pfet differ in size"
    }
}
set axis_nfet_cell [device_cell $axis_nfet 0]
set side_pfet_cell [device_cell [dict get $side_device p pfet] 0]
set side_nfet_cell [device_cell [dict get $side_device p nfet] 0]

# TOP CELL
load top_switch -silent
box values 0 0 0 0

# FLOORPLAN
# Everything is drawn for the TOPP side at negative x and repeated for the TOPN side at positive
# x, so the cell is its own mirror image about x = 0 with TOPP and TOPN exchanged. The shorting
# fingers stand on that axis. STB comes down the axis from the top and ST up from the bottom,
# each in Metal3, and each top-plate lead runs in Metal3 beside them with a grounded Metal3
# shield between.
set spine_half 0.2
set shield_x 0.85
set shield_half 0.15
set lead_x 1.6
set lead_half 0.2
set strip_x 0.22  ;# Metal1 strips of a single finger

set column_pitch [expr {[dict get $column_cell m1_top] - [dict get $column_cell m1_bottom] - 0.23}]
set pad_offset [expr {[dict get $column_cell m1_top] - 0.115}]
set fingers_stacked [llength $column]

# Vertical stack from the bottom edge
set vss_rail 0.8
set nfet_pad [expr {$vss_rail + 0.6 + [dict get $side_nfet_cell m1_top] - [dict get $side_nfet_cell diff_bottom]}]
set well_bottom [expr {$nfet_pad + 1.1}]
set well_tap [expr {$well_bottom + 0.75}]
set column_bottom_pad [expr {$well_tap + 1.1}]
set column_base [expr {$column_bottom_pad + $pad_offset}]
set column_top_pad [expr {$column_base + ($fingers_stacked - 1) * $column_pitch + $pad_offset}]
set vref_bar [expr {$column_top_pad + 1.1}]
set top_tap [expr {$vref_bar + 1.0}]
set well_top [expr {$top_tap + 0.75}]
set cell_top [expr {$well_top + 0.6}]

# Side devices: the pfet hangs from the topmost STB pad, the nfet from the ST bar
set side_pfet_x [expr {$lead_x + $lead_half + 0.8 + [dict get $side_pfet_cell half_width]}]
set side_pfet_y [expr {$column_top_pad + 0.115 - [dict get $side_pfet_cell m1_top]}]
set side_pfet_bottom [expr {$side_pfet_y + [dict get $side_pfet_cell m1_bottom]}]
set plate_rail [expr {$side_pfet_bottom - 0.5}]
set vref_rail [expr {$side_pfet_bottom - 1.1}]
set side_nfet_x [expr {$lead_x + $lead_half + 0.8 + [dict get $side_nfet_cell half_width]}]
set vref_x [expr {$side_pfet_x + [dict get $side_pfet_cell half_width] + 1.0}]
set ring_x [expr {$vref_x + 1.0}]
set edge_x [expr {$ring_x + 0.9}]
set lead_top [expr {$plate_rail + 0.3}]

# Strip k of a device at centre x, from the left: even strips are sources, odd strips drains
proc strip_x {cell x k} {
    return [expr {$x + ($k - [dict get $cell fingers] / 2.0) * [dict get $cell pitch]}]
}

# On the TOPN side the strips are counted from the right, so that both sides mirror each other
proc net_of_strip {device cell k sign} {
    if {$sign > 0} { set k [expr {[dict get $cell fingers] - $k}] }
    return [dict get $device [expr {$k % 2 ? "drain" : "source"}]]
}

# THE TWO SIDES
foreach sign {-1 1} plate {TOPP TOPN} side {p n} {
    # Shorting fingers: the strip on this side of the axis belongs to this side's plate
    for {set k 0} {$k < $fingers_stacked} {incr k} {
        set y [expr {$column_base + $k * $column_pitch}]
        set x [expr {$sign * $strip_x}]
        via1_at $x $y
        rect m2 [expr {$sign * ($lead_x + 0.19)}] [expr {$y - 0.2}] [expr {$x - $sign * 0.13}] [expr {$y + 0.2}]
        via2_at [expr {$sign * $lead_x}] $y
    }

    # Shorting nfet, same way
    set nfet_mid [expr {$nfet_pad - 0.115 - [dict get $axis_nfet_cell m1_top] + \
        ([dict get $axis_nfet_cell diff_bottom] + [dict get $axis_nfet_cell diff_top]) / 2.0}]
    via1_at [expr {$sign * $strip_x}] $nfet_mid
    rect m2 [expr {$sign * ($lead_x + 0.19)}] [expr {$nfet_mid - 0.2}] [expr {$sign * ($strip_x - 0.13)}] [expr {$nfet_mid + 0.2}]
    via2_at [expr {$sign * $lead_x}] $nfet_mid

    # Side pfet: plate strips rise to the plate rail, VREF strips to the VREF rail below it
    set device [dict get $side_device $side pfet]
    set cell $side_pfet_cell
    set x [expr {$sign * $side_pfet_x}]
    place [dict get $cell name] $x $side_pfet_y
    set fingers [dict get $cell fingers]
    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [strip_x $cell $x $k]
        set net [net_of_strip $device $cell $k $sign]
        set level [expr {$net eq $plate ? $plate_rail : $vref_rail}]
        rect m1 [expr {$sx - 0.115}] [expr {$level - 0.18}] [expr {$sx + 0.115}] [expr {$side_pfet_bottom + 0.1}]
        via1_at $sx $level
    }
    set first [strip_x $cell $x 0]
    set last [strip_x $cell $x $fingers]
    set inner [expr {$sign > 0 ? min($first, $last) : max($first, $last)}]
    set outer [expr {$sign > 0 ? max($first, $last) : min($first, $last)}]
    rect m2 [expr {$sign * ($lead_x + 0.19)}] [expr {$plate_rail - 0.15}] [expr {$outer - $sign * 0.3}] [expr {$plate_rail + 0.15}]
    via2_at [expr {$sign * $lead_x}] $plate_rail
    rect m2 [expr {$sign * ($vref_x + 0.19)}] [expr {$vref_rail - 0.15}] $inner [expr {$vref_rail + 0.15}]
    via2_at [expr {$sign * $vref_x}] $vref_rail

    # Its gate pads joined in Metal1, then Metal2 to the STB spine on the axis
    set span [expr {($fingers - 1) / 2.0 * [dict get $cell pitch] + 0.145}]
    rect m1 [expr {$x - $span}] [expr {$column_top_pad - 0.115}] [expr {$x + $span}] [expr {$column_top_pad + 0.115}]
    set gate_end [expr {$x - $sign * (($fingers - 1) / 2.0 * [dict get $cell pitch])}]
    rect m1 [expr {$gate_end - 0.16}] [expr {$column_top_pad - 0.13}] [expr {$gate_end + 0.16}] [expr {$column_top_pad + 0.13}]
    rect via1 [expr {$gate_end - 0.13}] [expr {$column_top_pad - 0.13}] [expr {$gate_end + 0.13}] [expr {$column_top_pad + 0.13}]
    rect m2 0 [expr {$column_top_pad - 0.16}] [expr {$gate_end + $sign * 0.16}] [expr {$column_top_pad + 0.16}]

    # Side nfet: plate strip to the lead, VREF strip to the VREF line, gate to the ST bar
    set device [dict get $side_device $side nfet]
    set cell $side_nfet_cell
    set x [expr {$sign * $side_nfet_x}]
    place [dict get $cell name] $x [expr {$nfet_pad + 0.115 - [dict get $cell m1_top]}]
    for {set k 0} {$k <= [dict get $cell fingers]} {incr k} {
        set sx [strip_x $cell $x $k]
        via1_at $sx $nfet_mid
        if {[net_of_strip $device $cell $k $sign] eq $plate} {
            rect m2 [expr {$sign * ($lead_x - 0.19)}] [expr {$nfet_mid - 0.2}] [expr {$sx + $sign * 0.13}] [expr {$nfet_mid + 0.2}]
        } else {
            rect m2 [expr {$sign * ($vref_x + 0.19)}] [expr {$nfet_mid - 0.2}] [expr {$sx - $sign * 0.13}] [expr {$nfet_mid + 0.2}]
            via2_at [expr {$sign * $vref_x}] $nfet_mid
        }
    }
    rect m1 [expr {$x - 0.16}] [expr {$nfet_pad - 0.13}] [expr {$x + 0.16}] [expr {$nfet_pad + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$nfet_pad - 0.13}] [expr {$x + 0.13}] [expr {$nfet_pad + 0.13}]
    rect m2 0 [expr {$nfet_pad - 0.16}] [expr {$x + $sign * 0.16}] [expr {$nfet_pad + 0.16}]

    # Lead from the switches down to the plate's pin, and its shield towards the axis
    rect m3 [expr {$sign * ($lead_x - $lead_half)}] 0 [expr {$sign * ($lead_x + $lead_half)}] $lead_top
    pin $plate m3 [expr {$sign * ($lead_x - $lead_half)}] 0 [expr {$sign * ($lead_x + $lead_half)}] 0.6
    rect m3 [expr {$sign * ($shield_x - $shield_half)}] [expr {$vss_rail - 0.2}] \
        [expr {$sign * ($shield_x + $shield_half)}] $lead_top
    via2_at [expr {$sign * $shield_x}] $vss_rail
    rect via1 [expr {$sign * $shield_x - 0.13}] [expr {$vss_rail - 0.13}] [expr {$sign * $shield_x + 0.13}] [expr {$vss_rail + 0.13}]

    # VREF line from the nfet up to the VREF bar
    rect m3 [expr {$sign * ($vref_x - 0.2)}] [expr {$nfet_mid - 0.2}] [expr {$sign * ($vref_x + 0.2)}] [expr {$vref_bar + 0.2}]
    via2_at [expr {$sign * $vref_x}] $vref_bar
}

# THE AXIS
# Shorting fingers, their shared gate pads on the STB spine
for {set k 0} {$k < $fingers_stacked} {incr k} {
    place [dict get $column_cell name] 0 [expr {$column_base + $k * $column_pitch}]
}
for {set k 0} {$k <= $fingers_stacked} {incr k} {
    set y [expr {$column_bottom_pad + $k * $column_pitch}]
    rect m1 -0.16 [expr {$y - 0.13}] 0.16 [expr {$y + 0.13}]
    rect via1 -0.13 [expr {$y - 0.13}] 0.13 [expr {$y + 0.13}]
    via2_at 0 $y
}
rect m3 [expr {-$spine_half}] $column_bottom_pad $spine_half $cell_top
pin STB m3 [expr {-$spine_half}] [expr {$cell_top - 0.6}] $spine_half $cell_top

# Shorting nfet with its gate on the ST spine
place [dict get $axis_nfet_cell name] 0 [expr {$nfet_pad + 0.115 - [dict get $axis_nfet_cell m1_top]}]
rect m1 -0.16 [expr {$nfet_pad - 0.13}] 0.16 [expr {$nfet_pad + 0.13}]
rect via1 -0.13 [expr {$nfet_pad - 0.13}] 0.13 [expr {$nfet_pad + 0.13}]
via2_at 0 $nfet_pad
rect m3 [expr {-$spine_half}] 0 $spine_half [expr {$nfet_pad + 0.165}]
pin ST m3 [expr {-$spine_half}] 0 $spine_half 0.6

# VREF BAR
rect m2 [expr {-$vref_x - 0.2}] [expr {$vref_bar - 0.2}] [expr {$vref_x + 0.2}] [expr {$vref_bar + 0.2}]
pin VREF m2 [expr {-$vref_x - 0.2}] [expr {$vref_bar - 0.2}] [expr {-$vref_x + 0.8}] [expr {$vref_bar + 0.2}]

# WELL AND TAPS
# One n-well at VDD holds every pfet, with a tap ring around it; the nfets sit on a VSS tap rail.
rect nwell [expr {-$edge_x}] $well_bottom $edge_x $well_top
tap nsd nsc [expr {-$ring_x - 0.3}] [expr {$top_tap - 0.3}] [expr {$ring_x + 0.3}] [expr {$top_tap + 0.3}]
tap nsd nsc [expr {-$ring_x - 0.3}] [expr {$well_tap - 0.3}] [expr {$ring_x + 0.3}] [expr {$well_tap + 0.3}]
foreach sign {-1 1} {
    tap nsd nsc [expr {$sign * $ring_x - 0.3}] [expr {$well_tap - 0.3}] [expr {$sign * $ring_x + 0.3}] [expr {$top_tap + 0.3}]
}
pin VDD m1 [expr {-$ring_x - 0.26}] [expr {$top_tap - 0.26}] [expr {-$ring_x + 0.74}] [expr {$top_tap + 0.26}]
tap psd psc [expr {-$ring_x - 0.3}] [expr {$vss_rail - 0.3}] [expr {$ring_x + 0.3}] [expr {$vss_rail + 0.3}]
pin VSS m1 [expr {-$ring_x - 0.26}] [expr {$vss_rail - 0.26}] [expr {-$ring_x + 0.74}] [expr {$vss_rail + 0.26}]

# OUTPUT
file mkdir [file dirname $out_gds]
select top cell
gds write $out_gds
quit -noprompt
