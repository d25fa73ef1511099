# Sizes of xschem/gain_cells.sch, in um. A cell is a whole number of legs of its
# own finger, and its replica and its copy are a few of the same fingers.
set finger_l 0.15
set cell_finger {4.68 4 4 4}
set cell_fingers {300 150 150 150}
set replica_fingers {2 1 1 1}
set copy_fingers {2 1 1 1}
set leg_fingers 30
set dummy_fingers 2

# M_PLOAD and its diode M_PDIODE, pfet_01v8_lvt: finger w and l, fingers
set pload_finger {4 0.35}
set pload_fingers 150
set pload_leg_fingers 30
set pdiode_fingers 2

# resistors: w, l, parallel legs
set isolation {{0.69 1} {0.69 9.5} {0.69 9.5} {0.69 9.5}}
set load_resistor {5.73 21.7 12}
set source_resistor {5.73 2 6}
set diode_resistor {0.69 3.83 1}

# R_POR as one snake: w, l of a finger, fingers. Magic extracts a snake shorter
# than fingers times l, so l is set for an extracted 1200 um.
set por_resistor {0.69 48.15 25}

# MIMs: w, l, units
set pb_capacitor {25 25 8}
set por_capacitor {25 25 1}

# power-on devices: name, device, finger w, l, fingers
set power_on {
    {PORP pfet_01v8 0.42 0.5 1}
    {PORN nfet_01v8 0.42 0.5 1}
    {PRE0 nfet_01v8_lvt 5 0.5 2}
}

# hold-offs west to east: name, device, finger w, l, fingers, drain, gate, source.
# The pfets must stay next to each other, since they share one n-well.
set holdoffs {
    {HP3   pfet_01v8 2    0.5  1 HP3 HP3  VDD}
    {HP0   pfet_01v8 2    0.5  1 H0  HP3  VDD}
    {HP1   pfet_01v8 2    0.5  1 H1  HP3  VDD}
    {GUP   pfet_01v8 0.42 8    1 G1  VSS  VDD}
    {ON3   nfet_01v8 1    0.15 1 HP3 IB3  VSS}
    {BL1   nfet_01v8 0.42 0.63 1 H0  IB1  VSS}
    {HD0   nfet_01v8 1    0.15 1 H0  H0   VSS}
    {OFS0  nfet_01v8 0.42 8    1 H0  VCAS VSS}
    {HOLD0 nfet_01v8 4    0.15 4 IB0 H0   VSS}
    {BL2   nfet_01v8 5    0.15 2 H1  IB2  VSS}
    {HD1   nfet_01v8 1    0.15 1 H1  H1   VSS}
    {OFS1  nfet_01v8 0.42 8    1 H1  VCAS VSS}
    {HOLD1 nfet_01v8 0.42 8    1 IB1 H1   VSS}
    {GH0   nfet_01v8 0.42 0.5  1 G1  H0   VSS}
    {GB1   nfet_01v8 0.42 0.15 1 G1  IB1  VSS}
    {GB2   nfet_01v8 0.42 0.5  1 G1  IB2  VSS}
    {GT0   nfet_01v8 0.42 1    1 G1  T0   VSS}
    {PRE1  nfet_01v8_lvt 5 0.5 2 VDD G1   T0}
}

