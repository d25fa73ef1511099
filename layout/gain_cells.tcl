# Sizes of xschem/gain_cells.sch. Widths are in um. A cell's width must be a whole
# number of legs, and a replica's a whole number of fingers.
set finger_w 4
set finger_l 0.15
set leg_fingers 30
set dummy_fingers 2
set cell_width {1200 600 600 600}
set replica_width {8 4 4 4}

# R_ISO0..3: w, l
set isolation {{0.69 3.13} {0.69 9.5} {0.69 9.5} {0.69 9.5}}

# R_L: w, l, parallel legs
set load_resistor {5.73 10.5 12}

# hold-offs: name, w, l, fingers, drain, gate, source
set holdoffs {
    {HOLD0  120  0.15 30 IB0     IB3 VSS}
    {HOLD1A 0.42 0.15 1  IB1     IB3 HOLD1_1}
    {HOLD1B 0.42 0.15 1  HOLD1_1 IB3 VSS}
    {HOLD2A 0.42 8    1  IB2     IB0 HOLD2_1}
    {HOLD2B 0.42 8    1  HOLD2_1 IB0 VSS}
    {HOLD3A 0.42 8    1  IB3     IB1 HOLD3_1}
    {HOLD3B 0.42 8    1  HOLD3_1 IB1 VSS}
}

