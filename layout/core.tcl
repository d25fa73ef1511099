# The core places the three drawn blocks and wires them: the ladder at its own
# origin, the gain cells on its north edge with every tap landing on the ladder's
# tap, and the steering to the east with its IB pins just under the cells' IB
# tracks. Supplies are joined in metal5 outside the blocks.

set gap 20
set strap 3

# every coordinate is snapped to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

proc bounds {name} {
    load $name -silent
    select top cell
    units microns
    set values [box values]
    units default
    return $values
}

# port labels of a saved block, in um in its own frame: name -> layer x1 y1 x2 y2
proc ports {name} {
    set file [open $name.mag]
    set text [read $file]
    close $file
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 label]} {
            dict set found $label [list $layer [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    return $found
}

# a port of a placed block, moved into the core's frame
proc port_at {labels name dx dy} {
    if {![dict exists $labels $name]} {
        error "no label $name"
    }
    lassign [dict get $labels $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc centre {box} {
    lassign $box layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# metal3 to metal4, and metal4 to metal5
proc via3 {x y} {
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Magic cuts no via4 from an area of the bare 0.8 um cut, so the area is 1.2 um
proc via4 {x y} {
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

cd build/layout
set ladder_box [bounds ladder]
set cells_box [bounds gain_cells]
set steering_box [bounds steering]
set ladder_ports [ports ladder]
set cells_ports [ports gain_cells]
set steering_ports [ports steering]

load core -silent
drc off

# ladder, and the cells on its north edge: their frame starts at the ladder's west edge
lassign $ladder_box ladder_west ladder_south ladder_east ladder_north
place ladder 0 0
set cells_dx $ladder_west
set cells_dy $ladder_north
place gain_cells $cells_dx $cells_dy
foreach tap {T0 T1 T2 T3} {
    lassign [port_at $ladder_ports $tap 0 0] layer x1
    lassign [port_at $cells_ports $tap $cells_dx $cells_dy] cell_layer cell_x1
    if {$layer ne $cell_layer || abs($x1 - $cell_x1) > 0.01} {
        error "tap $tap of the gain cells does not land on the ladder's"
    }
}

# steering east of both, its north edge 5 um under the lowest IB track of the cells
set lowest 1e9
foreach name {IB0 IB1 IB2 IB3} {
    lassign [port_at $cells_ports $name $cells_dx $cells_dy] layer x1 y1
    set lowest [expr {min($lowest, $y1)}]
}
set cells_east [expr {$cells_dx + [lindex $cells_box 2]}]
set steering_dx [expr {max($ladder_east, $cells_east) + $gap - [lindex $steering_box 0]}]
set steering_dy [expr {$lowest - 5 - [lindex $steering_box 3]}]
place steering $steering_dx $steering_dy

# IB0..IB3: up from the steering in metal4, west to the cells' tracks in metal3
foreach name {IB0 IB1 IB2 IB3} {
    lassign [port_at $steering_ports $name $steering_dx $steering_dy] layer sx1 sy1 sx2 sy2
    lassign [port_at $cells_ports $name $cells_dx $cells_dy] layer cx1 cy1 cx2 cy2
    set x [expr {($sx1 + $sx2) / 2}]
    set y [expr {($cy1 + $cy2) / 2}]
    rect m3 $sx1 $sy1 $sx2 [expr {$sy2 + 1.4}]
    via3 $x [expr {$sy2 + 1}]
    rect m4 [expr {$x - 0.3}] [expr {$sy2 + 1}] [expr {$x + 0.3}] $y
    via3 $x $y
    rect m3 $cx1 $cy1 $x $cy2
}

# supplies: a metal5 ring segment ties the three VSS pins and a metal5 path the two VDD pins
set south [expr {min($ladder_south, $steering_dy + [lindex $steering_box 1]) - 10}]
set west [expr {$ladder_west - 10}]
lassign [port_at $steering_ports VSS $steering_dx $steering_dy] layer vx1 vy1 vx2 vy2
set vss_x [expr {($vx1 + $vx2) / 2}]
rect m5 $west [expr {$south - $strap / 2.0}] [expr {$vss_x + 1}] [expr {$south + $strap / 2.0}]

rect m4 $vx1 [expr {$south - 1}] $vx2 $vy2
via4 $vss_x $south

lassign [port_at $ladder_ports VSS 0 0] layer lx1 ly1 lx2 ly2
set x [expr {($lx1 + $lx2) / 2}]
rect m3 $lx1 [expr {$south - 1}] $lx2 $ly2
via3 $x [expr {$south + 2.5}]
rect m4 [expr {$x - 0.4}] $south [expr {$x + 0.4}] [expr {$south + 2.5}]
via4 $x $south

lassign [port_at $cells_ports VSS $cells_dx $cells_dy] layer gx1 gy1 gx2 gy2
set y [expr {($gy1 + $gy2) / 2}]
rect m4 [expr {$west - 1}] [expr {$y - 0.8}] $gx2 [expr {$y + 0.8}]
via4 $west $y
rect m5 [expr {$west - $strap / 2.0}] $south [expr {$west + $strap / 2.0}] $y

set top [expr {$cells_dy + [lindex $cells_box 3] + 10}]
lassign [port_at $steering_ports VDD $steering_dx $steering_dy] layer dx1 dy1 dx2 dy2
set vdd_x [expr {($dx1 + $dx2) / 2}]
set vdd_low [expr {$south + 6}]
rect m3 $dx1 $vdd_low $dx2 $dy2
via3 $vdd_x $vdd_low
via4 $vdd_x $vdd_low
rect m5 [expr {$vdd_x - $strap / 2.0}] $vdd_low [expr {$vdd_x + $strap / 2.0}] $top
lassign [port_at $cells_ports VDD $cells_dx $cells_dy] layer ux1 uy1 ux2 uy2
set x [expr {($ux1 + $ux2) / 2}]
via4 $x [expr {($uy1 + $uy2) / 2}]
rect m5 [expr {$x - $strap / 2.0}] [expr {($uy1 + $uy2) / 2}] [expr {$x + $strap / 2.0}] $top
rect m5 [expr {$x - $strap / 2.0}] [expr {$top - $strap}] [expr {$vdd_x + $strap / 2.0}] $top

# ports in the order of spice/core.spice, each on the metal of its block's pin
proc pin {index name box} {
    lassign $box layer x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint [string map {metal m} $layer]
    label $name c [string map {metal m} $layer]
    port make $index
}
pin 1 RFIN [port_at $ladder_ports IN 0 0]
pin 2 VCTRL [port_at $steering_ports VCTRL $steering_dx $steering_dy]
pin 3 TRIM2 [port_at $steering_ports TRIM2 $steering_dx $steering_dy]
pin 4 TRIM1 [port_at $steering_ports TRIM1 $steering_dx $steering_dy]
pin 5 TRIM0 [port_at $steering_ports TRIM0 $steering_dx $steering_dy]
pin 6 ITAIL [port_at $steering_ports ITAIL $steering_dx $steering_dy]
pin 7 VBN [port_at $steering_ports VBN $steering_dx $steering_dy]
pin 8 VCAS [port_at $cells_ports VCAS $cells_dx $cells_dy]
pin 9 OUT [port_at $cells_ports OUT $cells_dx $cells_dy]
pin 10 VDD [port_at $cells_ports VDD $cells_dx $cells_dy]
pin 11 VSS [port_at $steering_ports VSS $steering_dx $steering_dy]

# inner nets named at the top, so benches can probe them as in the schematic
foreach name {T0 T1 T2 T3} {
    lassign [port_at $ladder_ports $name 0 0] layer x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c [string map {metal m} $layer]
}

select top cell
units microns
puts "core: [box width] by [box height] um"
save core
gds write core
quit -noprompt