# every coordinate is snapped to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via1 with metal1 and metal2 reaching 30 nm past its ends
proc via1 {x1 y1 x2 y2} {
    rect m1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect m2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

# via stack about a point
proc stack {x y from to} {
    set layers {m1 m2 m3 m4 m5}
    set half {0.16 0.19 0.3 0.3 1.0}
    set cut {via1 0.13 via2 0.14 via3 0.2 via4 0.7}
    for {set index [lsearch $layers $from]} {$index < [lsearch $layers $to]} {incr index} {
        set lower [lindex $layers $index]
        set upper [lindex $layers [expr {$index + 1}]]
        set size [expr {max([lindex $half $index], [lindex $half [expr {$index + 1}]])}]
        if {$upper eq "m5"} {
            set size 1.0
        }
        rect $lower [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
        rect $upper [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
        set c [lindex $cut [expr {2 * $index + 1}]]
        rect [lindex $cut [expr {2 * $index}]] [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
}

# cells are made on demand, so every maker returns to the cell that was being edited
set editing ""
proc edit {name} {
    global editing
    set editing $name
    load $name -silent
}

proc place {name x y {orientation 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name $orientation child 0 0
}

# rectangles of one layer in a saved cell, in um
proc shapes {name layer {needed 1}} {
    set file [open $name.mag]
    set text [read $file]
    close $file
    set scale [expr {[regexp {\nmagscale 1 2\n} $text] ? 200.0 : 100.0}]
    set found {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} {
            continue
        }
        if {$current eq $layer && [scan $line "rect %d %d %d %d" x1 y1 x2 y2] == 4} {
            lappend found [list [expr {$x1 / $scale}] [expr {$y1 / $scale}] [expr {$x2 / $scale}] [expr {$y2 / $scale}]]
        }
    }
    if {$found eq "" && $needed} {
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

proc tag {value} {
    return [string map {. p} $value]
}

# MOS with its gate pads on one side and a guard ring
proc mos_cell {name device w l fingers pads} {
    global devices editing
    if {![info exists devices($name)]} {
        set previous $editing
        edit $name
        box values 0 0 0 0
        set north [expr {$pads eq "north"}]
        sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
            [dict create w $w l $l nf $fingers min_allc 0 topc $north botc [expr {!$north}]]]
        save $name
        set kind [string index $device 0]
        set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
        set tap [expr {$kind eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
        set columns {}
        foreach r [shapes $name ${diffusion}c] {
            lappend columns [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
        }
        lassign [bounds [shapes $name $diffusion]] - bottom - top
        set pads [bounds [shapes $name polycont]]
        lassign [bounds [shapes $name $tap]] rx1 ry1 rx2 ry2
        set devices($name) [dict create kind $kind columns [lsort -real $columns] bottom $bottom top $top \
            pads $pads left [expr {$rx1 + 0.085}] right [expr {$rx2 - 0.085}] \
            ring_bottom [expr {$ry1 + 0.085}] ring_top [expr {$ry2 - 0.085}]]
        edit $previous
    }
    return $devices($name)
}

proc resistor_cell {name w l legs {snake 0}} {
    global devices editing
    if {![info exists devices($name)]} {
        set previous $editing
        edit $name
        box values 0 0 0 0
        set kind sky130::sky130_fd_pr__res_high_po_[tag [format %.2f $w]]
        ${kind}_draw [dict merge [${kind}_defaults] [dict create w $w l $l nx $legs guard 0 snake $snake]]
        save $name

        # metal1 over each head contact, which Magic keeps as several rectangles;
        # a snake's heads come without metal and get it where they are placed
        set heads {}
        foreach contact [shapes $name xpolycontact] {
            lassign $contact cx1 cy1 cx2 cy2
            set pieces [list $contact]
            foreach r [shapes $name metal1 0] {
                lassign $r x1 y1 x2 y2
                if {$x1 < $cx2 && $x2 > $cx1 && $y1 < $cy2 && $y2 > $cy1} {
                    lappend pieces $r
                }
            }
            lappend heads [bounds $pieces]
        }
        set devices($name) [dict create heads $heads bounds [bounds [concat [shapes $name xpolycontact] [shapes $name ppolyres]]]]
        edit $previous
    }
    return $devices($name)
}

# MIM about its own origin: bottom plate (metal3), capacitor, top plate contact, and
# the via3 strip that joins the bottom plate to metal4
proc mim_cell {name w l} {
    global devices editing
    if {![info exists devices($name)]} {
        set previous $editing
        edit $name
        box values 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw \
            [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $w l $l]]
        save $name
        set devices($name) [dict create bottom [bounds [shapes $name metal3]] top [bounds [shapes $name mimcap]] \
            contact [bounds [shapes $name mimcapcontact]] strip [bounds [shapes $name via3]]]
        edit $previous
    }
    return $devices($name)
}

# gate pads joined into one bar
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

proc ring_sides {left right bottom top} {
    foreach x [list $left $right] {
        rect mcon [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] [expr {$top - 0.1}]
        rect m1 [expr {$x - 0.115}] [expr {$bottom - 0.06}] [expr {$x + 0.115}] $top
    }
}

# one leg: input with its gates south, cascode above with its gates north. Roles are
# cell, short (the cascode tied to the middle node) and dummy (every net on VSS).
proc leg_cell {finger fingers role} {
    global finger_l legs editing
    set name gain_cells_leg[tag $finger]_${fingers}_$role
    if {[info exists legs($name)]} {
        return $legs($name)
    }
    set input [mos_cell gain_cells_in[tag $finger]_$fingers nfet_01v8 $finger $finger_l $fingers south]
    set cascode [mos_cell gain_cells_cas[tag $finger]_$fingers nfet_01v8 $finger $finger_l $fingers north]
    set rise [expr {[dict get $input ring_top] - [dict get $cascode ring_bottom]}]
    set columns [dict get $input columns]
    set left [dict get $input left]
    set right [dict get $input right]
    set in_bottom [dict get $input bottom]
    set in_top [dict get $input top]
    set cas_bottom [expr {[dict get $cascode bottom] + $rise}]
    set cas_top [expr {[dict get $cascode top] + $rise}]
    set ring_bottom [dict get $input ring_bottom]
    set live_input [expr {$role ne "dummy"}]
    set live_cascode [expr {$role eq "cell"}]

    set previous $editing
    edit $name
    place gain_cells_in[tag $finger]_$fingers 0 0
    place gain_cells_cas[tag $finger]_$fingers 0 $rise
    set t_bar [gate_bar [dict get $input pads] 0 0 south $live_input]
    set vcas_bar [gate_bar [dict get $cascode pads] 0 $rise north $live_cascode]

    # columns
    set index 0
    foreach x $columns {
        if {$index % 2 == 0} {
            rect m1 [expr {$x - 0.115}] $in_top [expr {$x + 0.115}] $cas_bottom
        } else {
            via1 [expr {$x - 0.13}] [expr {$in_bottom + 0.2}] [expr {$x + 0.13}] [expr {$in_top - 0.2}]
            if {$live_cascode} {
                via1 [expr {$x - 0.13}] [expr {$cas_bottom + 0.2}] [expr {$x + 0.13}] [expr {$cas_top - 0.2}]
            }
        }
        incr index
    }

    # guard ring sides to VSS, up to the input's drain ends only; the cascode's ring
    # reaches VSS through the li ring, so the drain strap can cross between the two
    ring_sides $left $right $ring_bottom $in_top
    foreach x [list $left $right] {
        via1 [expr {$x - 0.13}] [expr {$in_bottom + 0.2}] [expr {$x + 0.13}] [expr {$in_top - 0.2}]
    }

    set x1 [expr {[lindex $columns 0] - 0.115}]
    set x2 [expr {[lindex $columns end] + 0.115}]
    if {$role eq "dummy"} {
        rect m1 $x1 [lindex $t_bar 1] $x2 $in_bottom
        rect m1 [expr {$left - 0.115}] [lindex $t_bar 1] [expr {$right + 0.115}] [lindex $t_bar 3]
    }
    if {!$live_cascode} {
        rect m1 $x1 $cas_top $x2 [lindex $vcas_bar 3]
    }

    set legs($name) [dict create name $name finger $finger columns $columns left $left right $right \
        in_bottom $in_bottom in_top $in_top cas_bottom $cas_bottom cas_top $cas_top \
        ring_bottom $ring_bottom ring_top [expr {[dict get $cascode ring_top] + $rise}] \
        t_bar $t_bar vcas_bar $vcas_bar live_cascode $live_cascode]
    edit $previous
    return $legs($name)
}

# one leg of the pfet load row, gates north; roles load, diode and dummy (every net
# on VDD). The load's drains take their vias on the south half of the column and its
# sources on the north half, so that OUT and PS do not run side by side above metal1;
# the diode takes every via on the north half, towards the PB collector.
proc pfet_leg_cell {fingers role} {
    global pload_finger legs editing
    lassign $pload_finger w l
    set name gain_cells_pleg${fingers}_$role
    if {[info exists legs($name)]} {
        return $legs($name)
    }
    set device [mos_cell gain_cells_pload$fingers pfet_01v8_lvt $w $l $fingers north]
    set columns [dict get $device columns]
    set left [dict get $device left]
    set right [dict get $device right]
    set bottom [dict get $device bottom]
    set top [dict get $device top]
    set live [expr {$role ne "dummy"}]

    set previous $editing
    edit $name
    place gain_cells_pload$fingers 0 0
    set bar [gate_bar [dict get $device pads] 0 0 north $live]
    ring_sides $left $right [dict get $device ring_bottom] $top
    if {!$live} {
        set x1 [expr {[lindex $columns 0] - 0.115}]
        set x2 [expr {[lindex $columns end] + 0.115}]
        rect m1 $x1 $top $x2 [lindex $bar 3]
        rect m1 [expr {$left - 0.115}] [lindex $bar 1] [expr {$right + 0.115}] [lindex $bar 3]
    } else {
        set middle [expr {($bottom + $top) / 2}]
        set index 0
        foreach x $columns {
            if {$role eq "load" && $index % 2 == 0} {
                lassign [list [expr {$bottom + 0.2}] [expr {$middle - 0.1}]] y1 y2
            } else {
                lassign [list [expr {$middle + 0.1}] [expr {$top - 0.2}]] y1 y2
            }
            via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
            rect m2 [expr {$x - 0.14}] [expr {$y1 - 0.05}] [expr {$x + 0.14}] [expr {$y2 + 0.05}]
            if {$role eq "load" || $index % 2 == 1} {
                rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.1}] [expr {$x + 0.14}] [expr {$y2 - 0.1}]
            }
            incr index
        }
    }
    set legs($name) [dict create name $name columns $columns left $left right $right \
        bottom $bottom top $top bar $bar ring_bottom [dict get $device ring_bottom] \
        ring_top [dict get $device ring_top]]
    edit $previous
    return $legs($name)
}

proc whole {value what} {
    if {abs($value - round($value)) > 1e-6} {
        error "$what is not a whole number ($value)"
    }
    return [expr {int(round($value))}]
}

# taps of the ladder, whose north-west corner is this block's origin
file mkdir build/layout
cd build/layout

# cells left from an earlier run would be loaded and drawn over, so they go first
file delete {*}[glob -nocomplain gain_cells*.mag]
edit ladder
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

# row, west to east
set row {}
lappend row [list dummy - [leg_cell [lindex $cell_finger 0] $dummy_fingers dummy]]
foreach k {0 1 2 3} {
    set finger [lindex $cell_finger $k]
    set count [whole [expr {[lindex $cell_fingers $k] / double($leg_fingers)}] "cell $k legs"]
    for {set n 0} {$n < $count} {incr n} {
        lappend row [list cell $k [leg_cell $finger $leg_fingers cell]]
    }
    lappend row [list dummy - [leg_cell $finger $dummy_fingers dummy]]
    lappend row [list replica $k [leg_cell $finger [lindex $replica_fingers $k] cell]]
    lappend row [list dummy - [leg_cell $finger $dummy_fingers dummy]]
}
foreach k {1 2 3 0} {
    set role [expr {$k == 0 ? "cell" : "short"}]
    lappend row [list copy $k [leg_cell [lindex $cell_finger $k] [lindex $copy_fingers $k] $role]]
}
lappend row [list dummy - [leg_cell [lindex $cell_finger 0] $dummy_fingers dummy]]

# x along the row from its west ring side; legs of one finger share their guard
# ring sides, while legs of two fingers stand 0.5 um apart, because contacts in two
# cells may not overlap in part. Spans are runs of legs of one role and cell.
proc lay_row {start} {
    global row placed spans
    set cursor $start
    set placed {}
    set spans {}
    set finger ""
    foreach item $row {
        lassign $item role k leg
        if {$finger ne "" && [dict get $leg finger] != $finger} {
            set cursor [expr {$cursor + 0.67}]
        }
        set finger [dict get $leg finger]
        set x [expr {$cursor - [dict get $leg left]}]
        set entry [list $role $k $leg $x]
        lappend placed $entry
        set cursor [expr {$x + [dict get $leg right]}]
        set last [lindex $spans end]
        if {$role ne "dummy" && [lindex $last 0] eq $role && [lindex $last 1] eq $k} {
            lset spans end 3 $cursor
            lset spans end 4 [concat [lindex $last 4] [list $entry]]
        } else {
            lappend spans [list $role $k [expr {$x + [dict get $leg left]}] $cursor [list $entry]]
        }
    }
    return $cursor
}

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

# the row's offset from the ladder's west edge: every tap over its own cell where
# the cells allow, else T0 over the middle of cell 0 and jogs for the others
lay_row 0
set low -1e9
set high 1e9
foreach k {0 1 2 3} {
    lassign [span_of cell $k] - - x1 x2
    set low [expr {max($low, $tap_x(T$k) - $x2 + 3)}]
    set high [expr {min($high, $tap_x(T$k) - $x1 - 3)}]
}
if {$low <= $high} {
    set row_west [expr {($low + $high) / 2}]
} else {
    set row_west [expr {$tap_x(T0) - [centre_of [span_of cell 0]]}]
}
set row_west [expr {round($row_west * 200) / 200.0}]
set row_east [lay_row $row_west]

# R_ISOk under the east end of cell k, turned a quarter (north head east: x' = y, y' = -x)
set south {}
foreach k {0 1 2 3} {
    lassign [lindex $isolation $k] w l
    set name gain_cells_iso[tag $l]
    set geometry [resistor_cell $name $w $l 1]
    set heads [lsort -real -index 1 [dict get $geometry heads]]
    set east_end [expr {[centre_of [span_of replica $k]] - 1.5}]
    lappend south [list iso $k $name [expr {$east_end - [lindex $heads end 3]}] $geometry]
}

proc iso_extent {item} {
    set heads [lsort -real -index 1 [dict get [lindex $item 4] heads]]
    set x [lindex $item 3]
    return [list [expr {$x + [lindex $heads 0 1]}] [expr {$x + [lindex $heads end 3]}]]
}

# free stretches between the R_ISOs
set free {}
for {set k 0} {$k < 3} {incr k} {
    set pieces [list [list [expr {[lindex [iso_extent [lindex $south $k]] 1] + 2}] \
                           [expr {[lindex [iso_extent [lindex $south [expr {$k + 1}]]] 0] - 2}]]]
    foreach tap {T0 T1 T2 T3} {
        set cut {}
        foreach piece $pieces {
            lassign $piece x1 x2
            set t1 [expr {$tap_x($tap) - 3.5}]
            set t2 [expr {$tap_x($tap) + 3.5}]
            if {$t2 <= $x1 || $t1 >= $x2} {
                lappend cut $piece
            } else {
                if {$t1 > $x1} {
                    lappend cut [list $x1 $t1]
                }
                if {$t2 < $x2} {
                    lappend cut [list $t2 $x2]
                }
            }
        }
        set pieces $cut
    }
    set free [concat $free $pieces]
}

# hold-offs from the east, a run of pfets in one stretch
set hold_placed {}
set wells {}
set stretch [expr {[llength $free] - 1}]
set hold_east [lindex $free $stretch 1]
set index [expr {[llength $holdoffs] - 1}]
while {$index >= 0} {
    set first $index
    if {[string match pfet* [lindex $holdoffs $index 1]]} {
        while {$first > 0 && [string match pfet* [lindex $holdoffs [expr {$first - 1}] 1]]} {
            incr first -1
        }
        set margin 2.5
    } else {
        set margin 0
    }
    set run {}
    set width [expr {2 * $margin - 1.5}]
    foreach holdoff [lrange $holdoffs $first $index] {
        lassign $holdoff name device w l fingers
        set cell gain_cells_[string tolower $name]
        set geometry [mos_cell $cell $device $w $l $fingers north]
        set width [expr {$width + [dict get $geometry right] - [dict get $geometry left] + 0.17 + 1.5}]
        lappend run [list $holdoff $cell $geometry]
    }
    while {$hold_east - $width < [lindex $free $stretch 0]} {
        incr stretch -1
        if {$stretch < 0} {
            error "the hold-offs do not fit between the R_ISOs"
        }
        set hold_east [lindex $free $stretch 1]
    }
    set hold_east [expr {$hold_east - $margin}]
    set run_east $hold_east
    foreach entry [lreverse $run] {
        lassign $entry holdoff cell geometry
        set x [expr {$hold_east - [dict get $geometry right] - 0.085}]
        set hold_east [expr {$x + [dict get $geometry left] - 0.085 - 1.5}]
        set hold_placed [linsert $hold_placed 0 [list hold $holdoff $cell $x $geometry]]
    }
    if {$margin > 0} {
        lappend wells [list [expr {$hold_east + 1.5}] $run_east]
    }
    set hold_east [expr {$hold_east - $margin}]
    set index [expr {$first - 1}]
}

# heights from the south edge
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

set nets {IB0 IB1 IB2 IB3 VCAS VDD}
foreach holdoff $holdoffs {
    foreach net [lrange $holdoff 5 7] {
        if {$net ne "VSS" && [lsearch $nets $net] < 0} {
            lappend nets $net
        }
    }
}
# a gate on VSS takes a VSS track, tied to the east VSS bar in metal4
foreach holdoff $holdoffs {
    if {[lindex $holdoff 6] eq "VSS" && [lsearch $nets VSS] < 0} {
        lappend nets VSS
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

# legs line up on the middle ring between input and cascode; the deepest input
# leaves 2 um for its gate strap
set depth 0
foreach item $placed {
    set leg [lindex $item 2]
    set depth [expr {max($depth, [dict get $leg in_top] - [dict get $leg in_bottom])}]
}
set row_middle [expr {$strap_bottom + 2.16 + $depth}]

proc leg_y {leg key} {
    global row_middle
    return [expr {$row_middle - [dict get $leg in_top] + [dict get $leg $key]}]
}

proc span_y {span key which} {
    set values {}
    foreach item [lindex $span 4] {
        lappend values [leg_y [lindex $item 2] $key]
    }
    return [tcl::mathfunc::$which {*}$values]
}

proc bar_y {leg key index} {
    global row_middle
    return [expr {$row_middle - [dict get $leg in_top] + [lindex [dict get $leg $key] $index]}]
}

edit gain_cells
box values 0 0 0 0

# legs
foreach item $placed {
    lassign $item role k leg x
    place [dict get $leg name] $x [expr {$row_middle - [dict get $leg in_top]}]
}

# VSS band and plate over the inputs, open over each replica
set band_y1 -1e9
foreach item $placed {
    set band_y1 [expr {max($band_y1, [leg_y [lindex $item 2] in_bottom] + 0.15)}]
}
set band_y2 [expr {$row_middle - 0.15}]
rect m2 $row_west $band_y1 $row_east $band_y2
set pieces {}
set from $row_west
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
rect m4 $row_west $band_y1 $row_east $band_y2

# gate straps and middle-node straps
foreach span $spans {
    lassign $span role k x1 x2 members
    if {$role eq "dummy"} {
        continue
    }
    set strap_top($role,$k) [expr {[span_y $span in_bottom min] - 0.16}]
    rect m2 [expr {$x1 + 0.3}] $strap_bottom [expr {$x2 - 0.3}] $strap_top($role,$k)
    if {$role eq "copy"} {
        continue
    }
    set first [expr {[lindex $members 0 3] + [lindex [dict get [lindex $members 0 2] columns] 0]}]
    set last [expr {[lindex $members end 3] + [lindex [dict get [lindex $members end 2] columns] end]}]
    rect m1 [expr {$first - 0.115}] [expr {$row_middle + 0.14}] [expr {$last + 0.115}] \
        [expr {[span_y $span cas_bottom min] - 0.14}]
}

# the copies share one middle node (PC), the source of M_PCC
set copies {}
foreach item $placed {
    if {[lindex $item 0] eq "copy"} {
        lappend copies $item
    }
}
set first [expr {[lindex $copies 0 3] + [lindex [dict get [lindex $copies 0 2] columns] 0]}]
set last [expr {[lindex $copies end 3] + [lindex [dict get [lindex $copies end 2] columns] end]}]
set cas_floor 1e9
foreach item $copies {
    set cas_floor [expr {min($cas_floor, [leg_y [lindex $item 2] cas_bottom])}]
}
rect m1 [expr {$first - 0.115}] [expr {$row_middle + 0.14}] [expr {$last + 0.115}] [expr {$cas_floor - 0.14}]

# drain bands over the replicas' cascodes and M_PCC
foreach item $placed {
    lassign $item role k leg x
    if {$role eq "replica" || ($role eq "copy" && [dict get $leg live_cascode])} {
        rect m2 [expr {$x + [dict get $leg left] + 0.2}] [expr {[leg_y $leg cas_bottom] + 0.15}] \
            [expr {$x + [dict get $leg right] - 0.2}] [expr {[leg_y $leg cas_top] - 0.15}]
    }
}

# VCAS strap, one level for each finger, stepping over a leg with no live cascode
set east_edge [expr {$row_east + 8.5}]
set levels {}
foreach item $placed {
    lassign $item role k leg x
    if {[dict get $leg live_cascode]} {
        set y1 [bar_y $leg vcas_bar 1]
        lappend levels [list [expr {$x + [dict get $leg left]}] [expr {$x + [dict get $leg right]}] $y1]
    }
}
set vcas_top 0
set previous ""
foreach level $levels {
    lassign $level x1 x2 y1
    set vcas_top [expr {max($vcas_top, $y1 + 1.2)}]
    if {$previous ne ""} {
        lassign $previous px1 px2 py1
        if {abs($py1 - $y1) > 1e-6} {
            if {$x1 - $px2 < 1.5} {
                error "the VCAS strap cannot step between live cascodes at x = $px2"
            }
            set middle [expr {($px2 + $x1) / 2}]
            rect m2 $px2 $py1 [expr {$middle + 0.3}] [expr {$py1 + 1.2}]
            rect m2 [expr {$middle - 0.3}] [expr {min($py1, $y1)}] [expr {$middle + 0.3}] [expr {max($py1, $y1) + 1.2}]
            rect m2 [expr {$middle - 0.3}] $y1 $x1 [expr {$y1 + 1.2}]
        } else {
            rect m2 $px2 $y1 $x1 [expr {$y1 + 1.2}]
        }
    }
    rect m2 $x1 $y1 $x2 [expr {$y1 + 1.2}]
    set previous $level
}
lassign [lindex $levels end] - last_x vcas_y1
set vcas_y2 [expr {$vcas_y1 + 1.2}]
rect m2 $last_x $vcas_y1 $east_edge $vcas_y2

set out_y1 [expr {$vcas_top + 1.0}]
set out_y2 [expr {$out_y1 + 3.0}]

# OUT risers from every cascode drain column
foreach item $placed {
    lassign $item role k leg x
    if {$role ne "cell"} {
        continue
    }
    set index 0
    foreach column [dict get $leg columns] {
        if {$index % 2 == 1} {
            set cx [expr {$x + $column}]
            set bottom [leg_y $leg cas_bottom]
            set top [leg_y $leg cas_top]
            rect m2 [expr {$cx - 0.14}] [expr {$bottom + 0.15}] [expr {$cx + 0.14}] [expr {$top - 0.15}]
            rect via2 [expr {$cx - 0.14}] [expr {$bottom + 0.3}] [expr {$cx + 0.14}] [expr {$top - 0.3}]
            rect m3 [expr {$cx - 0.165}] [expr {$bottom + 0.25}] [expr {$cx + 0.165}] [expr {$out_y1 + 1}]
        }
        incr index
    }
}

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

# replicas and copies to IBk
foreach k {0 1 2 3} {
    set span [span_of replica $k]
    set centre [centre_of $span]
    set cas_bottom [span_y $span cas_bottom min]
    set cas_top [span_y $span cas_top max]
    rect via2 [expr {$centre - 0.14}] [expr {$cas_bottom + 0.3}] [expr {$centre + 0.14}] [expr {$cas_top - 0.3}]
    rect m3 [expr {$centre - 0.25}] [expr {$strap_bottom + 0.2}] [expr {$centre + 0.25}] [expr {$cas_top - 0.2}]
    rect via2 [expr {$centre - 0.14}] [expr {$strap_bottom + 0.3}] [expr {$centre + 0.14}] [expr {$strap_top(replica,$k) - 0.3}]
    land IB$k $centre $strap_bottom 0.3
    land IB$k [centre_of [span_of copy $k]] $strap_bottom 0.3
}

# M_PCC's drain to PB
set pb_span [span_of copy 0]
set pb_x [centre_of $pb_span]
set pb_bottom [span_y $pb_span cas_bottom min]
set pb_top [span_y $pb_span cas_top max]
rect via2 [expr {$pb_x - 0.14}] [expr {$pb_bottom + 0.3}] [expr {$pb_x + 0.14}] [expr {$pb_top - 0.3}]

# the OUT strap ends short of PB's riser
set out_east [expr {$pb_x - 1.0}]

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
            if {[info exists track($net)]} {
                land $net $centre [expr {$iso_y - 0.16}] 0.5
            }
        } else {
            land $net $centre [expr {$iso_y - 0.16}] 0.5
        }
    }
}

# hold-offs
foreach well $wells {
    lassign $well x1 x2
    set ring_low 1e9
    set ring_high -1e9
    foreach item $hold_placed y $hold_y {
        set geometry [lindex $item 4]
        set ring_low [expr {min($ring_low, $y + [dict get $geometry ring_bottom])}]
        set ring_high [expr {max($ring_high, $y + [dict get $geometry ring_top])}]
    }
    rect nwell [expr {$x1 - 0.2}] [expr {$ring_low - 0.3}] [expr {$x2 + 0.2}] [expr {$ring_high + 0.3}]
}
foreach item $hold_placed y $hold_y {
    lassign $item - holdoff name x geometry
    lassign $holdoff - device w l fingers drain gate source
    place $name $x $y
    set left [expr {$x + [dict get $geometry left]}]
    set right [expr {$x + [dict get $geometry right]}]
    set ring [expr {$y + [dict get $geometry ring_bottom]}]
    set ring_top [expr {$y + [dict get $geometry ring_top]}]
    set bottom [expr {$y + [dict get $geometry bottom]}]
    set top [expr {$y + [dict get $geometry top]}]
    if {[dict get $geometry kind] eq "n"} {
        rect mcon [expr {$left + 0.3}] [expr {$ring - 0.085}] [expr {$right - 0.3}] [expr {$ring + 0.085}]
        rect m1 [expr {$left + 0.24}] [expr {$ring - 0.16}] [expr {$right - 0.24}] [expr {$ring + 0.16}]
        via1 [expr {$left + 0.34}] [expr {$ring - 0.13}] [expr {$right - 0.34}] [expr {$ring + 0.13}]
        rect m2 $left [expr {[lindex $vss_strap 0] + 0.2}] $right [expr {$ring + 0.16}]
        rect via2 [expr {$left + 0.1}] [expr {[lindex $vss_strap 0] + 0.3}] [expr {$right - 0.1}] [expr {[lindex $vss_strap 1] - 0.1}]
    } else {
        rect mcon [expr {$left - 0.085}] [expr {$ring + 0.3}] [expr {$left + 0.085}] [expr {$ring_top - 0.3}]
        rect m1 [expr {$left - 0.115}] [expr {$ring + 0.24}] [expr {$left + 0.115}] [expr {$ring_top - 0.24}]
        set middle [expr {($ring + $ring_top) / 2}]
        via1 [expr {$left - 0.13}] [expr {$middle - 0.13}] [expr {$left + 0.13}] [expr {$middle + 0.13}]
        land VDD $left [expr {$middle - 0.16}] 0.26
    }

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

    set bar [gate_bar [dict get $geometry pads] $x $y north 0]
    set last [expr {$x + [lindex [dict get $geometry columns] end]}]
    set middle [expr {([lindex $bar 1] + [lindex $bar 3]) / 2}]
    rect m1 [lindex $bar 0] [lindex $bar 1] [expr {$last + 0.74}] [lindex $bar 3]
    via1 [expr {$last + 0.42}] [expr {$middle - 0.13}] [expr {$last + 0.68}] [expr {$middle + 0.13}]
    land $gate [expr {$last + 0.55}] $middle 0.26
}

# east end
set vss_east [list [expr {$row_east + 1}] [expr {$row_east + 3}]]
set vcas_down [expr {$row_east + 4.2}]
set vdd_east [list [expr {$row_east + 5.5}] [expr {$row_east + 7.5}]]
land VCAS $vcas_down $vcas_y1 0.6
set vdd_down [expr {([lindex $vdd_east 0] + [lindex $vdd_east 1]) / 2}]
lappend reach(VDD) $vdd_down
lassign $track(VDD) t1 t2
stack $vdd_down [expr {($t1 + $t2) / 2}] m3 m4

# tracks
foreach net $nets {
    if {![info exists reach($net)]} {
        error "no device uses the $net track"
    }
    set xs [lsort -real $reach($net)]
    set x2 [expr {[string match IB* $net] ? $east_edge : [lindex $xs end] + 0.5}]
    lassign $track($net) y1 y2
    if {$net eq "VSS"} {
        set x2 [expr {$row_east + 2.5}]
        set middle [expr {($y1 + $y2) / 2}]
        rect via3 [expr {$row_east + 1.8}] [expr {$middle - 0.2}] [expr {$row_east + 2.2}] [expr {$middle + 0.2}]
    }
    rect m3 [expr {[lindex $xs 0] - 0.5}] $y1 $x2 $y2
}

# VSS bars
lassign $vss_strap south1 south2
set west_bar [list [expr {$row_west - 4}] [expr {$row_west - 1}]]
lassign $west_bar west1 west2
rect m3 $west1 $south1 $west2 $band_y2
rect via3 [expr {$west1 + 0.1}] [expr {$south1 + 0.1}] [expr {$west2 - 0.1}] [expr {$band_y2 - 0.1}]
rect m4 $west1 $south1 $west2 $band_y2
rect m4 $west2 $band_y1 $row_west $band_y2
lassign $vss_east east1 east2
rect m4 $east1 $south1 $east2 $band_y2
rect via3 [expr {$east1 + 0.1}] [expr {$south1 + 0.1}] [expr {$east2 - 0.1}] [expr {$south2 - 0.1}]
rect m4 $row_east $band_y1 $east2 $band_y2

# taps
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

# metal1 to metal3 over a resistor head, in the top cell's um
proc head_to_m3 {x1 y1 x2 y2} {
    via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect via2 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc heads_at {geometry x y} {
    set moved {}
    foreach head [dict get $geometry heads] {
        lassign $head x1 y1 x2 y2
        lappend moved [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    return $moved
}

# west of the row: R_POR, C_POR, the inverter and M_PRE0, whose sources join the T0
# strap from the south and whose drain rises to the OUT strap, so that T0 and OUT
# meet only inside the device
proc device {name} {
    global power_on
    foreach entry $power_on {
        lassign $entry device_name kind w l fingers
        if {$device_name eq $name} {
            set pads [expr {$name eq "PORP" ? "south" : "north"}]
            return [mos_cell gain_cells_[string tolower $name] $kind $w $l $fingers $pads]
        }
    }
    error "no $name among the power-on devices"
}

set in_low 1e9
foreach item $placed {
    set in_low [expr {min($in_low, [leg_y [lindex $item 2] in_bottom])}]
}
set pre [device PRE0]
set pre_x [expr {$west1 - 1.5 - [dict get $pre right] - 0.085}]
set pre_y [expr {$in_low - [dict get $pre bottom]}]
place gain_cells_pre0 $pre_x $pre_y
set pre_bottom [expr {$pre_y + [dict get $pre bottom]}]
set pre_top [expr {$pre_y + [dict get $pre top]}]
lassign [dict get $pre columns] c0 c1 c2
foreach column [list $c0 $c2] {
    set cx [expr {$pre_x + $column}]
    via1 [expr {$cx - 0.13}] [expr {$pre_bottom + 0.2}] [expr {$cx + 0.13}] [expr {$pre_bottom + 0.46}]
    rect m2 [expr {$cx - 0.13}] [expr {$strap_bottom + 0.2}] [expr {$cx + 0.13}] [expr {$pre_bottom + 0.49}]
}
rect m2 [expr {$pre_x + $c0 - 0.3}] $strap_bottom [expr {[lindex [span_of cell 0] 2] + 0.5}] $strap_top(cell,0)
set out_pin [expr {$pre_x + $c1}]
via1 [expr {$out_pin - 0.13}] [expr {$pre_top - 0.46}] [expr {$out_pin + 0.13}] [expr {$pre_top - 0.2}]
rect m2 [expr {$out_pin - 0.19}] [expr {$pre_top - 0.51}] [expr {$out_pin + 0.19}] [expr {$pre_top - 0.13}]
rect via2 [expr {$out_pin - 0.14}] [expr {$pre_top - 0.46}] [expr {$out_pin + 0.14}] [expr {$pre_top - 0.18}]
rect m3 [expr {$out_pin - 0.165}] [expr {$pre_top - 0.5}] [expr {$out_pin + 0.165}] [expr {$out_y1 + 1}]

# north of the OUT strap, west to east: R_L, the XC_PB MIMs, the pfet load row
# with R_PS and R_PSD above it; VDD strap along the north edge. The MIMs keep 1.34 um
# from any metal3 but their own, so their bottom plates reach VDD through their
# metal4 strips and their top plates reach PB through metal4 tongues to metal5.
lassign $load_resistor w l count
set load [resistor_cell gain_cells_load $w $l $count]
lassign $pb_capacitor w l mim_count
set mim_name gain_cells_mim[tag $w]x[tag $l]
set mim [mim_cell $mim_name $w $l]
lassign [dict get $mim bottom] mx1 my1 mx2 my2
lassign [dict get $mim top] cx1 cy1 cx2 cy2
lassign [dict get $mim contact] - ky1 - -
lassign [dict get $mim strip] sx1 sy1 sx2 sy2
set mim_pitch [expr {$mx2 - $mx1 + 1.2}]
set pb_y [expr {$out_y2 + 1.3}]
set mim_y [expr {$pb_y + 1.3 - $my1}]
set vdd_y1 [expr {$mim_y + $cy2 + 1.4}]
set north_edge [expr {$vdd_y1 + 3.0}]

# the pfet row ends two um short of PB's riser
lassign $source_resistor w l count
set source [resistor_cell gain_cells_source $w $l $count]
lassign $diode_resistor w l count
set diode_name gain_cells_diode[tag $l]
set diode [resistor_cell $diode_name $w $l $count]
set pload_legs [whole [expr {$pload_fingers / double($pload_leg_fingers)}] "pfet load legs"]
set prow {}
lappend prow [list dummy [pfet_leg_cell $dummy_fingers dummy]]
for {set n 0} {$n < $pload_legs} {incr n} {
    lappend prow [list load [pfet_leg_cell $pload_leg_fingers load]]
}
lappend prow [list dummy [pfet_leg_cell $dummy_fingers dummy]]
lappend prow [list diode [pfet_leg_cell $pdiode_fingers diode]]
lappend prow [list dummy [pfet_leg_cell $dummy_fingers dummy]]
set cursor [expr {$pb_x - 2}]
set pplaced {}
foreach item [lreverse $prow] {
    lassign $item role leg
    set x [expr {$cursor - [dict get $leg right]}]
    set pplaced [linsert $pplaced 0 [list $role $leg $x]]
    set cursor [expr {$x + [dict get $leg left]}]
}
set prow_west $cursor
set prow_east [expr {$pb_x - 2}]
set probe [lindex $pplaced 0 1]
set prow_y [expr {$out_y2 + 0.8 - [dict get $probe ring_bottom]}]
set p_bottom [expr {$prow_y + [dict get $probe bottom]}]
set p_top [expr {$prow_y + [dict get $probe top]}]
set p_middle [expr {($p_bottom + $p_top) / 2}]
lassign [dict get $probe bar] - bar_y1 - bar_y2
set collector [list [expr {$prow_y + $bar_y1}] [expr {$prow_y + $bar_y2}]]
set collector_middle [expr {([lindex $collector 0] + [lindex $collector 1]) / 2}]
foreach item $pplaced {
    lassign $item role leg x
    if {$role eq "load" && $x + [dict get $leg right] > $out_east - 0.5} {
        error "the pfet load reaches past the OUT strap"
    }
}

# R_L and the MIMs
set bottom_heads {}
foreach head [dict get $load heads] {
    if {[lindex $head 3] < 0} {
        lappend bottom_heads $head
    }
}
lassign [bounds $bottom_heads] hx1 hy1 hx2 hy2
set load_x [expr {$out_pin + 2.5 - $hx1}]
set load_y [expr {($out_y1 + $out_y2) / 2 - ($hy1 + $hy2) / 2}]
set load_east [expr {$load_x + $hx2}]
set mim_west [expr {$load_east + 1.5 - $mx1}]
if {$mim_west + ($mim_count - 1) * $mim_pitch + $mx2 > $prow_west - 1.5} {
    error "the XC_PB MIMs do not fit between R_L and the pfet load"
}

place gain_cells_load $load_x $load_y
foreach head [heads_at $load $load_x $load_y] {
    lassign $head x1 y1 x2 y2
    head_to_m3 $x1 $y1 $x2 $y2
    if {$y1 > $load_y} {
        rect m3 [expr {$x1 + 0.1}] $y1 [expr {$x2 - 0.1}] [expr {$vdd_y1 + 0.5}]
    }
}

for {set n 0} {$n < $mim_count} {incr n} {
    set x [expr {$mim_west + $n * $mim_pitch}]
    place $mim_name $x $mim_y
    set cx [expr {$x + ($cx1 + $cx2) / 2}]
    rect m4 [expr {$x + $sx1 - 0.08}] [expr {$mim_y + $sy2 - 0.2}] [expr {$x + $sx2 + 0.08}] [expr {$vdd_y1 + 1}]
    rect m4 [expr {$cx - 1}] [expr {$pb_y - 1}] [expr {$cx + 1}] [expr {$mim_y + $ky1 + 1}]
    rect via4 [expr {$cx - 0.7}] [expr {$pb_y - 0.7}] [expr {$cx + 0.7}] [expr {$pb_y + 0.7}]
    rect m5 [expr {$cx - 1}] [expr {$pb_y - 1}] [expr {$cx + 1}] [expr {$mim_y + 1}]
    if {$n == 0} {
        set pb_west [expr {$cx - 1}]
    }
}

# the PB bus runs over the MIMs and not along the OUT strap
rect m5 $pb_west [expr {$mim_y - 1}] [expr {$pb_x + 1}] [expr {$mim_y + 1}]
rect m5 [expr {$pb_x - 1}] [expr {$collector_middle - 1}] [expr {$pb_x + 1}] [expr {$mim_y + 1}]
stack $pb_x $collector_middle m3 m5

# pfet row
foreach item $pplaced {
    lassign $item role leg x
    place [dict get $leg name] $x $prow_y
}
rect nwell [expr {$prow_west - 0.3}] [expr {$prow_y + [dict get $probe ring_bottom] - 0.3}] \
    [expr {$prow_east + 0.3}] [expr {$prow_y + [dict get $probe ring_top] + 0.3}]
rect m2 $prow_west [lindex $collector 0] [expr {$pb_x + 0.25}] [lindex $collector 1]
rect m3 [expr {$pb_x - 0.25}] [expr {$pb_bottom + 0.25}] [expr {$pb_x + 0.25}] [expr {$collector_middle + 0.3}]
rect via2 [expr {$pb_x - 0.14}] [expr {$collector_middle - 0.14}] [expr {$pb_x + 0.14}] [expr {$collector_middle + 0.14}]

lassign [dict get $source bounds] - sy1 - sy2
set source_heads [dict get $source heads]
lassign [bounds $source_heads] sx1 - sx2 -
set source_y [expr {$vdd_y1 + 0.6 - $sy2}]
set ps_y2 [expr {$source_y + [lindex [lsort -real -index 1 $source_heads] 0 3]}]
set ps_y1 [expr {$ps_y2 - 3}]
set ps_columns {}
set diode_source {}
foreach item $pplaced {
    lassign $item role leg x
    set index 0
    foreach column [dict get $leg columns] {
        set cx [expr {$x + $column}]
        if {$role eq "load" && $index % 2 == 0} {
            rect m3 [expr {$cx - 0.165}] [expr {$out_y1 + 1}] [expr {$cx + 0.165}] [expr {$p_middle - 0.15}]
        } elseif {$role eq "load"} {
            rect m3 [expr {$cx - 0.165}] [expr {$p_middle + 0.15}] [expr {$cx + 0.165}] [expr {$ps_y1 + 0.5}]
            lappend ps_columns $cx
        } elseif {$role eq "diode" && $index % 2 == 0} {
            rect m2 [expr {$cx - 0.14}] [expr {$p_top - 0.3}] [expr {$cx + 0.14}] [lindex $collector 1]
        } elseif {$role eq "diode"} {
            lappend diode_source $cx
        }
        incr index
    }
}

# well ties
foreach x [list [expr {[lindex $pplaced 0 2] + [dict get [lindex $pplaced 0 1] left]}] \
               [expr {[lindex $pplaced end 2] + [dict get [lindex $pplaced end 1] right]}]] {
    set y [expr {($p_bottom + $p_top) / 2}]
    via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$vdd_y1 + 0.5}]
}

# PS strap and R_PS
set ps_x1 [expr {[lindex $ps_columns 0] - 0.3}]
set ps_x2 [expr {[lindex $ps_columns end] + 0.3}]
rect m3 $ps_x1 $ps_y1 $ps_x2 $ps_y2
rect via3 [expr {$ps_x1 + 0.1}] [expr {$ps_y1 + 0.1}] [expr {$ps_x2 - 0.1}] [expr {$ps_y2 - 0.1}]
rect m4 $ps_x1 $ps_y1 $ps_x2 $ps_y2
set source_x [expr {($ps_x1 + $ps_x2) / 2 - ($sx1 + $sx2) / 2}]
if {$source_x + $sx1 < $ps_x1 || $source_x + $sx2 > $ps_x2} {
    error "R_PS is wider than the pfet load"
}
place gain_cells_source $source_x $source_y
foreach head [heads_at $source $source_x $source_y] {
    head_to_m3 {*}$head
}

# R_PSD over the diode
if {[llength $diode_source] != 1} {
    error "M_PDIODE must have one source column for R_PSD"
}
lassign [dict get $diode bounds] - dy1 - dy2
set diode_heads [lsort -real -index 1 [dict get $diode heads]]
set diode_x [lindex $diode_source 0]
set diode_y [expr {$vdd_y1 + 0.6 - $dy2}]
place $diode_name $diode_x $diode_y
foreach head [heads_at $diode $diode_x $diode_y] {
    head_to_m3 {*}$head
}
set diode_foot [expr {$diode_y + [lindex $diode_heads 0 1] + 0.3}]
rect m3 [expr {$diode_x - 0.165}] [expr {$p_middle + 0.15}] [expr {$diode_x + 0.165}] $diode_foot

# M_PRE0's gate bar and ring
set en_bar [gate_bar [dict get $pre pads] $pre_x $pre_y north 1]
set en_y [expr {([lindex $en_bar 1] + [lindex $en_bar 3]) / 2}]
set ring_x [expr {$pre_x + [dict get $pre right]}]
set ring_y [expr {($pre_bottom + $pre_top) / 2}]
rect mcon [expr {$ring_x - 0.085}] [expr {$pre_bottom}] [expr {$ring_x + 0.085}] [expr {$pre_top}]
rect m1 [expr {$ring_x - 0.115}] [expr {$pre_bottom - 0.06}] [expr {$ring_x + 0.115}] [expr {$pre_top + 0.06}]
via1 [expr {$ring_x - 0.13}] [expr {$ring_y - 0.13}] [expr {$ring_x + 0.13}] [expr {$ring_y + 0.13}]
rect m2 [expr {$ring_x - 0.13}] [expr {$ring_y - 0.16}] [expr {$west1 + 1}] [expr {$ring_y + 0.16}]
rect via2 [expr {$west1 + 0.2}] [expr {$ring_y - 0.14}] [expr {$west1 + 0.8}] [expr {$ring_y + 0.14}]

# OUT strap and pin
rect m3 [expr {$out_pin - 1}] $out_y1 $out_east $out_y2
rect via3 [expr {$out_pin - 0.9}] [expr {$out_y1 + 0.1}] [expr {$out_east - 0.1}] [expr {$out_y2 - 0.1}]
rect m4 [expr {$out_pin - 1}] $out_y1 $out_east $out_y2
rect m4 [expr {$out_pin - 1}] $out_y1 [expr {$out_pin + 1}] $north_edge

# inverter
set porn [device PORN]
set porp [device PORP]
set inverter_x [expr {$pre_x + [dict get $pre left] - 0.085 - 3 - [dict get $porn right] - 0.085}]
set gap_middle $en_y
set porn_y [expr {$gap_middle - 0.75 - [dict get $porn ring_top]}]
set porp_y [expr {$gap_middle + 0.75 - [dict get $porp ring_bottom]}]
place gain_cells_porn $inverter_x $porn_y
place gain_cells_porp $inverter_x $porp_y
set n_bar [gate_bar [dict get $porn pads] $inverter_x $porn_y north 0]
set p_bar [gate_bar [dict get $porp pads] $inverter_x $porp_y south 0]
set gate_x [expr {([lindex $n_bar 0] + [lindex $n_bar 2]) / 2}]
rect m1 [expr {$gate_x - 0.15}] [lindex $n_bar 1] [expr {$gate_x + 0.15}] [lindex $p_bar 3]
set pon_x [expr {$inverter_x + [dict get $porn left] - 2}]
rect m1 [expr {$pon_x - 0.19}] [expr {$gap_middle - 0.15}] [expr {$gate_x + 0.15}] [expr {$gap_middle + 0.15}]
stack $pon_x $gap_middle m1 m4
lassign [dict get $porn columns] n0 n1
lassign [dict get $porp columns] p0 p1
set n_bottom [expr {$porn_y + [dict get $porn bottom]}]
set n_top [expr {$porn_y + [dict get $porn top]}]
set p_bottom_inv [expr {$porp_y + [dict get $porp bottom]}]
set p_top_inv [expr {$porp_y + [dict get $porp top]}]
set drain_x [expr {$inverter_x + $n0}]
via1 [expr {$drain_x - 0.13}] [expr {$n_top - 0.3}] [expr {$drain_x + 0.13}] [expr {$n_top - 0.04}]
via1 [expr {$drain_x - 0.13}] [expr {$p_bottom_inv + 0.04}] [expr {$drain_x + 0.13}] [expr {$p_bottom_inv + 0.3}]
rect m2 [expr {$drain_x - 0.13}] [expr {$n_top - 0.33}] [expr {$drain_x + 0.13}] [expr {$p_bottom_inv + 0.33}]
rect m2 [expr {$drain_x - 0.13}] [expr {$en_y - 0.15}] [expr {$out_pin - 0.3}] [expr {$en_y + 0.15}]

# inverter supplies
set source_x [expr {$inverter_x + $n1}]
set ring [expr {$porn_y + [dict get $porn ring_bottom]}]
set left [expr {$inverter_x + [dict get $porn left]}]
set right [expr {$inverter_x + [dict get $porn right]}]
rect mcon [expr {$left + 0.3}] [expr {$ring - 0.085}] [expr {$right - 0.3}] [expr {$ring + 0.085}]
rect m1 [expr {$left + 0.24}] [expr {$ring - 0.16}] [expr {$right - 0.24}] [expr {$ring + 0.16}]
via1 [expr {$left + 0.34}] [expr {$ring - 0.13}] [expr {$right - 0.34}] [expr {$ring + 0.13}]
via1 [expr {$source_x - 0.13}] [expr {$n_bottom + 0.04}] [expr {$source_x + 0.13}] [expr {$n_bottom + 0.3}]
rect m2 [expr {$source_x - 0.13}] [expr {$ring - 0.16}] [expr {$source_x + 0.13}] [expr {$n_bottom + 0.33}]
rect m2 [expr {$left + 0.24}] [expr {$ring - 0.5}] [expr {$right - 0.24}] [expr {$ring + 0.16}]
set tie_x [expr {($left + $right) / 2}]
rect via2 [expr {$tie_x - 0.14}] [expr {$ring - 0.44}] [expr {$tie_x + 0.14}] [expr {$ring - 0.16}]
rect m3 [expr {$tie_x - 0.2}] [lindex $vss_strap 0] [expr {$tie_x + 0.2}] [expr {$ring - 0.1}]

set source_x [expr {$inverter_x + $p1}]
set ring [expr {$porp_y + [dict get $porp ring_top]}]
set left [expr {$inverter_x + [dict get $porp left]}]
set right [expr {$inverter_x + [dict get $porp right]}]
rect mcon [expr {$left + 0.3}] [expr {$ring - 0.085}] [expr {$right - 0.3}] [expr {$ring + 0.085}]
rect m1 [expr {$left + 0.24}] [expr {$ring - 0.16}] [expr {$right - 0.24}] [expr {$ring + 0.16}]
via1 [expr {$left + 0.34}] [expr {$ring - 0.13}] [expr {$right - 0.34}] [expr {$ring + 0.13}]
via1 [expr {$source_x - 0.13}] [expr {$p_top_inv - 0.3}] [expr {$source_x + 0.13}] [expr {$p_top_inv - 0.04}]
rect m2 [expr {$source_x - 0.13}] [expr {$p_top_inv - 0.33}] [expr {$source_x + 0.13}] [expr {$ring + 0.16}]
rect m2 [expr {$left + 0.24}] [expr {$ring - 0.16}] [expr {$right - 0.24}] [expr {$ring + 0.5}]
set tie_x [expr {($left + $right) / 2}]
rect via2 [expr {$tie_x - 0.14}] [expr {$ring + 0.16}] [expr {$tie_x + 0.14}] [expr {$ring + 0.44}]
rect m3 [expr {$tie_x - 0.2}] [expr {$ring + 0.1}] [expr {$tie_x + 0.2}] [expr {$vdd_y1 + 0.5}]

# C_POR
lassign $por_capacitor w l
set por_mim [mim_cell gain_cells_mim[tag $w]x[tag $l] $w $l]
lassign [dict get $por_mim bottom] cx1 cy1 cx2 cy2
lassign [dict get $por_mim contact] tx1 ty1 tx2 ty2
lassign [dict get $por_mim strip] sx1 sy1 sx2 sy2
set por_mim_x [expr {$pon_x - 2 - $cx2}]
set por_mim_y [expr {[lindex $vss_strap 1] + 1.4 - $cy1}]
place gain_cells_mim[tag $w]x[tag $l] $por_mim_x $por_mim_y
set top_x [expr {$por_mim_x + ($tx1 + $tx2) / 2}]

# the bottom plate's strip carries metal4 up the capacitor's east side, between the
# top plate and PON, so the PON bar passes north of the strip and not at the
# inverter's height, which follows the row
set pon_y [expr {max($gap_middle, $por_mim_y + $sy2 + 1.5)}]
rect m4 [expr {$top_x - 1}] [expr {$por_mim_y + $ty2 - 2}] [expr {$top_x + 1}] [expr {$pon_y + 1}]
rect m4 [expr {$top_x - 1}] [expr {$pon_y - 1}] [expr {$pon_x + 0.3}] [expr {$pon_y + 1}]
rect m4 [expr {$pon_x - 0.3}] [expr {$gap_middle - 0.3}] [expr {$pon_x + 0.3}] $pon_y
set strip_x [expr {$por_mim_x + ($sx1 + $sx2) / 2}]
rect m4 [expr {$strip_x - 0.3}] [lindex $vss_strap 0] [expr {$strip_x + 0.3}] [expr {$por_mim_y + $sy1 + 0.2}]
rect via3 [expr {$strip_x - 0.2}] [expr {[lindex $vss_strap 0] + 0.3}] [expr {$strip_x + 0.2}] [expr {[lindex $vss_strap 1] - 0.3}]

# R_POR turned over, so its PON head lies east at the bottom beside C_POR and its
# VDD head west at the top; a snake's heads get li and metal1 here
lassign $por_resistor w l fingers
set por [resistor_cell gain_cells_por $w $l $fingers 1]
lassign [dict get $por bounds] rx1 ry1 rx2 ry2
set por_x [expr {$por_mim_x + $cx1 - 3 + $rx1}]
set low_head [lindex [lsort -real -index 1 [dict get $por heads]] 0]
set por_y [expr {$por_mim_y + $ty1 + 2 - ([lindex $low_head 1] + [lindex $low_head 3]) / 2}]
place gain_cells_por $por_x $por_y h
set por_west [expr {$por_x - $rx2}]
foreach head [dict get $por heads] {
    lassign $head hx1 hy1 hx2 hy2
    set x1 [expr {$por_x - $hx2}]
    set x2 [expr {$por_x - $hx1}]
    set y1 [expr {$por_y + $hy1}]
    set y2 [expr {$por_y + $hy2}]
    set centre [expr {($x1 + $x2) / 2}]
    rect li $x1 $y1 $x2 $y2
    rect viali [expr {$centre - 0.085}] [expr {$y1 + 0.14}] [expr {$centre + 0.085}] [expr {$y2 - 0.14}]
    rect m1 [expr {$centre - 0.145}] [expr {$y1 + 0.08}] [expr {$centre + 0.145}] [expr {$y2 - 0.08}]
    set middle [expr {($y1 + $y2) / 2}]
    if {$hy2 < 0} {
        stack [expr {$centre + 1}] $middle m1 m4
        rect m1 $centre [expr {$middle - 0.19}] [expr {$centre + 1}] [expr {$middle + 0.19}]
        rect m4 [expr {$centre + 0.7}] [expr {$middle - 1}] [expr {$por_mim_x + $tx1 + 1}] [expr {$middle + 1}]
    } else {
        via1 [expr {$centre - 0.13}] [expr {$y1 + 0.2}] [expr {$centre + 0.13}] [expr {$y2 - 0.2}]
        rect m2 [expr {$centre - 0.19}] [expr {$y1 + 0.17}] [expr {$centre + 0.19}] [expr {$y2 - 0.17}]
        rect via2 [expr {$centre - 0.14}] [expr {$y1 + 0.3}] [expr {$centre + 0.14}] [expr {$y2 - 0.3}]
        rect m3 [expr {$centre - 0.2}] [expr {$y1 + 0.25}] [expr {$centre + 0.2}] [expr {$vdd_y1 + 0.5}]
    }
}

# VDD strap, metal3 alone under the OUT pin
set vdd_west [expr {$por_west - 1}]
set vdd_x2 [lindex $vdd_east 1]
rect m3 $vdd_west $vdd_y1 $vdd_x2 $north_edge
foreach piece [list [list $vdd_west [expr {$out_pin - 1.6}]] [list [expr {$out_pin + 1.6}] $vdd_x2]] {
    lassign $piece x1 x2
    rect m4 $x1 [expr {$vdd_y1 + 0.45}] $x2 $north_edge
    rect via3 [expr {$x1 + 0.1}] [expr {$vdd_y1 + 0.55}] [expr {$x2 - 0.1}] [expr {$north_edge - 0.1}]
}
lassign $track(VDD) t1 t2
rect m4 [lindex $vdd_east 0] $t1 [lindex $vdd_east 1] $north_edge

# VSS strap
lassign $vss_strap south1 south2
rect m3 $vdd_west $south1 [expr {$east_edge - 1}] $south2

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
pin 11 VDD m4 [expr {$load_x}] [expr {$north_edge - 2}] [expr {$load_x + 2}] $north_edge
pin 12 VSS m4 $west1 $south1 $west2 $south2

foreach tap {T0 T1 T2 T3} {
    puts [format "%s input at x = %.3f um (ladder tap at %.3f um)" $tap $tap_land($tap) $tap_x($tap)]
}
foreach net {IB0 IB1 IB2 IB3} {
    puts [format "%s at the east edge x = %.3f um, y = %.3f to %.3f um" $net $east_edge {*}$track($net)]
}
puts [format "VCAS at the east edge, y = %.3f to %.3f um" $vcas_y1 $vcas_y2]
puts [format "OUT at x = %.3f um on the north edge" $out_pin]

units microns
select top cell
puts "gain_cells: [box width] by [box height] um, x = [lindex [box values] 0] to [lindex [box values] 2]"
writeall force gain_cells {*}[array names devices] {*}[array names legs]
gds write gain_cells
quit -noprompt
