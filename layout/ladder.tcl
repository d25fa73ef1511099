# C_IN at tt in pF, which sets the plate count and width. The C_IN instance in
# xschem/ladder.sch must carry the W, L and MF that this script prints.
set c_in_pf 80

set unit 8
set rows 9
set pitch_x 11.1
set pitch_y 9.6
set plate_width_max 50

# section: top plates, series bottom plates, end where the top plates leave
array set top_net {1 T1 2 T2 3 T3}
array set series_net {1 T0 2 T1 3 T2}
array set top_exit {1 north 2 south 3 north}

# interleaving: series columns at each section's centre, shunt columns either side
# columns west to east: section, series or shunt, units, spare slots at the north end
set columns {
    {1 P 9 0} {1 P 9 0} {1 P 9 0} {1 S 7 2} {1 P 9 0} {1 S 6 3} {1 P 9 0} {1 P 9 0} {1 P 8 1}
    {2 P 8 1} {2 P 8 1} {2 P 7 2} {2 P 7 2} {2 S 6 3} {2 P 7 2} {2 P 7 2} {2 P 8 1} {2 P 7 2}
    {3 P 8 1} {3 P 8 1} {3 P 7 2} {3 P 7 2} {3 S 8 1} {3 P 7 2} {3 P 7 2} {3 P 8 1} {3 P 7 2}
}

# columns that carry the tap pins, counted from the west ring column
array set pin_column {T1 2 T2 12 T3 20}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# the generator draws about the origin of the cell being edited
proc mim_cell {name w l} {
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $w l $l]]
}

