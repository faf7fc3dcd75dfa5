snap internal
set root [pwd]
set out_gds build/layout/driver.gds

# GRID
# All coordinates below are in um and snapped to the 5 nm grid.
proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Via1 from a vertical Metal1 strip or stub onto a horizontal Metal2 track
proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.18}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via2 from a Metal2 track onto a Metal3 riser
proc via2_at {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.165}] [expr {$x + 0.2}] [expr {$y + 0.165}]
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
# Ports, chains and every device's model, size and nets come from the committed netlist.
# A device xSTEMkT belongs to chain STEM, stage k (t for the always-on TG) and type T.
set ports {}
set chains {}
set handle [open $root/spice/driver.spice]
set header 0
while {[gets $handle line] >= 0} {
    if {[regexp {^\.subckt driver (.*)$} $line -> names]} {
        set ports $names
        set header 1
        continue
    }
    if {$header && [regexp {^\+ (.*)$} $line -> names]} {
        lappend ports {*}$names
        continue
    }
    set header 0
    if {![string match x* $line]} { continue }
    if {![regexp {^x(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) nf=(\S+)} \
            $line -> name drain gate source body model width length fingers] ||
        ![regexp {^(.*)([1-7t])([np])$} $name -> stem stage type]} {
        error "driver.spice: cannot read '$line'"
    }
    if {$body ne [expr {$type eq "n" ? "VSS" : "VDD"}]} {
        error "driver.spice: $name has its body on $body"
    }
    dict set chains $stem $stage $type [dict create drain $drain gate $gate source $source \
        model $model width $width length $length fingers $fingers]
}
close $handle
set inputs [lsearch -all -inline $ports D_*]

# DEVICE CELLS
# Gate contacts face the gate channel: on top of the nfets, under the pfets.
proc device_cell {device type} {
    set model [dict get $device model]
    set fingers [dict get $device fingers]
    set finger [expr {round(double([dict get $device width]) / $fingers * 100.0) / 100.0}]
    set length [dict get $device length]
    set top [expr {$type eq "n"}]
    set name [format "driver_%s_w%d_l%d_nf%d" [string map {sky130_fd_pr__ ""} $model] \
        [expr {round($finger * 1000)}] [expr {round($length * 1000)}] $fingers]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::${model}_draw [list w $finger l $length nf $fingers m 1 guard 0 \
            topc $top botc [expr {1 - $top}] min_allc 0 min_effl 0.26 \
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
        bottom [expr {[lindex $bbox 1] / 200.0}] top [expr {[lindex $bbox 3] / 200.0}]]
}

proc half_width {cell} {
    return [expr {[dict get $cell fingers] / 2.0 * [dict get $cell pitch] + 0.45}]
}

# CHANNELS
# Each chain is a slice of columns, one column a stage with its nfet under its pfet. Every net
# of a slice has a Metal2 track in each channel where it has a terminal: under the nfets for
# their strips, between the rows for the gates, above the pfets for their strips. A Metal3
# riser on a lane at the side of the slice joins the tracks of one net.
set channels {nstrip gate pstrip}
set tallest {n 0 p 0}
set depth {nstrip 0 gate 0 pstrip 0}
dict for {stem stages} $chains {
    set nets {nstrip {} gate {} pstrip {}}
    dict for {stage pair} $stages {
        dict for {type device} $pair {
            set cell [device_cell $device $type]
            dict set cells $stem $stage $type $cell
            set extent [expr {[dict get $cell top] - [dict get $cell bottom]}]
            dict set tallest $type [expr {max([dict get $tallest $type], $extent)}]
            foreach terminal {drain source gate} {
                set net [dict get $device $terminal]
                set channel [expr {$terminal eq "gate" ? "gate" : "${type}strip"}]
                if {$net in {VDD VSS} && $channel ne "gate"} { continue }
                if {$net ni [dict get $nets $channel]} { dict lappend nets $channel $net }
            }
        }
    }
    # The TG's nfet climbs to VDD and its pfet drops to VSS, so VDD is the lowest gate track
    # and VSS the highest.
    set gates [dict get $nets gate]
    set ordered [lsearch -all -inline -not -regexp $gates {^VDD$|^VSS$}]
    if {"VDD" in $gates} { set ordered [linsert $ordered 0 VDD] }
    if {"VSS" in $gates} { lappend ordered VSS }
    dict set nets gate $ordered
    dict set slice_nets $stem $nets
    foreach channel $channels {
        dict set depth $channel [expr {max([dict get $depth $channel], [llength [dict get $nets $channel]])}]
    }
}