# every coordinate is snapped to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 with metal1 and metal2 reaching 30 nm past its ends
proc via1 {x1 y1 x2 y2} {
    rect m1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect m2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

proc place {name x y {orientation 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name $orientation child 0 0
}

# rectangles of one layer in a saved cell, in um
proc shapes {name layer} {
    set file [open $name.mag]
    set text [read $file]
    close $file
    if {![regexp {\nmagscale 1 2\n} $text]} {
        error "$name.mag is not at magscale 1 2"
    }
    set found {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} {
            continue
        }
        if {$current eq $layer && [scan $line "rect %d %d %d %d" x1 y1 x2 y2] == 4} {
            lappend found [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    if {$found eq ""} {
        error "$name.mag has no $layer"
    }
    return $found
}

proc bounds {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach r $rects {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# nfet with every gate contacted on one side (pads north or south) and a guard ring
proc nfet_cell {name w l fingers pads} {
    global devices
    if {![info exists devices($name)]} {
        load $name -silent
        box values 0 0 0 0
        set north [expr {$pads eq "north"}]
        sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
            [dict create w $w l $l nf $fingers min_allc 0 topc $north botc [expr {!$north}]]]
        save $name
        set columns {}
        foreach r [shapes $name ndiffc] {
            lappend columns [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
        }
        lassign [bounds [shapes $name ndiff]] - bottom - top
        set pads [bounds [shapes $name polycont]]
        lassign [bounds [shapes $name psubdiffcont]] rx1 ry1 rx2 ry2
        set devices($name) [dict create columns [lsort -real $columns] bottom $bottom top $top pads $pads \
            left [expr {$rx1 + 0.085}] right [expr {$rx2 - 0.085}] \
            ring_bottom [expr {$ry1 + 0.085}] ring_top [expr {$ry2 - 0.085}]]
    }
    return $devices($name)
}

proc resistor_cell {name w l legs} {
    global devices
    if {![info exists devices($name)]} {
        load $name -silent
        box values 0 0 0 0
        set kind sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
        ${kind}_draw [dict merge [${kind}_defaults] [dict create w $w l $l nx $legs guard 0]]
        save $name

        # metal1 over each head contact, which Magic keeps as several rectangles
        set heads {}
        foreach contact [shapes $name xpolycontact] {
            lassign $contact cx1 cy1 cx2 cy2
            set pieces {}
            foreach r [shapes $name metal1] {
                lassign $r x1 y1 x2 y2
                if {$x1 < $cx2 && $x2 > $cx1 && $y1 < $cy2 && $y2 > $cy1} {
                    lappend pieces $r
                }
            }
            lappend heads [bounds $pieces]
        }
        set devices($name) [dict create heads $heads]
    }
    return $devices($name)
}

# gate pads joined into one bar: poly and li between the pads, metal1 bar and via1 along it
proc gate_bar {pads dx dy side via} {
    lassign $pads px1 py1 px2 py2
    set px1 [expr {$px1 + $dx}]
    set px2 [expr {$px2 + $dx}]
    set py1 [expr {$py1 + $dy}]
    set py2 [expr {$py2 + $dy}]
    rect poly [expr {$px1 - 0.08}] [expr {$py1 - 0.08}] [expr {$px2 + 0.08}] [expr {$py2 + 0.08}]
    rect li [expr {$px1 - 0.08}] $py1 [expr {$px2 + 0.08}] $py2
    set centre [expr {($px1 + $px2) / 2}]
    set vx1 [expr {min($px1, $centre - 0.13)}]
    set vx2 [expr {max($px2, $centre + 0.13)}]
    if {$side eq "south"} {
        set bar [list [expr {$vx1 - 0.06}] [expr {$py1 - 0.21}] [expr {$vx2 + 0.06}] [expr {$py2 + 0.03}]]
    } else {
        set bar [list [expr {$vx1 - 0.06}] [expr {$py1 - 0.03}] [expr {$vx2 + 0.06}] [expr {$py2 + 0.21}]]
    }
    rect m1 {*}$bar
    if {$via} {
        set middle [expr {([lindex $bar 1] + [lindex $bar 3]) / 2}]
        via1 $vx1 [expr {$middle - 0.13}] $vx2 [expr {$middle + 0.13}]
    }
    return $bar
}

# one leg: input device with its gates south, cascode on top with its gates north,
# guard rings shared between the two. Drain columns (even) run straight up into the
# cascode's source columns. Roles: cell, replica, dummy (every net on VSS).
proc leg_cell {fingers role} {
    global finger_w finger_l legs
    set name gain_cells_leg${fingers}_$role
    if {[info exists legs($name)]} {
        return $legs($name)
    }
    set input [nfet_cell gain_cells_in$fingers $finger_w $finger_l $fingers south]
    set cascode [nfet_cell gain_cells_cas$fingers $finger_w $finger_l $fingers north]
    set rise [expr {[dict get $input ring_top] - [dict get $cascode ring_bottom]}]
    set columns [dict get $input columns]
    set left [dict get $input left]
    set right [dict get $input right]
    set in_bottom [dict get $input bottom]
    set in_top [dict get $input top]
    set cas_bottom [expr {[dict get $cascode bottom] + $rise}]
    set cas_top [expr {[dict get $cascode top] + $rise}]
    set ring_bottom [dict get $input ring_bottom]
    set live [expr {$role ne "dummy"}]

    load $name -silent
    place gain_cells_in$fingers 0 0
    place gain_cells_cas$fingers 0 $rise
    set t_bar [gate_bar [dict get $input pads] 0 0 south $live]
    set vcas_bar [gate_bar [dict get $cascode pads] 0 $rise north $live]

    # drain to cascode source, source columns to the VSS band, cascode drains to their band
    set index 0
    foreach x $columns {
        if {$index % 2 == 0} {
            rect m1 [expr {$x - 0.115}] $in_top [expr {$x + 0.115}] $cas_bottom
        } else {
            via1 [expr {$x - 0.13}] [expr {$in_bottom + 0.2}] [expr {$x + 0.13}] [expr {$in_top - 0.2}]
            if {$live} {
                via1 [expr {$x - 0.13}] [expr {$cas_bottom + 0.2}] [expr {$x + 0.13}] [expr {$cas_top - 0.2}]
            }
        }
        incr index
    }

    # guard ring sides to VSS, up to the input's drain ends only; the cascode's ring
    # reaches VSS through the li ring, so the drain strap can cross between the two
    foreach x [list $left $right] {
        rect mcon [expr {$x - 0.085}] $ring_bottom [expr {$x + 0.085}] [expr {$in_top - 0.1}]
        rect m1 [expr {$x - 0.115}] [expr {$ring_bottom - 0.06}] [expr {$x + 0.115}] $in_top
        via1 [expr {$x - 0.13}] [expr {$in_bottom + 0.2}] [expr {$x + 0.13}] [expr {$in_top - 0.2}]
    }

    # dummy: every column and both gate bars tied together and to the ring
    if {!$live} {
        set x1 [expr {[lindex $columns 0] - 0.115}]
        set x2 [expr {[lindex $columns end] + 0.115}]
        rect m1 $x1 [lindex $t_bar 1] $x2 $in_bottom
        rect m1 [expr {$left - 0.115}] [lindex $t_bar 1] [expr {$right + 0.115}] [lindex $t_bar 3]
        rect m1 $x1 $cas_top $x2 [lindex $vcas_bar 3]
    }

    set legs($name) [dict create name $name columns $columns left $left right $right \
        in_bottom $in_bottom in_top $in_top cas_bottom $cas_bottom cas_top $cas_top \
        ring_bottom $ring_bottom ring_top [expr {[dict get $cascode ring_top] + $rise}] \
        t_bar $t_bar vcas_bar $vcas_bar]
    return $legs($name)
}

proc whole {value what} {
    if {abs($value - round($value)) > 1e-6} {
        error "$what is not a whole number ($value)"
    }
    return [expr {int(round($value))}]
}

# taps of the ladder, which sits south with the same west edge
file mkdir build/layout
cd build/layout
load ladder -silent
select top cell
units microns
set ladder_west [lindex [box values] 0]
units default
set file [open ladder.mag]
foreach line [split [read $file] \n] {
    if {[regexp {^rlabel (\S+) (-?\d+) \S+ (-?\d+) \S+ \d+ (T\d)$} $line -> layer x1 x2 tap]} {
        set tap_x($tap) [expr {($x1 + $x2) / 400.0 - $ladder_west}]
        set tap_layer($tap) [string map {metal m} $layer]
    }
}
close $file
foreach tap {T0 T1 T2 T3} {
    if {![info exists tap_x($tap)]} {
        error "ladder has no $tap label"
    }
}

drc off

# legs, west to east: dummy, cell k, dummy, replica k, dummy, cell k+1 ...
set groups {}
lappend groups [list dummy - [leg_cell $dummy_fingers dummy]]
foreach k {0 1 2 3} {
    set count [whole [expr {[lindex $cell_width $k] / double($finger_w * $leg_fingers)}] "cell $k legs"]
    set members {}
    for {set n 0} {$n < $count} {incr n} {
        lappend members [leg_cell $leg_fingers cell]
    }
    lappend groups [list cell $k {*}$members]
    lappend groups [list dummy - [leg_cell $dummy_fingers dummy]]
    set fingers [whole [expr {[lindex $replica_width $k] / double($finger_w)}] "replica $k fingers"]
    lappend groups [list replica $k [leg_cell $fingers replica]]
    lappend groups [list dummy - [leg_cell $dummy_fingers dummy]]
}

# row positions: every leg shares its guard ring sides with its neighbours
set west_bar {0 3}
set cursor 4
set spans {}
foreach group $groups {
    set members [lrange $group 2 end]
    set x1 $cursor
    set offsets {}
    foreach leg $members {
        set x [expr {$cursor - [dict get $leg left]}]
        lappend offsets $x
        set cursor [expr {$x + [dict get $leg right]}]
    }
    lappend spans [list [lindex $group 0] [lindex $group 1] $x1 $cursor $members $offsets]
}
set row_west [lindex $west_bar 1]
set row_east $cursor

proc span_of {role k} {
    global spans
    foreach span $spans {
        if {[lindex $span 0] eq $role && [lindex $span 1] eq $k} {
            return $span
        }
    }
    error "no $role $k in the row"
}

proc centre_of {span} {
    return [expr {([lindex $span 2] + [lindex $span 3]) / 2}]
}

# R_ISOk under the east end of cell k, turned a quarter (north head east: x' = y, y' = -x)
set south {}
foreach k {0 1 2 3} {
    lassign [lindex $isolation $k] w l
    set name gain_cells_iso[string map {. p} $l]
    set geometry [resistor_cell $name $w $l 1]
    set heads [lsort -real -index 1 [dict get $geometry heads]]
    set east_end [expr {[centre_of [span_of replica $k]] - 1.5}]
    lappend south [list iso $k $name [expr {$east_end - [lindex $heads end 3]}] $geometry]
}

# hold-offs fill the stretches between the R_ISOs from the east
proc iso_extent {item} {
    set heads [lsort -real -index 1 [dict get [lindex $item 4] heads]]
    set x [lindex $item 3]
    return [list [expr {$x + [lindex $heads 0 1]}] [expr {$x + [lindex $heads end 3]}]]
}
set free {}
for {set k 0} {$k < 3} {incr k} {
    lappend free [list [expr {[lindex [iso_extent [lindex $south $k]] 1] + 2}] \
                       [expr {[lindex [iso_extent [lindex $south [expr {$k + 1}]]] 0] - 2}]]
}
set hold_placed {}
set stretch [expr {[llength $free] - 1}]
set hold_east [lindex $free $stretch 1]
foreach holdoff [lreverse $holdoffs] {
    lassign $holdoff name w l fingers drain gate source
    set geometry [nfet_cell gain_cells_[string tolower $name] [expr {$w / $fingers}] $l $fingers north]
    set width [expr {[dict get $geometry right] - [dict get $geometry left] + 0.17}]
    while {$hold_east - $width < [lindex $free $stretch 0]} {
        incr stretch -1
        if {$stretch < 0} {
            error "the hold-offs do not fit between the R_ISOs"
        }
        set hold_east [lindex $free $stretch 1]
    }
    set x [expr {$hold_east - [dict get $geometry right] - 0.085}]
    set hold_east [expr {$hold_east - $width - 1.5}]
    set hold_placed [linsert $hold_placed 0 [list hold $holdoff gain_cells_[string tolower $name] $x $geometry]]
}

lassign $load_resistor w l count
set load [resistor_cell gain_cells_load $w $l $count]

# heights from the south edge: VSS strap, devices, tracks, tap straps, row, VCAS, OUT, R_L, VDD
set vss_strap {0.5 2.5}
set device_floor 3.6
set device_top 0
set hold_y {}
foreach item $hold_placed {
    set geometry [lindex $item 4]
    set y [expr {$device_floor - [dict get $geometry ring_bottom]}]
    lappend hold_y $y
    set device_top [expr {max($device_top, $y + [dict get $geometry ring_top] + 0.085)}]
}
set iso_y [expr {$device_floor + 1.5}]

set nets {IB0 IB1 IB2 IB3}
foreach holdoff $holdoffs {
    foreach net [lrange $holdoff 4 6] {
        if {$net ne "VSS" && [lsearch $nets $net] < 0} {
            lappend nets $net
        }
    }
}
set track_width 0.5
set track_pitch 1.1
set track_floor [expr {$device_top + 1.2}]
for {set index 0} {$index < [llength $nets]} {incr index} {
    set y [expr {$track_floor + $index * $track_pitch}]
    set track([lindex $nets $index]) [list $y [expr {$y + $track_width}]]
}
set strap_bottom [expr {$track_floor + [llength $nets] * $track_pitch + 0.8}]
set strap_height 2
set probe [lindex $groups 0 2]
set row_y [expr {$strap_bottom + $strap_height + 0.16 - [dict get $probe in_bottom]}]
foreach key {in_bottom in_top cas_bottom cas_top} {
    set row($key) [expr {$row_y + [dict get $probe $key]}]
}
set strap_top [expr {$row(in_bottom) - 0.16}]
set vcas_y1 [expr {$row_y + [lindex [dict get $probe vcas_bar] 1]}]
set vcas_y2 [expr {$vcas_y1 + 1.2}]
set out_y1 [expr {$vcas_y2 + 1.0}]
set out_y2 [expr {$out_y1 + 3.0}]

load gain_cells -silent
box values 0 0 0 0

# legs
foreach span $spans {
    foreach leg [lindex $span 4] x [lindex $span 5] {
        place [dict get $leg name] $x $row_y
    }
}

# input sources: VSS band in metal2, plate in metal3 and metal4 over the inputs;
# the metal3 plate opens over each replica, where its drain comes south in metal3
set band_y1 [expr {$row(in_bottom) + 0.15}]
set band_y2 [expr {$row(in_top) - 0.15}]
rect m2 0 $band_y1 $row_east $band_y2
set pieces {}
set from 0
foreach k {0 1 2 3} {
    set centre [centre_of [span_of replica $k]]
    lappend pieces [list $from [expr {$centre - 0.7}]]
    set from [expr {$centre + 0.7}]
}
lappend pieces [list $from $row_east]
foreach piece $pieces {
    lassign $piece x1 x2
    rect m3 $x1 $band_y1 $x2 $band_y2
    rect via2 [expr {$x1 + 0.1}] [expr {$band_y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$band_y2 - 0.1}]
    rect via3 [expr {$x1 + 0.1}] [expr {$band_y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$band_y2 - 0.1}]
}
rect m4 0 $band_y1 $row_east $band_y2

# gate straps, middle-node straps between input and cascode, the replicas' drain bands
foreach span $spans {
    lassign $span role k x1 x2 members offsets
    if {$role eq "dummy"} {
        continue
    }
    rect m2 [expr {$x1 + 0.2}] $strap_bottom [expr {$x2 - 0.2}] $strap_top
    set first [expr {[lindex $offsets 0] + [lindex [dict get [lindex $members 0] columns] 0]}]
    set last [expr {[lindex $offsets end] + [lindex [dict get [lindex $members end] columns] end]}]
    rect m1 [expr {$first - 0.115}] [expr {$row(in_top) + 0.14}] [expr {$last + 0.115}] [expr {$row(cas_bottom) - 0.14}]
    if {$role eq "replica"} {
        rect m2 [expr {$x1 + 0.2}] [expr {$row(cas_bottom) + 0.15}] [expr {$x2 - 0.2}] [expr {$row(cas_top) - 0.15}]
    }
}

# VCAS strap over the cascode gate bars, out to the east edge
set east_edge [expr {$row_east + 4}]
rect m2 $row_west $vcas_y1 $east_edge $vcas_y2

# OUT: a metal3 riser straight up from every cascode drain column, so that no metal
# lies over the drain-to-source columns of the cascodes
foreach span $spans {
    lassign $span role k x1 x2 members offsets
    if {$role ne "cell"} {
        continue
    }
    foreach leg $members x $offsets {
        set index 0
        foreach column [dict get $leg columns] {
            if {$index % 2 == 1} {
                set cx [expr {$x + $column}]
                rect m2 [expr {$cx - 0.14}] [expr {$row(cas_bottom) + 0.15}] [expr {$cx + 0.14}] [expr {$row(cas_top) - 0.15}]
                rect via2 [expr {$cx - 0.14}] [expr {$row(cas_bottom) + 0.3}] [expr {$cx + 0.14}] [expr {$row(cas_top) - 0.3}]
                rect m3 [expr {$cx - 0.165}] [expr {$row(cas_bottom) + 0.25}] [expr {$cx + 0.165}] [expr {$out_y1 + 1}]
            }
            incr index
        }
    }
}
set out_west [lindex [span_of cell 0] 2]
set out_east [lindex [span_of cell 3] 3]
rect m3 $out_west $out_y1 $out_east $out_y2
rect via3 [expr {$out_west + 0.1}] [expr {$out_y1 + 0.1}] [expr {$out_east - 0.1}] [expr {$out_y2 - 0.1}]
rect m4 $out_west $out_y1 $out_east $out_y2

# metal2 from y to the middle of a track, via2 there
proc land {net x y width} {
    global track reach
    lassign $track($net) t1 t2
    set middle [expr {($t1 + $t2) / 2}]
    set half [expr {max($width, 0.28) / 2}]
    rect m2 [expr {$x - $width / 2}] [expr {min($y, $middle)}] [expr {$x + $width / 2}] [expr {max($y, $middle)}]
    rect m2 [expr {$x - $half}] [expr {$middle - 0.185}] [expr {$x + $half}] [expr {$middle + 0.185}]
    rect via2 [expr {$x - $half}] [expr {$middle - 0.14}] [expr {$x + $half}] [expr {$middle + 0.14}]
    lappend reach($net) $x
}

# replicas: drain band up in metal3 to the gate strap, gate strap down to IBk
foreach k {0 1 2 3} {
    set centre [centre_of [span_of replica $k]]
    rect via2 [expr {$centre - 0.14}] [expr {$row(cas_bottom) + 0.3}] [expr {$centre + 0.14}] [expr {$row(cas_top) - 0.3}]
    rect m3 [expr {$centre - 0.25}] [expr {$strap_bottom + 0.2}] [expr {$centre + 0.25}] [expr {$row(cas_top) - 0.2}]
    rect via2 [expr {$centre - 0.14}] [expr {$strap_bottom + 0.3}] [expr {$centre + 0.14}] [expr {$strap_top - 0.3}]
    land IB$k $centre $strap_bottom 0.3
}

# R_ISOk: west head up into the Tk strap, east head to IBk
foreach item [lrange $south 0 3] {
    lassign $item - k name x geometry
    place $name $x $iso_y 90
    set heads [lsort -real -index 1 [dict get $geometry heads]]
    foreach head $heads net [list T$k IB$k] {
        lassign $head hx1 hy1 hx2 hy2
        set x1 [expr {$x + $hy1}]
        set x2 [expr {$x + $hy2}]
        set centre [expr {($x1 + $x2) / 2}]
        via1 [expr {$x1 + 0.1}] [expr {$iso_y - 0.13}] [expr {$x2 - 0.1}] [expr {$iso_y + 0.13}]
        if {$net eq "T$k"} {
            rect m2 [expr {$centre - 0.25}] [expr {$iso_y - 0.16}] [expr {$centre + 0.25}] [expr {$strap_bottom + 0.5}]
        } else {
            land $net $centre [expr {$iso_y - 0.16}] 0.5
        }
    }
}

# hold-offs: ring to the VSS strap, VSS columns south, other columns and the gate north
foreach item $hold_placed y $hold_y {
    lassign $item - holdoff name x geometry
    lassign $holdoff - w l fingers drain gate source
    place $name $x $y
    set left [expr {$x + [dict get $geometry left]}]
    set right [expr {$x + [dict get $geometry right]}]
    set ring [expr {$y + [dict get $geometry ring_bottom]}]
    set bottom [expr {$y + [dict get $geometry bottom]}]
    set top [expr {$y + [dict get $geometry top]}]
    rect mcon [expr {$left + 0.3}] [expr {$ring - 0.085}] [expr {$right - 0.3}] [expr {$ring + 0.085}]
    rect m1 [expr {$left + 0.24}] [expr {$ring - 0.16}] [expr {$right - 0.24}] [expr {$ring + 0.16}]
    via1 [expr {$left + 0.34}] [expr {$ring - 0.13}] [expr {$right - 0.34}] [expr {$ring + 0.13}]
    rect m2 $left [expr {[lindex $vss_strap 0] + 0.2}] $right [expr {$ring + 0.16}]
    rect via2 [expr {$left + 0.1}] [expr {[lindex $vss_strap 0] + 0.3}] [expr {$right - 0.1}] [expr {[lindex $vss_strap 1] - 0.1}]

    set index 0
    foreach column [dict get $geometry columns] {
        set cx [expr {$x + $column}]
        set net [expr {$index % 2 == 0 ? $drain : $source}]
        if {$top - $bottom < 1} {
            set vy [expr {($bottom + $top) / 2 - 0.13}]
        } elseif {$net eq "VSS"} {
            set vy [expr {$bottom + 0.2}]
        } else {
            set vy [expr {$top - 0.46}]
        }
        via1 [expr {$cx - 0.13}] $vy [expr {$cx + 0.13}] [expr {$vy + 0.26}]
        if {$net eq "VSS"} {
            rect m2 [expr {$cx - 0.13}] $ring [expr {$cx + 0.13}] [expr {$vy + 0.26}]
        } else {
            land $net $cx $vy 0.26
        }
        incr index
    }

    if {$gate eq "VSS"} {
        error "$name: a hold-off gate on VSS is not drawn"
    }
    set bar [gate_bar [dict get $geometry pads] $x $y north 0]
    set last [expr {$x + [lindex [dict get $geometry columns] end]}]
    set middle [expr {([lindex $bar 1] + [lindex $bar 3]) / 2}]
    rect m1 [lindex $bar 0] [lindex $bar 1] [expr {$last + 0.74}] [lindex $bar 3]
    via1 [expr {$last + 0.42}] [expr {$middle - 0.13}] [expr {$last + 0.68}] [expr {$middle + 0.13}]
    land $gate [expr {$last + 0.55}] $middle 0.26
}

# tracks: IBk out to the east edge, the hold-offs' own nets between their ends
foreach net $nets {
    set xs [lsort -real $reach($net)]
    set x2 [expr {[string match IB* $net] ? $east_edge : [lindex $xs end] + 0.5}]
    lassign $track($net) y1 y2
    rect m3 [expr {[lindex $xs 0] - 0.5}] $y1 $x2 $y2
}

# VSS: strap along the south edge, bars at both ends up to the input plate
lassign $vss_strap south1 south2
lassign $west_bar west1 west2
rect m3 0 $south1 [expr {$east_edge - 1}] $south2
rect m3 $west1 $south1 $west2 $band_y2
rect via3 [expr {$west1 + 0.1}] [expr {$south1 + 0.1}] [expr {$west2 - 0.1}] [expr {$band_y2 - 0.1}]
rect m4 $west1 $south1 $west2 $band_y2
set east1 [expr {$east_edge - 3}]
set east2 [expr {$east_edge - 1}]
rect m4 $east1 $south1 $east2 $band_y2
rect via3 [expr {$east1 + 0.1}] [expr {$south1 + 0.1}] [expr {$east2 - 0.1}] [expr {$south2 - 0.1}]
rect m4 $row_east $band_y1 $east2 $band_y2

# taps: straight up from the ladder's tap where it lies over its own cell, else
# with one jog along the device band
set jogs {}
foreach k {0 1 2 3} {
    set tap T$k
    lassign [span_of cell $k] - - x1 x2
    set x $tap_x($tap)
    set land [expr {min(max($x, $x1 + 1.5), $x2 - 1.5)}]
    set layer $tap_layer($tap)
    set land_top [expr {$strap_bottom + 1.4}]
    set riser_top [expr {$layer eq "m5" ? $strap_bottom - 0.9 : $land_top}]
    if {$land != $x} {
        set jog [expr {$device_floor + 1}]
        foreach other $jogs {
            lassign $other other_layer a b
            if {$other_layer eq $layer && max($a, $b) > min($x, $land) - 2 && min($a, $b) < max($x, $land) + 2} {
                error "the jogs of two taps cross"
            }
        }
        lappend jogs [list $layer $x $land]
        rect $layer [expr {$x - 1}] 0 [expr {$x + 1}] [expr {$jog + 2}]
        rect $layer [expr {min($x, $land) - 1}] $jog [expr {max($x, $land) + 1}] [expr {$jog + 2}]
        rect $layer [expr {$land - 1}] $jog [expr {$land + 1}] $riser_top
    } else {
        rect $layer [expr {$x - 1}] 0 [expr {$x + 1}] $riser_top
    }
    if {$layer eq "m5"} {
        rect via4 [expr {$land - 0.7}] [expr {$strap_bottom - 2.6}] [expr {$land + 0.7}] [expr {$strap_bottom - 1.2}]
        rect m4 [expr {$land - 1}] [expr {$strap_bottom - 2.6}] [expr {$land + 1}] $land_top
    }
    rect m3 [expr {$land - 1}] $strap_bottom [expr {$land + 1}] $land_top
    rect via3 [expr {$land - 0.8}] [expr {$strap_bottom + 0.2}] [expr {$land + 0.8}] [expr {$land_top - 0.2}]
    rect via2 [expr {$land - 0.8}] [expr {$strap_bottom + 0.2}] [expr {$land + 0.8}] [expr {$land_top - 0.2}]
    set tap_land($tap) $land
}

# R_L over the west end of the OUT strap, VDD strap over its far heads
set bottom_heads {}
set top_heads {}
foreach head [dict get $load heads] {
    if {[lindex $head 3] < 0} {
        lappend bottom_heads $head
    } else {
        lappend top_heads $head
    }
}
lassign [bounds $bottom_heads] hx1 hy1 hx2 hy2
lassign [bounds $top_heads] - ty1 - ty2
set load_x [expr {$out_west + 1 - $hx1}]
set load_y [expr {($out_y1 + $out_y2) / 2 - ($hy1 + $hy2) / 2}]
place gain_cells_load $load_x $load_y
foreach head [concat $bottom_heads $top_heads] {
    lassign $head x1 y1 x2 y2
    set x1 [expr {$x1 + $load_x}]
    set x2 [expr {$x2 + $load_x}]
    set y1 [expr {$y1 + $load_y}]
    set y2 [expr {$y2 + $load_y}]
    via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect via2 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}
set load_west [expr {$hx1 + $load_x - 0.5}]
set load_east [expr {$hx2 + $load_x + 0.5}]
set vdd_middle [expr {($ty1 + $ty2) / 2 + $load_y}]
set vdd_y1 [expr {$vdd_middle - 1.5}]
set north_edge [expr {$vdd_middle + 1.5}]
rect m3 $load_west $vdd_y1 $load_east $north_edge
rect via3 [expr {$load_west + 0.1}] [expr {$vdd_y1 + 0.1}] [expr {$load_east - 0.1}] [expr {$north_edge - 0.1}]
rect m4 $load_west $vdd_y1 $load_east $north_edge

set out_pin [expr {$load_east + 4}]
rect m4 [expr {$out_pin - 1}] $out_y1 [expr {$out_pin + 1}] $north_edge

# ports in the schematic's order
proc pin {index name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
set index 1
foreach tap {T0 T1 T2 T3} {
    pin $index $tap $tap_layer($tap) [expr {$tap_x($tap) - 1}] 0 [expr {$tap_x($tap) + 1}] 2
    incr index
}
foreach net {IB0 IB1 IB2 IB3} {
    pin $index $net m3 [expr {$east_edge - 1}] [lindex $track($net) 0] $east_edge [lindex $track($net) 1]
    incr index
}
pin 9 VCAS m2 [expr {$east_edge - 1}] $vcas_y1 $east_edge $vcas_y2
pin 10 OUT m4 [expr {$out_pin - 1}] [expr {$north_edge - 2}] [expr {$out_pin + 1}] $north_edge
pin 11 VDD m4 $load_west [expr {$north_edge - 2}] [expr {$load_west + 2}] $north_edge
pin 12 VSS m4 $west1 $south1 $west2 $south2

foreach tap {T0 T1 T2 T3} {
    puts [format "%s input at x = %.3f um (ladder tap at %.3f um)" $tap $tap_land($tap) $tap_x($tap)]
}
foreach net {IB0 IB1 IB2 IB3} {
    puts [format "%s at the east edge, y = %.3f to %.3f um" $net {*}$track($net)]
}
puts [format "OUT at x = %.3f um on the north edge" $out_pin]

units microns
select top cell
puts "gain_cells: [box width] by [box height] um"
writeall force gain_cells {*}[array names devices] {*}[array names legs]
gds write gain_cells
quit -noprompt
