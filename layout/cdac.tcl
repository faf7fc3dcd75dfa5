snap internal
set root [pwd]
set out_gds build/layout/cdac.gds

# GRID
# All coordinates below are in um and snapped to the 5 nm grid.
proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via1_at {x y} {
    box values [u [expr {$x - 0.13}]] [u [expr {$y - 0.13}]] [u [expr {$x + 0.13}]] [u [expr {$y + 0.13}]]
    sky130::via1_draw
}

# Via2 with its Metal3 landing; the Metal2 around it comes from the track or pad below
proc via2_at {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Metal1 lane up to a bottom plate or a trunk, kept 0.32 um tall to fit the lane pitch
proc lane_via {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2_at $x $y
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

# SCHEMATIC SWITCHES
# Sizes, fingers and nets come from the committed netlist, so the drawing cannot drift from it.
set switches {}
set handle [open $root/spice/cdac.spice]
while {[gets $handle line] >= 0} {
    if {![regexp {^x([ir])([pn])([0-9d])([np]) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) nf=(\S+)} \
            $line -> role side bit type drain gate source body model width length fingers]} {
        continue
    }
    lappend switches [dict create role $role side $side bit $bit type $type drain $drain gate $gate \
        source $source model $model width $width length $length fingers $fingers]
}
close $handle

# UNIT CAPACITOR
# The bottom plate surrounds the top plate by 0.6 um, which leaves room for six lanes under it
# and keeps the top plate clear of the gaps, where grounded Metal2 covers the Metal1 lanes.
# The generator's own contact to the bottom plate is erased, because the lanes reach the plate
# from below.
set plate_half 1.35
set unit_pitch_x 3.5
set unit_pitch_y 3.5
set centre_gap 2.0  ;# room for the top-plate bus and its grounded strip, symmetric about the centre
set lane_pitch 0.38
set lane_top 0.95
set via_x 1.0
set pad_half 0.555
set strap_stop 1.35  ;# straps end at the inner edge of the ring plates
set strip_half 0.2  ;# grounded strip under the top-plate bus, 1.2 um from the bottom plates

load cdac_unit -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw {w 1.5 l 1.5 nx 1 ny 1 bconnect 0 tconnect 0 bot_surround 0.6}
box values -4000 -4000 4000 4000
select area mimcap
set cap_centre [expr {([lindex [select bbox] 0] + [lindex [select bbox] 2]) / 400.0}]
select clear
box values [u [expr {$cap_centre + $plate_half}]] -4000 4000 4000
erase

# COMMON-CENTROID ASSIGNMENT
# Quadrant (a, b) counts outwards from the centre of the 32 x 32 core and holds four units
# placed point-symmetrically. The index q interleaves the bits of a XOR b and of a, and its
# trailing zeros pick the bit: bit 9 takes the 128 quads of one checkerboard, bit 8 half of
# the other, and so on down to bit 2 with one quad. The centre quad holds bit 1 on one
# diagonal and bit 0 and the dummy on the other.
#
# Units in the outer columns (b = 15) couple 0.014 fF less to the top plate than the rest,
# because no strap runs over the ring beside them, and units in the two centre rows (a = 0)
# 0.031 fF more, from the bus. The exchanges below give bit 8 four quads of each kind and bit 7
# two, in proportion to the eight and seven of bit 9, and leave bits 5 and 3 at most one of each,
# so that neither error reaches a carry.
set exchanges {{1 15} {0 14} {3 15} {0 10} {5 15} {0 12} {7 15} {0 8}}

proc net_of {row col} {
    global exchanges
    if {$row == 0 || $row == 33 || $col == 0 || $col == 33} { return vss }
    set r [expr {$row - 1}]
    set c [expr {$col - 1}]
    set a [expr {$r < 16 ? 15 - $r : $r - 16}]
    set b [expr {$c < 16 ? 15 - $c : $c - 16}]
    foreach {one other} $exchanges {
        if {[list $a $b] eq $one} {
            lassign $other a b
            break
        }
        if {[list $a $b] eq $other} {
            lassign $one a b
            break
        }
    }
    set q 0
    for {set k 0} {$k < 4} {incr k} {
        set q [expr {$q | (((($a ^ $b) >> $k) & 1) << (2 * $k)) | ((($a >> $k) & 1) << (2 * $k + 1))}]
    }
    if {$q == 0} {
        if {$r == $c} { return 1 }
        return [expr {$r == 15 ? 0 : "d"}]
    }
    set zeros 0
    while {(($q >> $zeros) & 1) == 0} { incr zeros }
    return [expr {9 - $zeros}]
}

set net_order {vss 9 8 7 6 5 4 3 2 1 0 d}  ;# lanes from the top; trunks the other way, ground outermost

# SWITCH CELLS
# Gate contacts on one side only, with the finger pitch stretched so that they fit side by side.
proc switch_cell {device} {
    set model [dict get $device model]
    set fingers [dict get $device fingers]
    set finger [expr {round(double([dict get $device width]) / $fingers * 100.0) / 100.0}]
    set length [dict get $device length]
    set gate_up [expr {[dict get $device type] eq "n"}]
    set name [format "cdac_%s_w%d_l%d_nf%d" [string map {sky130_fd_pr__ ""} $model] \
        [expr {round($finger * 1000)}] [expr {round($length * 1000)}] $fingers]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::${model}_draw [list w $finger l $length nf $fingers m 1 guard 0 \
            topc $gate_up botc [expr {1 - $gate_up}] min_allc 0 min_effl 0.26 \
            full_metal 1 viasrc 100 viadrn 100 viagate 100 diffcov 100 polycov 100 \
            glc 0 grc 0 gtc 0 gbc 0 tbcov 100 rlcov 100 poverlap 0 doverlap 1]
    }
    load $name
    box values -4000 -4000 4000 4000
    select area m1
    set bbox [select bbox]
    select clear
    set pitch [expr {($fingers > 1 ? max($length, 0.26) : $length) + 0.29}]
    return [dict create name $name pitch $pitch fingers $fingers \
        m1_bottom [expr {[lindex $bbox 1] / 200.0}] m1_top [expr {[lindex $bbox 3] / 200.0}]]
}