# ROWS
set track_pitch 0.6
set lane_pitch 0.8
set input_base 0.6
set vss_rail [expr {$input_base + ([llength $inputs] - 1) * $track_pitch + 1.2}]
set nstrip_base [expr {$vss_rail + 0.9}]
set n_row [expr {$nstrip_base + ([dict get $depth nstrip] - 1) * $track_pitch + 0.7}]
set gate_base [expr {$n_row + [dict get $tallest n] + 0.6}]
set p_row [expr {$gate_base + ([dict get $depth gate] - 1) * $track_pitch + 0.6 + [dict get $tallest p]}]
set pstrip_base [expr {$p_row + 0.7}]
set vdd_rail [expr {$pstrip_base + ([dict get $depth pstrip] - 1) * $track_pitch + 0.9}]
set top_edge [expr {$vdd_rail + 2.0}]
set bases [dict create nstrip $nstrip_base gate $gate_base pstrip $pstrip_base]

proc track_y {nets channel net} {
    global bases track_pitch
    set index [lsearch -exact [dict get $nets $channel] $net]
    return [expr {[dict get $bases $channel] + $index * $track_pitch}]
}

# SLICES
# One slice cell for each distinct chain: the HI and LO chains of a bit, and any chains of
# equal sizes, share one drawing. Its key names each net by first appearance and kind.
proc chain_key {stem} {
    global chains ports
    set names {}
    set key {}
    dict for {stage pair} [dict get $chains $stem] {
        dict for {type device} $pair {
            lappend key $stage $type [dict get $device model] [dict get $device width] \
                [dict get $device length] [dict get $device fingers]
            foreach terminal {drain gate source} {
                set net [dict get $device $terminal]
                if {$net ni {VDD VSS}} {
                    if {![dict exists $names $net]} {
                        set kind [expr {$net ni $ports ? "local" : ([string match D_* $net] ? "input" : "output")}]
                        dict set names $net "[dict size $names]$kind"
                    }
                    set net [dict get $names $net]
                }
                lappend key $net
            }
        }
    }
    return [list $key $names]
}