proc place {name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

# generator's cell about its metal3 centre: top plate metal4 and bottom contact strip
proc half_width {w} {
    return [expr {($w + 1.86) / 2}]
}

proc top_plate {x y w l} {
    set half [half_width $w]
    return [list [expr {$x - $half + 0.395}] [expr {$y - $l / 2 + 0.195}] \
                 [expr {$x - $half + $w + 0.005}] [expr {$y + $l / 2 - 0.195}]]
}

proc strip {x y w l} {
    set half [half_width $w]
    return [list [expr {$x + $half - 0.5}] [expr {$y - $l / 2 - 0.14}] \
                 [expr {$x + $half - 0.02}] [expr {$y + $l / 2 + 0.14}]]
}

# C_IN: a few large plates as tall as the unit array
# the model trims 0.025 um off each side, then takes 2 fF/um2 and 0.19 fF/um of edge at tt
set plate_length [format %.2f [expr {$rows * $pitch_y}]]
set effective_length [expr {$plate_length - 0.025}]
set area [expr {$c_in_pf * 1000 / 2.0}]
set plates [expr {int(ceil($area / $plate_length / $plate_width_max))}]
set effective_width [expr {($c_in_pf * 1000 / $plates - 0.38 * $effective_length) / (2 * $effective_length + 0.38)}]
set plate_width [format %.2f [expr {$effective_width + 0.025}]]
puts "C_IN: $plates plates of W=$plate_width L=$plate_length"

drc off
mim_cell ladder_unit $unit $unit
mim_cell ladder_plate $plate_width $plate_length
load ladder -silent
box values 0 0 0 0

# tracks beyond the ring, nearer one for taps, outer one for VSS
set south_ring 0
set north_ring [expr {($rows + 1) * $pitch_y}]
set clearance [expr {$unit / 2 + 1.5}]
set track 2
set tracks(south,near) [list [expr {$south_ring - $clearance - $track}] [expr {$south_ring - $clearance}]]
set tracks(south,far) [list [expr {$south_ring - $clearance - 2 * $track - 1}] [expr {$south_ring - $clearance - $track - 1}]]
set tracks(north,near) [list [expr {$north_ring + $clearance}] [expr {$north_ring + $clearance + $track}]]
set tracks(north,far) [list [expr {$north_ring + $clearance + $track + 1}] [expr {$north_ring + $clearance + 2 * $track + 1}]]
set north_edge [expr {[lindex $tracks(north,far) 1] + 1}]

# stub from a plate edge to its track, with via3 on the track
proc exit_stub {side net x1 x2 edge} {
    global tracks stubs
    set level [expr {$net eq "VSS" ? "far" : "near"}]
    lassign $tracks($side,$level) low high
    if {$side eq "south"} {
        rect m4 $x1 $low $x2 $edge
    } else {
        rect m4 $x1 $edge $x2 $high
    }
    rect via3 [expr {$x1 + 0.08}] [expr {$low + 0.2}] [expr {$x2 - 0.08}] [expr {$high - 0.2}]
    lappend stubs($side,$net) $x1 $x2
}

proc column_top {column} {
    global top_net
    return [expr {$column eq "ring" ? "" : $top_net([lindex $column 0])}]
}

# nets of one slot: active units, spares and ring take the chain that leaves past them
proc slot_nets {column slot} {
    global rows top_net series_net top_exit
    if {$column eq "ring"} {
        return {VSS VSS}
    }
    lassign $column section kind count north_spare
    set top $top_net($section)
    set bottom [expr {$kind eq "S" ? $series_net($section) : "VSS"}]
    set first [expr {$rows - $count - $north_spare + 1}]
    if {$slot >= $first && $slot < $first + $count} {
        return [list $top $bottom]
    }
    set end [expr {$slot < $first ? "south" : "north"}]
    set net [expr {$end eq $top_exit($section) ? $top : $bottom}]
    return [list $net $net]
}

# unit array inside a ring of dummies; every unit sees the same neighbours
set ring_columns [concat [list ring] $columns [list ring]]
set column_x {}
for {set index 0} {$index < [llength $ring_columns]} {incr index} {
    set column [lindex $ring_columns $index]
    set x [expr {$index * $pitch_x}]
    lappend column_x $x
    set previous {}
    for {set slot 0} {$slot <= $rows + 1} {incr slot} {
        set y [expr {$slot * $pitch_y}]
        set nets [slot_nets $column $slot]
        place ladder_unit $x $y
        lassign [top_plate $x $y $unit $unit] tx1 ty1 tx2 ty2
        lassign [strip $x $y $unit $unit] sx1 sy1 sx2 sy2
        set centre [expr {($tx1 + $tx2) / 2}]

        # dummy: top plate tied to its bottom contact
        if {[lindex $nets 0] eq [lindex $nets 1]} {
            rect m4 [expr {$tx2 - 0.2}] [expr {$y - 1}] [expr {$sx1 + 0.2}] [expr {$y + 1}]
        }

        # chains along the column where nets agree
        if {$previous ne ""} {
            if {[lindex $nets 0] eq [lindex $previous 0]} {
                rect m4 [expr {$centre - 1}] [expr {$ty1 - $pitch_y}] [expr {$centre + 1}] $ty1
            }
            if {[lindex $nets 1] eq [lindex $previous 1]} {
                rect m4 $sx1 [expr {$sy1 - $pitch_y}] $sx2 $sy1
            }
        }
        set previous $nets

        # column ends leave through the ring
        if {$slot == 0 || $slot == $rows + 1} {
            set side [expr {$slot == 0 ? "south" : "north"}]
            set net [lindex $nets 0]
            if {$net eq [column_top $column]} {
                exit_stub $side $net [expr {$centre - 1}] [expr {$centre + 1}] \
                    [expr {$side eq "south" ? $ty1 : $ty2}]
            } else {
                exit_stub $side $net $sx1 $sx2 [expr {$side eq "south" ? $sy1 : $sy2}]
            }
        }
    }
}
set west [expr {[lindex $column_x 0] - [half_width $unit]}]
set east [expr {[lindex $column_x end] + [half_width $unit]}]

# C_IN plates west of the ring
set plate_y [expr {$north_ring / 2}]
set right [expr {$west - 1.2}]
for {set plate 0} {$plate < $plates} {incr plate} {
    set x [expr {$right - [half_width $plate_width]}]
    place ladder_plate $x $plate_y
    lassign [top_plate $x $plate_y $plate_width $plate_length] tx1 ty1 tx2 ty2
    lassign [strip $x $plate_y $plate_width $plate_length] sx1 sy1 sx2 sy2
    set centre [expr {($tx1 + $tx2) / 2}]
    exit_stub south T0 [expr {$centre - 3}] [expr {$centre + 3}] $ty1
    exit_stub north IN $sx1 [expr {$sx2 + 0.5}] $sy2
    if {$plate == 0} {
        set t0_pin [list [expr {$centre - 1}] $ty2 [expr {$centre + 1}] $north_edge]
    }
    set right [expr {$x - [half_width $plate_width] - 1.2}]
}
set west_plates [expr {$right + 1.2}]

# tracks: one per tap and side, VSS outermost on both sides
foreach key [array names stubs] {
    lassign [split $key ,] side net
    if {$net eq "VSS"} {
        continue
    }
    set xs [lsort -real $stubs($key)]
    set x1 [expr {[lindex $xs 0] - 0.5}]
    if {$net eq "IN"} {
        set x1 $west_plates
    }
    lassign $tracks($side,near) low high
    rect m3 $x1 $low [expr {[lindex $xs end] + 0.5}] $high
}
foreach side {south north} {
    lassign $tracks($side,far) low high
    rect m3 $west $low $east $high
}

# taps leave on the north side toward the cells, T0 at the west end
proc column_pin {index} {
    global column_x unit north_ring tracks north_edge
    set x [lindex $column_x $index]
    lassign [top_plate $x $north_ring $unit $unit] tx1 ty1 tx2 ty2
    set centre [expr {($tx1 + $tx2) / 2}]
    return [list [expr {$centre - 1}] [lindex $tracks(north,near) 0] [expr {$centre + 1}] $north_edge]
}
rect m4 {*}$t0_pin
set t1_pin [column_pin $pin_column(T1)]
rect m4 {*}$t1_pin
set t3_pin [column_pin $pin_column(T3)]
rect m4 {*}$t3_pin

# T2 rises in metal5 over its own top plates, from the south track of a shunt column
set x [lindex $column_x $pin_column(T2)]
lassign [top_plate $x $south_ring $unit $unit] tx1 ty1 tx2 ty2
set centre [expr {($tx1 + $tx2) / 2}]
rect via4 [expr {$centre - 0.6}] [expr {$ty1 - 1.3}] [expr {$centre + 0.6}] [expr {$ty1 - 0.1}]
set t2_pin [list [expr {$centre - 1}] [expr {$ty1 - 1.5}] [expr {$centre + 1}] $north_edge]
rect m5 {*}$t2_pin

# ports in the schematic's order
proc pin {index name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
lassign $tracks(north,near) low high
pin 1 IN m3 $west_plates $low [expr {$west_plates + 2}] $high
set top [expr {$north_edge - 2}]
pin 2 T0 m4 [lindex $t0_pin 0] $top [lindex $t0_pin 2] $north_edge
pin 3 T1 m4 [lindex $t1_pin 0] $top [lindex $t1_pin 2] $north_edge
pin 4 T2 m5 [lindex $t2_pin 0] $top [lindex $t2_pin 2] $north_edge
pin 5 T3 m4 [lindex $t3_pin 0] $top [lindex $t3_pin 2] $north_edge
lassign $tracks(south,far) low high
pin 6 VSS m3 $west $low [expr {$west + 2}] $high

units microns
select top cell
puts "ladder: [box width] by [box height] um"
file mkdir build/layout
cd build/layout
writeall force ladder ladder_unit ladder_plate
gds write ladder
quit -noprompt