foreach device $switches {
    set key [dict get $device role][dict get $device side][dict get $device bit][dict get $device type]
    dict set devices $key $device
    dict set cells $key [switch_cell $device]
}

# TOP CELL
load cdac -silent
box values 0 0 0 0

# FLOORPLAN
# P array on the left with its bit trunks further left, N array on the right with its trunks
# further right, and the switch rows under both.
set trunk_pitch 1.0
set trunk_width 0.5
set array_span [expr {33 * $unit_pitch_x}]
set p_origin 16.0
set n_origin [expr {$p_origin + $array_span + $unit_pitch_x + 3.0}]
set switch_top 0.0
set array_bottom [expr {$switch_top + 17.0}]
set left_edge 0.0
set right_edge [expr {$n_origin + $array_span + 16.0}]

proc unit_x {side col} {
    global p_origin n_origin unit_pitch_x
    return [expr {($side eq "p" ? $p_origin : $n_origin) + $col * $unit_pitch_x}]
}
proc unit_y {row} {
    global array_bottom unit_pitch_y centre_gap
    return [expr {$array_bottom + $row * $unit_pitch_y + ($row >= 17 ? $centre_gap : 0)}]
}
proc trunk_x {side net} {
    global net_order trunk_pitch
    set index [expr {[llength $net_order] - 1 - [lsearch $net_order $net]}]
    if {$side eq "p"} {
        return [expr {[unit_x p 0] - 3.75 - $index * $trunk_pitch}]
    }
    return [expr {[unit_x n 33] + 2.75 + $index * $trunk_pitch}]
}

# SWITCH ROWS
# P row: diffusion tops at switch_top, strips run up to the rails above.
# N row: diffusion bottoms at n_row, strips run down to the rails below.
set p_bit_rail [expr {$switch_top + 0.6}]
set p_vin_rail [expr {$switch_top + 1.2}]
set vref_rail [expr {$switch_top + 1.8}]
set tap_rail [expr {$switch_top + 2.7}]