# Draws one chain into the current cell from x = 0; returns the lanes of its nets and its width
proc draw_slice {stem} {
    global chains cells slice_nets ports channels track_pitch lane_pitch n_row p_row vss_rail vdd_rail
    set stages [dict get $chains $stem]
    set nets [dict get $slice_nets $stem]

    # Lanes: the chain's input on the left, every other net with terminals in two channels,
    # or with a port, or a rail at a gate, on the right
    set lanes {}
    set spans {}
    foreach channel $channels {
        foreach net [dict get $nets $channel] {
            dict lappend spans $net [track_y $nets $channel $net]
        }
    }
    set cursor 0.4
    dict for {net ys} $spans {
        if {[string match D_* $net]} {
            dict set lanes $net $cursor
            set cursor [expr {$cursor + $lane_pitch}]
        }
    }
    set cursor [expr {$cursor + 0.2}]

    # Columns
    set reach {}
    dict for {stage pair} $stages {
        set half 0
        dict for {type cell} [dict get $cells $stem $stage] {
            set half [expr {max($half, [half_width $cell])}]
        }
        set center [expr {$cursor + $half}]
        set pads {}
        dict for {type device} $pair {
            set cell [dict get $cells $stem $stage $type]
            set fingers [dict get $cell fingers]
            set pitch [dict get $cell pitch]
            if {$type eq "n"} {
                set origin [expr {$n_row - [dict get $cell bottom]}]
                set pad [expr {$origin + [dict get $cell top] - 0.115}]
                set edge $n_row
                set rail $vss_rail
                set channel nstrip
            } else {
                set origin [expr {$p_row - [dict get $cell top]}]
                set pad [expr {$origin + [dict get $cell bottom] + 0.115}]
                set edge $p_row
                set rail $vdd_rail
                set channel pstrip
            }
            place [dict get $cell name] $center $origin

            # Strips away from the gate: sources on even strips, drains on odd ones
            for {set k 0} {$k <= $fingers} {incr k} {
                set x [expr {$center + ($k - $fingers / 2.0) * $pitch}]
                set net [dict get $device [expr {$k % 2 ? "drain" : "source"}]]
                if {$net in {VDD VSS}} {
                    set level $rail
                } else {
                    set level [track_y $nets $channel $net]
                    via1_at $x $level
                    dict lappend reach "$channel $net" $x
                }
                if {$type eq "n"} {
                    rect m1 [expr {$x - 0.115}] $level [expr {$x + 0.115}] [expr {$edge + 0.1}]
                } else {
                    rect m1 [expr {$x - 0.115}] [expr {$edge - 0.1}] [expr {$x + 0.115}] $level
                }
            }

            # Gate pads joined by one bar
            set span [expr {($fingers - 1) / 2.0 * $pitch + 0.145}]
            rect m1 [expr {$center - $span}] [expr {$pad - 0.115}] [expr {$center + $span}] [expr {$pad + 0.115}]
            dict set pads $type [list $pad [dict get $device gate]]
        }

        # Gate stubs to the gate tracks: one stub when both gates share a net
        set ends {}
        dict for {type entry} $pads {
            lassign $entry pad net
            set level [track_y $nets gate $net]
            via1_at $center $level
            dict lappend reach "gate $net" $center
            lappend ends $pad $level
        }
        if {[dict size $pads] == 2 && [lindex [dict get $pads n] 1] ne [lindex [dict get $pads p] 1]} {
            lassign $ends n_pad n_level p_pad p_level
            if {$n_level >= $p_level} { error "chain $stem stage $stage: gate tracks in the wrong order" }
            rect m1 [expr {$center - 0.13}] $n_pad [expr {$center + 0.13}] [expr {$n_level + 0.18}]
            rect m1 [expr {$center - 0.13}] [expr {$p_level - 0.18}] [expr {$center + 0.13}] $p_pad
        } else {
            set ends [lsort -real $ends]
            rect m1 [expr {$center - 0.13}] [lindex $ends 0] [expr {$center + 0.13}] [lindex $ends end]
        }
        set cursor [expr {$center + $half}]
    }

    # Lanes on the right
    set cursor [expr {$cursor + 0.2}]
    dict for {net ys} $spans {
        if {[dict exists $lanes $net]} { continue }
        if {[llength $ys] > 1 || $net in $ports || $net in {VDD VSS}} {
            dict set lanes $net $cursor
            set cursor [expr {$cursor + $lane_pitch}]
        }
    }

    # Tracks from the first terminal to the lane
    foreach channel $channels {
        foreach net [dict get $nets $channel] {
            set xs {}
            if {[dict exists $reach "$channel $net"]} { set xs [dict get $reach "$channel $net"] }
            if {[dict exists $lanes $net]} { lappend xs [dict get $lanes $net] }
            set xs [lsort -real $xs]
            set y [track_y $nets $channel $net]
            rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
        }
    }

    # Risers: inputs down to the supply rail, outputs up past it, rails onto their rail
    dict for {net x} $lanes {
        set ys [dict get $spans $net]
        foreach y $ys { via2_at $x $y }
        if {[string match D_* $net]} {
            lappend ys $vss_rail
        } elseif {$net in $ports && $net ni {VDD VSS}} {
            lappend ys $vdd_rail
        } elseif {$net in {VDD VSS}} {
            set rail [expr {$net eq "VDD" ? $vdd_rail : $vss_rail}]
            lappend ys $rail
            via2_at $x $rail
            via1_at $x $rail
        }
        set ys [lsort -real $ys]
        rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.165}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.165}]
    }
    return [list $lanes [expr {$cursor + 0.2}]]
}