# The deepest device of the P row sets the gate rails, and the N row hangs below them
set p_bottom $switch_top
dict for {key cell} $cells {
    if {[string index $key end] eq "p"} {
        set p_bottom [expr {min($p_bottom, $switch_top - [dict get $cell m1_top] + [dict get $cell m1_bottom])}]
    }
}
set sinb_rail [expr {$p_bottom - 0.6}]
set sin_rail [expr {$sinb_rail - 0.8}]
set n_row [expr {$sin_rail - 5.0}]
set n_bit_rail [expr {$n_row - 0.6}]
set n_vin_rail [expr {$n_row - 1.2}]
set vss_rail [expr {$n_row - 2.0}]
set channel_top [expr {$switch_top + 12.5}]
set channel_pitch 0.8

proc rail {layer y x1 x2 {half 0.15}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Strip k of a device: even strips take net_even, odd strips net_odd
proc strips {center cell net_even net_odd levels direction edge} {
    set fingers [dict get $cell fingers]
    set pitch [dict get $cell pitch]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$center + ($k - $fingers / 2.0) * $pitch}]
        set net [expr {$k % 2 ? $net_odd : $net_even}]
        set level [dict get $levels $net]
        if {$direction > 0} {
            rect m1 [expr {$x - 0.115}] [expr {$edge - 0.1}] [expr {$x + 0.115}] [expr {$level + 0.13}]
        } else {
            rect m1 [expr {$x - 0.115}] [expr {$level - 0.13}] [expr {$x + 0.115}] [expr {$edge + 0.1}]
        }
        if {$net ne "VSS"} { via1_at $x $level }
    }
}

# Gate pads joined by one Metal1 bar, then a stub to the shared rail or to a labelled pin
proc gate {center cell pad direction target} {
    global sin_rail sinb_rail
    set span [expr {([dict get $cell fingers] - 1) / 2.0 * [dict get $cell pitch] + 0.145}]
    rect m1 [expr {$center - $span}] [expr {$pad - 0.115}] [expr {$center + $span}] [expr {$pad + 0.115}]
    if {$target eq "SIN" || $target eq "SINB"} {
        set end [expr {$target eq "SIN" ? $sin_rail : $sinb_rail}]
        via1_at $center $end
        set name ""
    } else {
        set end [expr {$pad + $direction * 0.6}]
        set name $target
    }
    set y1 [expr {min($pad, $end)}]
    set y2 [expr {max($pad, $end)}]
    if {$name eq ""} {
        rect m1 [expr {$center - 0.13}] $y1 [expr {$center + 0.13}] $y2
    } else {
        pin $name m1 [expr {$center - 0.13}] $y1 [expr {$center + 0.13}] $y2
    }
}

proc half_width {cell} {
    return [expr {[dict get $cell fingers] / 2.0 * [dict get $cell pitch] + 0.45}]
}

# One transistor with its strips and gate; returns its right edge and the x of its last strip
proc transistor {device cell left row} {
    global switch_top n_row p_bit_rail p_vin_rail vref_rail n_bit_rail n_vin_rail vss_rail
    set center [expr {$left + [half_width $cell]}]
    set source [dict get $device source]
    set drain [dict get $device drain]
    if {$row eq "p"} {
        set origin [expr {$switch_top - [dict get $cell m1_top]}]
        set pad [expr {$origin + [dict get $cell m1_bottom] + 0.115}]
        set levels [dict create VREF $vref_rail VINP $p_vin_rail VINN $p_vin_rail]
        set bit_rail $p_bit_rail
        set direction 1
        set edge $switch_top
    } else {
        set origin [expr {$n_row - [dict get $cell m1_bottom]}]
        set pad [expr {$origin + [dict get $cell m1_top] - 0.115}]
        set levels [dict create VSS $vss_rail VINP $n_vin_rail VINN $n_vin_rail]
        set bit_rail $n_bit_rail
        set direction -1
        set edge $n_row
    }
    foreach net [list $source $drain] {
        if {[string match b* $net]} { dict set levels $net $bit_rail }
    }
    place [dict get $cell name] $center $origin
    strips $center $cell $source $drain $levels $direction $edge
    gate $center $cell $pad [expr {-$direction}] [dict get $device gate]
    return [list [expr {$center + [half_width $cell]}] \
        [expr {$center + ([dict get $cell fingers] / 2.0) * [dict get $cell pitch]}]]
}

# ARRAYS
set trunk_top {}
foreach side {p n} {
    for {set row 0} {$row < 34} {incr row} {
        set y [unit_y $row]
        set present {}
        for {set col 0} {$col < 34} {incr col} {
            set net [net_of $row $col]
            set x [unit_x $side $col]
            place cdac_unit [expr {$x - $cap_centre}] $y

            # Ring units have the top plate joined to the bottom plate, and both to the ground shield
            if {$net eq "vss"} {
                rect m4 [expr {$x - $pad_half}] [expr {$y - 0.3}] [expr {$x + $via_x + 0.16}] [expr {$y + 0.3}]
                box values [u [expr {$x + $via_x - 0.16}]] [u [expr {$y - 0.16}]] [u [expr {$x + $via_x + 0.16}]] [u [expr {$y + 0.16}]]
                sky130::via3_draw
                rect m2 [expr {$x + $via_x - 0.19}] [expr {$y - 0.16}] [expr {$x + $plate_half + 0.05}] [expr {$y + 0.16}]
                via2_at [expr {$x + $via_x}] $y
                continue
            }
            if {[lsearch $present $net] < 0} { lappend present $net }
            lappend reach($net) [expr {$x + $via_x}]
        }
        set lanes {}
        foreach net $net_order {
            if {[lsearch $present $net] >= 0} { lappend lanes $net }
        }
        set index 0
        foreach net $lanes {
            set lane_y [expr {$y + $lane_top - $index * $lane_pitch}]
            foreach via $reach($net) { lane_via $via $lane_y }
            set trunk [trunk_x $side $net]
            if {$side eq "p"} {
                rect m1 [expr {$trunk - 0.25}] [expr {$lane_y - 0.07}] [expr {[lindex [lsort -real $reach($net)] end] + 0.3}] [expr {$lane_y + 0.07}]
            } else {
                rect m1 [expr {[lindex [lsort -real $reach($net)] 0] - 0.3}] [expr {$lane_y - 0.07}] [expr {$trunk + 0.25}] [expr {$lane_y + 0.07}]
            }
            lane_via $trunk $lane_y
            dict set trunk_top $side $net $lane_y
            incr index
        }
        array unset reach
    }

    # Metal2 shields over the lanes in every gap between units, tied to the ground trunk
    set gap [expr {$unit_pitch_x - 2 * $plate_half}]
    set ground [trunk_x $side vss]
    for {set col -1} {$col < 34} {incr col} {
        set x [expr {[unit_x $side $col] + $plate_half}]
        rect m2 [expr {$x - 0.02}] [expr {[unit_y 0] - $plate_half}] [expr {$x + $gap + 0.02}] [expr {[unit_y 33] + $plate_half}]
    }
    for {set row 0} {$row < 33} {incr row} {
        set y1 [expr {[unit_y $row] + $plate_half - 0.09}]
        set y2 [expr {[unit_y [expr {$row + 1}]] - $plate_half + 0.09}]
        rect m2 [expr {min($ground, [unit_x $side 0] - $plate_half - $gap) - 0.25}] $y1 \
            [expr {max($ground, [unit_x $side 33] + $plate_half + $gap) + 0.25}] $y2
        via2_at $ground [expr {($y1 + $y2) / 2.0}]
    }
    dict set trunk_top $side vss [expr {[unit_y 33] - $plate_half}]

    # Top-plate straps over the core columns, joined by one bus in the centre gap
    # The straps run on across the outer gaps to the ring plates, so that the units of the first
    # and last rows see the same strap fringe as the rest of the core.
    for {set col 1} {$col <= 32} {incr col} {
        set x [unit_x $side $col]
        rect m4 [expr {$x - $pad_half}] [expr {[unit_y 0] + $strap_stop}] [expr {$x + $pad_half}] [expr {[unit_y 33] - $strap_stop}]
    }

    # Grounded Metal3 strip under the bus, on the Metal2 shield of the centre gap
    set strip_y [expr {([unit_y 16] + [unit_y 17]) / 2.0}]
    rect m3 [expr {[unit_x $side 0] - $plate_half}] [expr {$strip_y - $strip_half}] \
        [expr {[unit_x $side 33] + $plate_half}] [expr {$strip_y + $strip_half}]
    for {set col 0} {$col < 33} {incr col} {
        via2_at [expr {[unit_x $side $col] + $unit_pitch_x / 2.0}] $strip_y
    }
    set bus_y1 [expr {([unit_y 16] + [unit_y 17]) / 2.0 - 0.3}]
    set bus_y2 [expr {$bus_y1 + 0.6}]
    # The bus stops short of the bit trunks, and the pins face each other across the middle
    if {$side eq "p"} {
        set x1 [expr {[unit_x p 1] - $pad_half}]
        set x2 [expr {[unit_x p 33] + 2.5}]
        rect m4 $x1 $bus_y1 $x2 $bus_y2
        pin TOPP m4 [expr {$x2 - 1.0}] $bus_y1 $x2 $bus_y2
    } else {
        set x1 [expr {[unit_x n 0] - 2.5}]
        set x2 [expr {[unit_x n 32] + $pad_half}]
        rect m4 $x1 $bus_y1 $x2 $bus_y2
        pin TOPN m4 $x1 $bus_y1 [expr {$x1 + 1.0}] $bus_y2
    }
}