# A chain that shares a slice finds its lanes through the names of the chain that drew it
set slices {}
set keys {}
dict for {stem stages} $chains {
    lassign [chain_key $stem] key names
    if {![dict exists $keys $key]} {
        set name "driver_slice_[dict size $keys]"
        load $name -silent
        lassign [draw_slice $stem] lanes width
        set drawn {}
        dict for {net lane} $lanes {
            dict set drawn [expr {[dict exists $names $net] ? [dict get $names $net] : $net}] $lane
        }
        dict set keys $key [list $name $drawn $width]
    }
    lassign [dict get $keys $key] name drawn width
    set lanes {}
    dict for {net kind} [dict merge {VDD VDD VSS VSS} $names] {
        if {[dict exists $drawn $kind]} { dict set lanes $net [dict get $drawn $kind] }
    }
    dict set slices $stem [list $name $lanes $width]
}

# TOP CELL
load driver -silent
box values 0 0 0 0

set x 1.5
set drops {}
dict for {stem slice} $slices {
    lassign $slice name lanes width
    place $name $x 0
    dict for {net lane} $lanes {
        set lane [expr {$x + $lane}]
        if {[string match D_* $net]} {
            # Input drop to the track of the net that the first gate names
            set y [expr {$input_base + [lsearch -exact $inputs $net] * $track_pitch}]
            if {$y < $input_base} { error "chain $stem: $net is no input port" }
            rect m3 [expr {$lane - 0.2}] [expr {$y - 0.165}] [expr {$lane + 0.2}] $vss_rail
            via2_at $lane $y
            dict lappend drops $net $lane
        } elseif {$net in $ports && $net ni {VDD VSS}} {
            rect m3 [expr {$lane - 0.2}] $vdd_rail [expr {$lane + 0.2}] [expr {$top_edge - 1.0}]
            pin $net m3 [expr {$lane - 0.2}] [expr {$top_edge - 1.0}] [expr {$lane + 0.2}] $top_edge
        }
    }
    set x [expr {$x + $width}]
}
set right_edge [expr {$x + 1.5}]

# INPUT TRACKS
# One Metal2 track for each D_ port along the bottom edge, from its pin to its last drop
foreach net $inputs {
    set y [expr {$input_base + [lsearch -exact $inputs $net] * $track_pitch}]
    set end 1.0
    if {[dict exists $drops $net]} { set end [expr {max($end, [tcl::mathfunc::max {*}[dict get $drops $net]] + 0.2)}] }
    rect m2 0 [expr {$y - 0.15}] $end [expr {$y + 0.15}]
    pin $net m2 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
}

# RAILS, WELL AND TAPS
# One n-well over the pfet row and the VDD rail; the substrate is tapped by the VSS rail alone.
rect nwell 0 [expr {$p_row - [dict get $tallest p] - 0.35}] $right_edge [expr {$vdd_rail + 0.6}]
foreach {y diffusion contact name} [list $vss_rail psd psc VSS $vdd_rail nsd nsc VDD] {
    set x1 0.5
    set x2 [expr {$right_edge - 0.5}]
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.2}] [expr {$y - 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    pin $name m1 $x1 [expr {$y - 0.2}] [expr {$x1 + 1.0}] [expr {$y + 0.2}]
}

# OUTPUT
file mkdir [file dirname $out_gds]
select top cell
gds write $out_gds
quit -noprompt