# SLICES AND CHANNEL
# Each bit has a slice of switches under its own array, fed by one Metal3 drop from the channel.
set slice_nets {9 8 7 6 5 4 3 2 1 0 d}

# A slice is as wide as its wider row of switches
proc row_width {side net row} {
    global cells
    set width 0.8
    foreach role {r i} {
        set key $role$side$net$row
        if {[dict exists $cells $key]} {
            set width [expr {$width + 2 * [half_width [dict get $cells $key]] + 0.9}]
        }
    }
    return $width
}

foreach side {p n} {
    set left [expr {[unit_x $side 0] - 1.0}]
    set index 0
    foreach net $slice_nets {
        set drop [expr {$left + 0.25}]
        set channel_y [expr {$channel_top - $index * $channel_pitch}]

        # P row: reference pfet then input pfet; N row: input nfet then reference nfet
        set p_cursor [expr {$left + 0.8}]
        set n_cursor [expr {$left + 0.8}]
        set p_reach $drop
        set n_reach $drop
        foreach {role row} {r p i p i n r n} {
            set key $role$side$net$row
            if {![dict exists $cells $key]} { continue }
            set device [dict get $devices $key]
            if {$row eq "p"} {
                lassign [transistor $device [dict get $cells $key] $p_cursor p] p_cursor strip_end
                set p_reach [expr {max($p_reach, $strip_end)}]
                set p_cursor [expr {$p_cursor + 0.9}]
            } else {
                lassign [transistor $device [dict get $cells $key] $n_cursor n] n_cursor strip_end
                set n_reach [expr {max($n_reach, $strip_end)}]
                set n_cursor [expr {$n_cursor + 0.9}]
            }
        }
        rail m2 $p_bit_rail [expr {$drop - 0.25}] [expr {$p_reach + 0.2}]
        rail m2 $n_bit_rail [expr {$drop - 0.25}] [expr {$n_reach + 0.2}]
        via2_at $drop $p_bit_rail
        via2_at $drop $n_bit_rail
        rect m3 [expr {$drop - 0.25}] [expr {$n_bit_rail - 0.2}] [expr {$drop + 0.25}] [expr {$channel_y + 0.2}]

        # Channel track from the trunk to the drop
        set trunk [trunk_x $side $net]
        rect m2 [expr {min($trunk, $drop) - 0.25}] [expr {$channel_y - 0.2}] [expr {max($trunk, $drop) + 0.25}] [expr {$channel_y + 0.2}]
        via2_at $drop $channel_y
        via2_at $trunk $channel_y
        rect m3 [expr {$trunk - $trunk_width / 2}] [expr {$channel_y - 0.2}] [expr {$trunk + $trunk_width / 2}] \
            [expr {[dict get $trunk_top $side $net] + 0.2}]
        set left [expr {$left + max([row_width $side $net p], [row_width $side $net n]) + 0.25}]
        incr index
    }
    if {$left > [unit_x $side 0] + $array_span + 1.0} {
        error "the switch slices of side $side run past the array"
    }

    # Ground trunk down to the substrate tap rail
    set trunk [trunk_x $side vss]
    rect m3 [expr {$trunk - $trunk_width / 2}] [expr {$vss_rail - 0.2}] [expr {$trunk + $trunk_width / 2}] \
        [expr {[dict get $trunk_top $side vss] + 0.2}]
    rect m2 [expr {$trunk - 0.2}] [expr {$vss_rail - 0.2}] [expr {$trunk + 0.2}] [expr {$vss_rail + 0.2}]
    via2_at $trunk $vss_rail
    via1_at $trunk $vss_rail
}

# RAILS
set middle [expr {([unit_x p 33] + [unit_x n 0]) / 2.0}]
rail m2 $vref_rail $left_edge $right_edge
rail m2 $sinb_rail $left_edge $right_edge
rail m2 $sin_rail $left_edge $right_edge
pin VREF m2 $left_edge [expr {$vref_rail - 0.15}] [expr {$left_edge + 1.0}] [expr {$vref_rail + 0.15}]
pin SINB m2 $left_edge [expr {$sinb_rail - 0.15}] [expr {$left_edge + 1.0}] [expr {$sinb_rail + 0.15}]
pin SIN m2 $left_edge [expr {$sin_rail - 0.15}] [expr {$left_edge + 1.0}] [expr {$sin_rail + 0.15}]

# Input rails above the P row and below the N row, joined by Metal3 at the outer end
foreach side {p n} name {VINP VINN} {
    if {$side eq "p"} {
        set x1 [expr {[unit_x p 0] - 3.0}]
        set x2 [expr {$middle - 0.5}]
        set join [expr {[unit_x p 0] - 2.5}]
    } else {
        set x1 [expr {$middle + 0.5}]
        set x2 [expr {[unit_x n 33] + 2.0}]
        set join [expr {[unit_x n 33] + 1.5}]
    }
    rail m2 $p_vin_rail $x1 $x2
    rail m2 $n_vin_rail $x1 $x2
    via2_at $join $p_vin_rail
    via2_at $join $n_vin_rail
    rect m3 [expr {$join - 0.25}] [expr {$n_vin_rail - 0.2}] [expr {$join + 0.25}] [expr {$p_vin_rail + 0.2}]
    pin $name m2 [expr {$side eq "p" ? $x1 : $x2 - 1.0}] [expr {$p_vin_rail - 0.15}] \
        [expr {$side eq "p" ? $x1 + 1.0 : $x2}] [expr {$p_vin_rail + 0.15}]
}

# WELL AND TAPS
# One n-well over the whole P row, tied to VREF; the substrate is tapped by VSS alone.
# The well can sit at VREF because neither the inputs nor the bottom plates rise above it.
rect nwell $left_edge [expr {$p_bottom - 0.15}] $right_edge [expr {$tap_rail + 0.6}]
foreach {y diffusion contact} [list $tap_rail nsd nsc $vss_rail psd psc] {
    set x1 [expr {$left_edge + 0.5}]
    set x2 [expr {$right_edge - 0.5}]
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.2}] [expr {$y - 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rail m1 $y $x1 $x2 0.2
}
pin VSS m1 [expr {$left_edge + 0.5}] [expr {$vss_rail - 0.2}] [expr {$left_edge + 1.5}] [expr {$vss_rail + 0.2}]

# Tap rail joined to the VREF rail at both ends, beyond the slices
foreach x [list [expr {$left_edge + 0.9}] [expr {$right_edge - 0.9}]] {
    rect m2 [expr {$x - 0.2}] [expr {$vref_rail - 0.15}] [expr {$x + 0.2}] [expr {$tap_rail + 0.2}]
    via1_at $x $tap_rail
}

# OUTPUT
file mkdir [file dirname $out_gds]
select top cell
gds write $out_gds
quit -noprompt
