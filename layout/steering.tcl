proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [on_grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

proc via12 {x y {height 0.26}} {
    set half [expr {$height / 2.0}]
    rect m1 [expr {$x - 0.16}] [expr {$y - $half - 0.03}] [expr {$x + 0.16}] [expr {$y + $half + 0.03}]
    rect m2 [expr {$x - 0.16}] [expr {$y - $half - 0.03}] [expr {$x + 0.16}] [expr {$y + $half + 0.03}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
}

proc via23 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via34 {x y} {
    rect m3 [expr {$x - 0.28}] [expr {$y - 0.28}] [expr {$x + 0.28}] [expr {$y + 0.28}]
    rect m4 [expr {$x - 0.28}] [expr {$y - 0.28}] [expr {$x + 0.28}] [expr {$y + 0.28}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# wires about a centre line
proc hwire {layer x1 x2 y {width 0.5}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.6}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# substrate or well tap strip
proc tap {kind x1 x2 y} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.24}] [expr {$y - 0.145}] [expr {$x2 - 0.24}] [expr {$y + 0.145}]
}

# the generators draw about the origin of the cell being edited
proc device_cell {name device parameters} {
    load $name -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
}

# nfets carry their gate contacts on top and pfets at the bottom, and the
# generator then shifts the diffusion off the origin by these amounts
array set diffusion_shift {n -0.155 p 0.18}

proc place_mos {name kind x y} {
    global diffusion_shift
    place $name $x [expr {$y - $diffusion_shift($kind)}]
}

proc region_x {x nf pitch r} {
    return [expr {$x + ($r - $nf / 2.0) * $pitch}]
}

proc finger_x {x nf pitch k} {
    return [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
}

# outer edge of a gate pad
proc pad_reach {kind} {
    return [expr {$kind eq "n" ? 0.39 : 0.435}]
}

# dummy gate to its outer diffusion
proc tie_dummy {kind x nf pitch w y finger region} {
    set edge [expr {$kind eq "n" ? $y + $w / 2.0 : $y - $w / 2.0}]
    set sign [expr {$kind eq "n" ? 1 : -1}]
    set near [expr {$edge + $sign * 0.16}]
    set far [expr {$edge + $sign * [pad_reach $kind]}]
    set xr [region_x $x $nf $pitch $region]
    set xf [finger_x $x $nf $pitch $finger]
    rect m1 [expr {$xr - 0.115}] $edge [expr {$xr + 0.115}] $far
    rect m1 [expr {min($xr, $xf) - 0.115}] $near [expr {max($xr, $xf) + 0.115}] $far
}

# bar over a run of gate pads
proc gate_bar {kind x nf pitch w y first last} {
    set edge [expr {$kind eq "n" ? $y + $w / 2.0 : $y - $w / 2.0}]
    set sign [expr {$kind eq "n" ? 1 : -1}]
    set near [expr {$edge + $sign * 0.16}]
    set far [expr {$edge + $sign * [pad_reach $kind]}]
    set x1 [expr {[finger_x $x $nf $pitch $first] - 0.23}]
    set x2 [expr {[finger_x $x $nf $pitch $last] + 0.23}]
    rect m1 $x1 $near $x2 $far
    return [list $near $far]
}

# gate bar to a track
proc gate_stub {x near track} {
    rect m1 [expr {$x - 0.16}] $near [expr {$x + 0.16}] $track
    via12 $x $track
}

# diffusion strip to a track or a tap
proc strip_stub {x edge track {via 1}} {
    rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $track
    if {$via} {
        via12 $x $track
    }
}

drc off

# pair cascade cells
set pair_pitch 0.79
set pair_nf 162
set boost_nf 26
device_cell steering_pair sky130_fd_pr__nfet_01v8_lvt \
    [dict create w 10 l 0.5 nf $pair_nf guard 0 botc 0]
device_cell steering_boost sky130_fd_pr__nfet_01v8_lvt \
    [dict create w 10 l 0.5 nf $boost_nf guard 0 botc 0]

load steering -silent
box values 0 0 0 0

# west bus, sources and drains
set west_nets {tail1b tail2 tail3 tail1 tailb VDD pg0 pg1 pg2 pg3 g0 g1 g2 g3}
set index 0
foreach net $west_nets {
    set west_x($net) [expr {-68.5 - 1.2 * $index}]
    incr index
}

# east bus, gates and taps
set east_nets {VCTRL vca vr0 vr1a vr1b vr2 vr3 vb}
set index 0
foreach net $east_nets {
    set east_x($net) [expr {68.5 + 1.2 * $index}]
    incr index
}

proc bus_span {side net y} {
    global bus_low bus_high
    set key $side,$net
    if {![info exists bus_low($key)]} {
        set bus_low($key) $y
        set bus_high($key) $y
    }
    set bus_low($key) [expr {min($bus_low($key), $y)}]
    set bus_high($key) [expr {max($bus_high($key), $y)}]
}

# pair rows from the south, each with its cell, centre, unit order and nets
set pair_rows {
    {steering_boost -40 ABBA {S tailb A vr0 B VCTRL DA pg0 DB VDD}}
    {steering_pair 0 ABBA {S tail1 A vr1a B VCTRL DA pg0 DB tail1b}}
    {steering_pair 0 BAAB {S tail1 A vr1a B VCTRL DA pg0 DB tail1b}}
    {steering_pair 0 ABBA {S tail1b A vr1b B VCTRL DA pg0 DB tail2}}
    {steering_pair 0 BAAB {S tail1b A vr1b B VCTRL DA pg0 DB tail2}}
    {steering_pair 0 ABBA {S tail2 A vr2 B vca DA pg1 DB tail3}}
    {steering_pair 0 ABBA {S tail3 A vr3 B vca DA pg2 DB pg3}}
}
set pair_row_pitch 15
set pair_edge 66.3

set row 0
foreach entry $pair_rows {
    lassign $entry cell cx order nets
    set nf [expr {$cell eq "steering_pair" ? $pair_nf : $boost_nf}]
    set y [expr {$row * $pair_row_pitch}]
    place_mos $cell n $cx $y

    # source, drain and gate rails
    array set rail_y [list S [expr {$y - 3.4}] DA $y DB [expr {$y + 3.4}] \
        A [expr {$y + 6.3}] B [expr {$y + 7.5}]]
    set west [region_x $cx $nf $pair_pitch 0]
    set east [region_x $cx $nf $pair_pitch $nf]
    foreach rail {S DA DB} {
        set net [dict get $nets $rail]
        set xw [expr {$west_x($net) - 0.3}]
        rect m2 $xw [expr {$rail_y($rail) - 0.8}] [expr {$east + 0.3}] [expr {$rail_y($rail) + 0.8}]
        via23 $west_x($net) $rail_y($rail)
        bus_span west $net $rail_y($rail)
    }
    foreach rail {A B} {
        set net [dict get $nets $rail]
        hwire m2 [expr {$west - 0.3}] [expr {$east_x($net) + 0.3}] $rail_y($rail) 0.6
        via23 $east_x($net) $rail_y($rail)
        bus_span east $net $rail_y($rail)
    }

    # units of two fingers about a drain
    set units [expr {($nf - 2) / 2}]
    for {set unit 0} {$unit < $units} {incr unit} {
        set phase [expr {$unit % 4}]
        set kind [string index $order $phase]
        set drain [expr {2 * $unit + 2}]
        set xd [region_x $cx $nf $pair_pitch $drain]
        via12 $xd $rail_y(D$kind) 1.0
        via12 [region_x $cx $nf $pair_pitch [expr {$drain - 1}]] $rail_y(S) 1.0
        lassign [gate_bar n $cx $nf $pair_pitch 10 $y [expr {$drain - 1}] $drain] near far
        gate_stub $xd $near $rail_y($kind)
    }
    via12 [region_x $cx $nf $pair_pitch [expr {$nf - 1}]] $rail_y(S) 1.0
    foreach region [list 0 $nf] finger [list 0 [expr {$nf - 1}]] {
        via12 [region_x $cx $nf $pair_pitch $region] $rail_y(S) 1.0
        tie_dummy n $cx $nf $pair_pitch 10 $y $finger $region
    }
    tap p -$pair_edge $pair_edge [expr {$y - 6.1}]
    incr row
}

# channel between pairs and mirrors
set pair_top [expr {($row - 1) * $pair_row_pitch}]
set channel_tap [expr {$pair_top + 8.6}]
tap p -$pair_edge $pair_edge $channel_tap
set index 0
foreach net {VDD pg0 pg1 pg2 pg3 g0 g1 g2 g3} {
    set channel_y($net) [expr {$pair_top + 9.6 + 0.8 * $index}]
    incr index
}


proc channel_reach {net x} {
    global channel_low channel_high west_x
    if {![info exists channel_low($net)]} {
        set channel_low($net) $west_x($net)
        set channel_high($net) $west_x($net)
    }
    set channel_low($net) [expr {min($channel_low($net), $x)}]
    set channel_high($net) [expr {max($channel_high($net), $x)}]
}

# output mirrors in one well
set mirror_pitch 2.29
set mirror_nf 18
device_cell steering_mirror sky130_fd_pr__pfet_01v8 \
    [dict create w 10 l 2 nf $mirror_nf guard 0 topc 0]
device_cell steering_follower sky130_fd_pr__nfet_01v8_lvt \
    [dict create w 4 l 0.5 nf 1 guard 0 botc 0]
load steering -silent

set follower_y [expr {$pair_top + 19}]
set mirror_y(0) [expr {$pair_top + 32}]
set mirror_y(1) [expr {$pair_top + 47}]
set mirror_half 20.9

# mirror, row, centre and offsets of its pg, g and IB lines
set mirrors {
    {0 0 -22 -15 -12 -9}
    {1 0 22 -15 -12 -9}
    {2 1 -22 9 12 15}
    {3 1 22 9 12 15}
}
foreach entry $mirrors {
    lassign $entry k level cx pg_offset g_offset ib_offset
    set y $mirror_y($level)
    place_mos steering_mirror p $cx $y
    set gate_rail [expr {$y - 6.6}]
    set pg_rail $y
    set ib_rail [expr {$y + 3.4}]
    set vdd_rail [expr {$y - 3.4}]
    foreach rail [list $pg_rail $ib_rail] {
        rect m2 [expr {$cx - $mirror_half}] [expr {$rail - 0.8}] [expr {$cx + $mirror_half}] [expr {$rail + 0.8}]
    }
    hwire m2 [expr {$cx - $mirror_half}] [expr {$cx + $mirror_half}] $gate_rail 0.6

    # A is MDk, B is MOk
    for {set unit 0} {$unit < 8} {incr unit} {
        set kind [string index ABBA [expr {$unit % 4}]]
        set drain [expr {2 * $unit + 2}]
        set rail [expr {$kind eq "A" ? $pg_rail : $ib_rail}]
        via12 [region_x $cx $mirror_nf $mirror_pitch $drain] $rail 1.0
        via12 [region_x $cx $mirror_nf $mirror_pitch [expr {$drain - 1}]] $vdd_rail 1.0
    }
    foreach region [list 0 $mirror_nf] finger [list 0 [expr {$mirror_nf - 1}]] {
        via12 [region_x $cx $mirror_nf $mirror_pitch $region] $vdd_rail 1.0
        tie_dummy p $cx $mirror_nf $mirror_pitch 10 $y $finger $region
    }
    via12 [region_x $cx $mirror_nf $mirror_pitch [expr {$mirror_nf - 1}]] $vdd_rail 1.0
    lassign [gate_bar p $cx $mirror_nf $mirror_pitch 10 $y 1 [expr {$mirror_nf - 2}]] near far
    foreach finger {4 13} {
        gate_stub [finger_x $cx $mirror_nf $mirror_pitch $finger] $near $gate_rail
    }

    # pg and g lines from the channel, IB up to the north edge
    set x_pg [expr {$cx + $pg_offset}]
    set x_g [expr {$cx + $g_offset}]
    set x_ib [expr {$cx + $ib_offset}]
    via23 $x_pg $pg_rail
    via23 $x_pg $channel_y(pg$k)
    vwire m3 $x_pg $channel_y(pg$k) $pg_rail
    channel_reach pg$k $x_pg
    via23 $x_g $gate_rail
    via23 $x_g $channel_y(g$k)
    vwire m3 $x_g $channel_y(g$k) $gate_rail
    channel_reach g$k $x_g
    via23 $x_ib $ib_rail
    set ib_x($k) $x_ib
    set ib_y($k) $ib_rail

    # follower from pg to g
    place_mos steering_follower n $x_pg $follower_y
    set x_drain [region_x $x_pg 1 0.79 0]
    set x_source [region_x $x_pg 1 0.79 1]
    strip_stub $x_drain [expr {$follower_y - 2}] $channel_y(VDD)
    strip_stub $x_source [expr {$follower_y - 2}] $channel_y(g$k)
    channel_reach VDD $x_drain
    channel_reach g$k $x_source
    lassign [gate_bar n $x_pg 1 0.79 4 $follower_y 0 0] near far
    set x_top [expr {$follower_y + 3}]
    rect m1 [expr {$x_pg - 0.16}] $near [expr {$x_pg + 0.16}] $x_top
    via12 $x_pg $x_top
    via23 $x_pg $x_top
}

# mirror supply and well
set mirror_west [expr {-22 - $mirror_half - 1.5}]
set mirror_east [expr {22 + $mirror_half + 1.5}]
foreach level {0 1} {
    set y $mirror_y($level)
    rect m2 [expr {$west_x(VDD) - 0.3}] [expr {$y - 4.2}] $mirror_east [expr {$y - 2.6}]
    via23 $west_x(VDD) [expr {$y - 3.4}]
    bus_span west VDD [expr {$y - 3.4}]
    tap n $mirror_west $mirror_east [expr {$y + 6.6}]
    foreach x [list [expr {$mirror_west + 0.6}] [expr {$mirror_east - 0.6}]] {
        rect m1 [expr {$x - 0.3}] [expr {$y - 3.4}] [expr {$x + 0.3}] [expr {$y + 6.6}]
        via12 $x [expr {$y - 3.4}] 1.0
    }
}
rect nwell [expr {$mirror_west - 0.5}] [expr {$mirror_y(0) - 5.7}] \
    [expr {$mirror_east + 0.5}] [expr {$mirror_y(1) + 7.3}]

# extent of each band track
proc reach {band net x} {
    global reach_low reach_high
    set key $band,$net
    if {![info exists reach_low($key)]} {
        set reach_low($key) $x
        set reach_high($key) $x
    }
    set reach_low($key) [expr {min($reach_low($key), $x)}]
    set reach_high($key) [expr {max($reach_high($key), $x)}]
}

# row of nfet cells, drains to the tracks below and gates to those above
proc reference_row {band y x devices tracks tap_y} {
    set pitch 1.29
    foreach device $devices {
        lassign $device cell nf w nets gates
        set half [expr {$nf * $pitch / 2 + 0.145}]
        set x [expr {$x + $half}]
        place_mos $cell n $x $y
        set bottom [expr {$y - $w / 2.0}]
        for {set r 0} {$r <= $nf} {incr r} {
            set net [lindex $nets $r]
            set xr [region_x $x $nf $pitch $r]
            if {$net eq "VSS"} {
                strip_stub $xr $bottom $tap_y 0
            } else {
                strip_stub $xr $bottom [dict get $tracks $net]
                reach $band $net $xr
            }
        }
        if {[lindex $gates 0] eq "VSS"} {
            tie_dummy n $x $nf $pitch $w $y 0 0
        } else {
            set net [lindex $gates 0]
            lassign [gate_bar n $x $nf $pitch $w $y 0 [expr {$nf - 1}]] near far
            set xg [region_x $x $nf $pitch [expr {$nf / 2.0}]]
            gate_stub $xg $near [dict get $tracks $net]
            reach $band $net $xg
        }
        set x [expr {$x + $half + 1.0}]
    }
    return [expr {$x - 1.0}]
}

# reference and VBN array
set vbn_y -14
set vbn_west -42.5
set index 0
set vbn_tracks [dict create VBN [expr {$vbn_y + 3.6}] ITAIL_gate [expr {$vbn_y + 4.4}]]
foreach net {g0 g1 g2 g3 vpt ITAIL tailb} {
    dict set vbn_tracks $net [expr {$vbn_y - 3.4 - 0.8 * $index}]
    incr index
}
set vbn_tap [expr {$vbn_y - 9.2}]
foreach {name w nf} {steering_n5 5 1 steering_n4 4 1 steering_mref 5 4 steering_mtb 1.8 1} {
    device_cell $name sky130_fd_pr__nfet_01v8 [dict create w $w l 1 nf $nf guard 0 botc 0]
}
load steering -silent
set vbn_devices {
    {steering_n5 1 5 {VSS VSS} VSS}
    {steering_n4 1 4 {g0 VSS} VBN}
    {steering_n4 1 4 {g1 VSS} VBN}
    {steering_n5 1 5 {vpt VSS} VBN}
    {steering_mref 4 5 {VSS ITAIL VSS ITAIL VSS} ITAIL_gate}
    {steering_mtb 1 1.8 {VSS tailb} VBN}
    {steering_n4 1 4 {VSS g2} VBN}
    {steering_n4 1 4 {VSS g3} VBN}
    {steering_n5 1 5 {VSS VSS} VSS}
}
set vbn_east [reference_row vbn $vbn_y $vbn_west $vbn_devices $vbn_tracks $vbn_tap]
tap p -$pair_edge [expr {$vbn_east + 0.5}] $vbn_tap

# MTAIL halves about MRT
set tail_y -30
set tail_west -42
set tail_tracks [dict create vbt_gate [expr {$tail_y + 5.9}] tail1 [expr {$tail_y - 5.9}] \
    vbt [expr {$tail_y - 6.7}]]
set tail_tap [expr {$tail_y - 7.9}]
device_cell steering_n10 sky130_fd_pr__nfet_01v8 [dict create w 10 l 1 nf 1 guard 0 botc 0]
device_cell steering_mtail sky130_fd_pr__nfet_01v8 [dict create w 10 l 1 nf 4 guard 0 botc 0]
device_cell steering_mrt sky130_fd_pr__nfet_01v8 [dict create w 5 l 1 nf 4 guard 0 botc 0]
load steering -silent
set tail_devices {
    {steering_n10 1 10 {VSS VSS} VSS}
    {steering_mtail 4 10 {VSS tail1 VSS tail1 VSS} vbt_gate}
    {steering_mrt 4 5 {VSS vbt VSS vbt VSS} vbt_gate}
    {steering_mtail 4 10 {VSS tail1 VSS tail1 VSS} vbt_gate}
    {steering_n10 1 10 {VSS VSS} VSS}
}
set tail_east [reference_row tail $tail_y $tail_west $tail_devices $tail_tracks $tail_tap]
tap p -$pair_edge [expr {$tail_east + 0.5}] $tail_tap

# MPD and MPT in their own well
set mpt_x -5
set mpt_nf 10
set mpt_pitch 1.29
device_cell steering_mpt sky130_fd_pr__pfet_01v8 [dict create w 5 l 1 nf $mpt_nf guard 0 topc 0]
load steering -silent
place_mos steering_mpt p $mpt_x $tail_y
array set mpt_rail [list VDD [expr {$tail_y - 1.7}] vpt $tail_y vbt [expr {$tail_y + 1.7}]]
set mpt_west [region_x $mpt_x $mpt_nf $mpt_pitch 0]
set mpt_east [region_x $mpt_x $mpt_nf $mpt_pitch $mpt_nf]
for {set unit 0} {$unit < 4} {incr unit} {
    set kind [string index ABBA $unit]
    set drain [expr {2 * $unit + 2}]
    set net [expr {$kind eq "A" ? "vpt" : "vbt"}]
    via12 [region_x $mpt_x $mpt_nf $mpt_pitch $drain] $mpt_rail($net) 0.5
    via12 [region_x $mpt_x $mpt_nf $mpt_pitch [expr {$drain - 1}]] $mpt_rail(VDD) 0.5
}
foreach region [list 0 $mpt_nf] finger [list 0 [expr {$mpt_nf - 1}]] {
    via12 [region_x $mpt_x $mpt_nf $mpt_pitch $region] $mpt_rail(VDD) 0.5
    tie_dummy p $mpt_x $mpt_nf $mpt_pitch 5 $tail_y $finger $region
}
via12 [region_x $mpt_x $mpt_nf $mpt_pitch [expr {$mpt_nf - 1}]] $mpt_rail(VDD) 0.5
lassign [gate_bar p $mpt_x $mpt_nf $mpt_pitch 5 $tail_y 1 [expr {$mpt_nf - 2}]] near far
set mpt_gate [expr {$tail_y - 3.9}]
gate_stub $mpt_x $near $mpt_gate
tap n [expr {$mpt_west - 1}] [expr {$mpt_east + 1}] [expr {$tail_y + 3.6}]
rect m1 [expr {$mpt_east + 0.5}] [expr {$tail_y - 1.7}] [expr {$mpt_east + 1.1}] [expr {$tail_y + 3.6}]
via12 [expr {$mpt_east + 0.8}] [expr {$tail_y - 1.7}] 0.5
rect nwell [expr {$mpt_west - 1.6}] [expr {$tail_y - 3.2}] [expr {$mpt_east + 1.6}] [expr {$tail_y + 4.5}]

# vpt from MNT to MPD and MPT
set vpt_x [expr {$mpt_west - 2.5}]
hwire m2 [expr {$mpt_east + 0.3}] [expr {$vpt_x - 0.3}] $mpt_rail(vpt) 1.0
hwire m2 [expr {$mpt_x + 0.3}] [expr {$vpt_x - 0.3}] $mpt_gate
reach vbn vpt $vpt_x
foreach y [list $mpt_rail(vpt) $mpt_gate [dict get $vbn_tracks vpt]] {
    via23 $vpt_x $y
}
vwire m3 $vpt_x $mpt_gate [dict get $vbn_tracks vpt]

# vbt from MPT to MRT and MTAIL
set vbt_x [expr {$vpt_x - 2.0}]
hwire m2 [expr {$mpt_east + 0.3}] [expr {$vbt_x - 0.3}] $mpt_rail(vbt) 1.0
reach tail vbt_gate $vbt_x
reach tail vbt $vbt_x
foreach y [list $mpt_rail(vbt) [dict get $tail_tracks vbt_gate] [dict get $tail_tracks vbt]] {
    via23 $vbt_x $y
}
vwire m3 $vbt_x [dict get $tail_tracks vbt] [dict get $tail_tracks vbt_gate]

# MPD and MPT supply
hwire m2 [expr {$west_x(VDD) - 0.3}] [expr {$mpt_east + 1.1}] $mpt_rail(VDD) 1.0
via23 $west_x(VDD) $mpt_rail(VDD)
bus_span west VDD $mpt_rail(VDD)

# ITAIL line
set itail_x [expr {$vbn_east + 1.5}]
reach vbn ITAIL_gate $itail_x
reach vbn ITAIL $itail_x
foreach net {ITAIL_gate ITAIL} {
    via23 $itail_x [dict get $vbn_tracks $net]
}

# reference lines to the west bus
foreach net {g0 g1 g2 g3 tailb} {
    reach vbn $net $west_x($net)
    via23 $west_x($net) [dict get $vbn_tracks $net]
    bus_span west $net [dict get $vbn_tracks $net]
}
reach tail tail1 $west_x(tail1)
via23 $west_x(tail1) [dict get $tail_tracks tail1]
bus_span west tail1 [dict get $tail_tracks tail1]

# short tail path to the first pair row
set tail_x -25
via23 $tail_x [dict get $tail_tracks tail1]
via23 $tail_x [expr {$pair_row_pitch - 3.4}]
vwire m3 $tail_x [dict get $tail_tracks tail1] [expr {$pair_row_pitch - 3.4}]

# substrate taps joined at both ends
vwire m1 [expr {0.5 - $pair_edge}] [expr {$tail_tap - 0.3}] $channel_tap 0.6
vwire m1 [expr {$pair_edge - 0.5}] -6.4 $channel_tap 0.6

# channel tracks
foreach net [array names channel_low] {
    hwire m2 [expr {$channel_low($net) - 0.3}] [expr {$channel_high($net) + 0.3}] $channel_y($net)
    via23 $west_x($net) $channel_y($net)
    bus_span west $net $channel_y($net)
}

# divider array, snaking up from VSS to VDD. A step is one unit or two in
# parallel, and every row holds an odd number of steps, so each row enters
# at the bottom and leaves at the top.
set unit_pitch 6.21
set slots 25
set divider_x0 170
set divider_y0 -14
set divider_pitch 13.5
device_cell steering_divider_row sky130_fd_pr__res_high_po_5p73 \
    [dict create w 5.73 l 3.75 nx $slots guard 0]
load steering -silent

# units in each step of the chain from VSS, and the taps counted in steps
set steps {}
foreach {count units} {106 1 4 1 5 1 26 1 7 2 10 1 1 2 7 1 88 1} {
    for {set n 0} {$n < $count} {incr n} {
        lappend steps $units
    }
}
array set divider_tap {106 vr1a 110 vr1b 115 vr0 141 t0 142 t1 143 t2 144 t3 145 t4
    146 t5 147 t6 148 t7 159 vb 166 vr3 254 VDD}
proc node {step} {
    global divider_tap
    if {$step == 0} {
        return VSS
    }
    if {[info exists divider_tap($step)]} {
        return $divider_tap($step)
    }
    return n$step
}

set rows {}
set step 0
while {$step < [llength $steps]} {
    set row {}
    set used 0
    while {$step < [llength $steps] && $used + [lindex $steps $step] <= $slots - 2} {
        lappend row $step
        incr used [lindex $steps $step]
        incr step
    }
    if {[llength $row] % 2 == 0 && $step < [llength $steps]} {
        set row [lrange $row 0 end-1]
        incr step -1
    }
    lappend rows $row
}

proc slot_x {slot} {
    global divider_x0 unit_pitch
    return [expr {$divider_x0 + $slot * $unit_pitch}]
}

proc divider_row_y {row} {
    global divider_y0 divider_pitch
    return [expr {$divider_y0 + $row * $divider_pitch}]
}

# pad nets and tap positions
set slot 1
set direction 1
for {set row 0} {$row < [llength $rows]} {incr row} {
    set y [divider_row_y $row]
    place steering_divider_row [slot_x [expr {($slots - 1) / 2.0}]] $y
    for {set s 0} {$s < $slots} {incr s} {
        set pad($row,$s,bottom) VSS
        set pad($row,$s,top) VSS
    }
    set k 0
    foreach step [lindex $rows $row] {
        set in [node $step]
        set out [node [expr {$step + 1}]]
        set enter [expr {$k % 2 == 0 ? "bottom" : "top"}]
        set leave [expr {$k % 2 == 0 ? "top" : "bottom"}]
        for {set n 0} {$n < [lindex $steps $step]} {incr n} {
            if {$n > 0} {
                incr slot $direction
            }
            set pad($row,$slot,$enter) $in
            set pad($row,$slot,$leave) $out
        }
        set leave_slot($step) $slot
        set leave_side($step) $leave
        set leave_row($step) $row
        incr slot $direction
        incr k
    }
    incr slot [expr {-$direction}]
    set last_slot($row) $slot
    set direction [expr {-$direction}]
}

# jumpers and dummies
set divider_west [expr {[slot_x 0] - 2.865 - 1.4}]
set divider_east [expr {[slot_x [expr {$slots - 1}]] + 2.865 + 1.4}]
for {set row 0} {$row < [llength $rows]} {incr row} {
    set y [divider_row_y $row]
    foreach side {bottom top} sign {-1 1} {
        set yp [expr {$y + $sign * 2.9}]
        for {set s 0} {$s < $slots - 1} {incr s} {
            if {$pad($row,$s,$side) eq $pad($row,[expr {$s + 1}],$side)} {
                hwire m1 [slot_x $s] [slot_x [expr {$s + 1}]] $yp 1.0
            }
        }
        if {$pad($row,0,$side) eq "VSS"} {
            hwire m1 [expr {$divider_west - 0.3}] [slot_x 0] $yp 1.0
        }
        if {$pad($row,[expr {$slots - 1}],$side) eq "VSS"} {
            hwire m1 [slot_x [expr {$slots - 1}]] [expr {$divider_east + 0.3}] $yp 1.0
        }
    }
}
foreach x [list $divider_west $divider_east] {
    vwire m1 $x [expr {[divider_row_y 0] - 3.4}] [expr {[divider_row_y [expr {[llength $rows] - 1}]] + 3.4}]
}

# rows joined at their ends
for {set row 0} {$row < [llength $rows] - 1} {incr row} {
    set x [slot_x $last_slot($row)]
    vwire m1 $x [expr {[divider_row_y $row] + 2.5}] [expr {[divider_row_y [expr {$row + 1}]] - 2.5}] 1.0
}

# A tap on top of a row rises in metal2 to the low tracks of the channel above,
# one below it falls in metal3 to the high tracks. The easternmost tap of a
# channel takes the track that the others need not cross.
proc channel_track {row position} {
    return [expr {[divider_row_y $row] + 4.55 + 0.8 * $position}]
}

set tap_list {}
foreach step [lsort -integer [array names divider_tap]] {
    set name $divider_tap($step)
    if {$name eq "VDD"} {
        continue
    }
    set before [expr {$step - 1}]
    set row $leave_row($before)
    set side $leave_side($before)
    set from $leave_slot($before)
    if {$row != $leave_row($step)} {
        set x [slot_x $from]
    } else {
        set next [expr {$from + ($last_slot($row) > $from ? 1 : -1)}]
        set x [expr {([slot_x $from] + [slot_x $next]) / 2.0}]
    }
    set channel [expr {$side eq "top" ? $row : $row - 1}]
    lappend tap_list [list $name $x $side $row $channel]
}
foreach channel [lsort -unique -integer [lmap tap $tap_list {lindex $tap 4}]] {
    set taps [llength [lsearch -all -index 4 -integer $tap_list $channel]]
    if {$taps > 6} {
        error "divider channel $channel needs $taps tracks and holds 6"
    }
}
foreach side {top bottom} {
    foreach channel [lsort -unique -integer [lmap tap $tap_list {lindex $tap 4}]] {
        set group {}
        foreach tap $tap_list {
            if {[lindex $tap 2] eq $side && [lindex $tap 4] == $channel} {
                lappend group $tap
            }
        }
        set group [lsort -real -decreasing -index 1 $group]
        set count [llength $group]
        set index 0
        foreach tap $group {
            lassign $tap name x side row channel
            set position [expr {$side eq "top" ? $count - 1 - $index : 6 - $count + $index}]
            set ty [channel_track $channel $position]
            set yp [expr {[divider_row_y $row] + ($side eq "top" ? 2.9 : -2.9)}]
            via12 $x $yp
            if {$side eq "top"} {
                vwire m2 $x $yp [expr {$ty + 0.25}] 0.5
                hwire m2 [expr {$divider_west - 2}] $x $ty
            } else {
                via23 $x $yp
                vwire m3 $x [expr {$ty - 0.25}] $yp 0.5
                hwire m3 [expr {$divider_west - 1}] $x $ty
                via23 [expr {$divider_west - 1}] $ty
                hwire m2 [expr {$divider_west - 2}] [expr {$divider_west - 1}] $ty
            }
            set tap_y($name) $ty
            incr index
        }
    }
}

# VDD at the top of the last row
set last_row [expr {[llength $rows] - 1}]
set divider_vdd_x [slot_x $last_slot($last_row)]
set divider_top [expr {[divider_row_y $last_row] + 6}]
vwire m1 $divider_vdd_x [expr {[divider_row_y $last_row] + 2.5}] $divider_top 1.0

# MIM column beside the east bus
proc mim_cell {name w l} {
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $w l $l]]
}

proc mim_half {w} {
    return [expr {($w + 1.86) / 2}]
}

proc mim_top_plate {x y w l} {
    set half [mim_half $w]
    return [list [expr {$x - $half + 0.395}] [expr {$y - $l / 2.0 + 0.195}] \
                 [expr {$x - $half + $w + 0.005}] [expr {$y + $l / 2.0 - 0.195}]]
}

proc mim_strip {x y w l} {
    set half [mim_half $w]
    return [list [expr {$x + $half - 0.5}] [expr {$y - $l / 2.0 - 0.14}] \
                 [expr {$x + $half - 0.02}] [expr {$y + $l / 2.0 + 0.14}]]
}

mim_cell steering_mim 20 20
load steering -silent

proc mim_on_bus {x y net} {
    global east_x
    place steering_mim $x $y
    lassign [mim_top_plate $x $y 20 20] x1 y1 x2 y2
    hwire m4 [expr {$east_x($net) - 0.3}] [expr {$x1 + 1}] $y 2.0
    via34 $east_x($net) $y
    bus_span east $net $y
}

set mim_x 93
set mim_y0 -4
set mim_pitch 22.5
set index 0
foreach net {vca vr1a vr1b vr0 vr3 vb vr2} {
    mim_on_bus $mim_x [expr {$mim_y0 + $index * $mim_pitch}] $net
    incr index
}
lassign [mim_strip $mim_x $mim_y0 20 20] sx1 sy1 sx2 sy2
set mim_vss_x [expr {($sx1 + $sx2) / 2}]
set mim_top [expr {$mim_y0 + ($index - 1) * $mim_pitch + 10.14}]

# control attenuator
set attenuator_x 127
set attenuator_y 5
set attenuator_slots 27
set attenuator_pitch 1.17
device_cell steering_attenuator sky130_fd_pr__res_high_po_0p69 \
    [dict create w 0.69 l 20 nx $attenuator_slots guard 0]
load steering -silent
place steering_attenuator $attenuator_x $attenuator_y

proc attenuator_x {slot} {
    global attenuator_x attenuator_slots attenuator_pitch
    return [expr {$attenuator_x + ($slot - ($attenuator_slots - 1) / 2.0) * $attenuator_pitch}]
}

proc attenuator_node {index} {
    return [expr {$index == 0 ? "VCTRL" : $index == 9 ? "vca" : $index == 25 ? "vb" : "a$index"}]
}

for {set slot 1} {$slot <= 25} {incr slot} {
    set below [attenuator_node [expr {$slot % 2 ? $slot - 1 : $slot}]]
    set above [attenuator_node [expr {$slot % 2 ? $slot : $slot - 1}]]
    set net_at($slot,bottom) $below
    set net_at($slot,top) $above
}
foreach side {bottom top} sign {-1 1} {
    set yp [expr {$attenuator_y + $sign * 11.0}]
    for {set slot 1} {$slot < 25} {incr slot} {
        if {$net_at($slot,$side) eq $net_at([expr {$slot + 1}],$side)} {
            hwire m1 [attenuator_x $slot] [attenuator_x [expr {$slot + 1}]] $yp 0.8
        }
    }
}

# dummies to the substrate tap below
set attenuator_tap [expr {$attenuator_y - 14}]
foreach slot [list 0 [expr {$attenuator_slots - 1}]] {
    set x [attenuator_x $slot]
    vwire m1 $x $attenuator_tap [expr {$attenuator_y + 11.5}] 0.4
}
tap p [expr {[attenuator_x 0] - 1}] [expr {[attenuator_x [expr {$attenuator_slots - 1}]] + 1}] $attenuator_tap

# attenuator to the bus
set x [attenuator_x 1]
set y [expr {$attenuator_y - 11.0}]
via12 $x $y
hwire m2 [expr {$east_x(VCTRL) - 0.3}] $x $y
via23 $east_x(VCTRL) $y
bus_span east VCTRL $y
set x [expr {([attenuator_x 9] + [attenuator_x 10]) / 2.0}]
set y [expr {$attenuator_y + 11.0}]
via12 $x $y
hwire m2 [expr {$east_x(vca) - 0.3}] $x $y
via23 $east_x(vca) $y
bus_span east vca $y
set x [attenuator_x 25]
set y [expr {$attenuator_y + 11.0}]
via12 $x $y
vwire m2 $x $y [expr {$y + 2.5}] 0.5
set y [expr {$y + 2.5}]
hwire m2 [expr {$east_x(vb) - 0.3}] $x $y
via23 $east_x(vb) $y
bus_span east vb $y

# divider taps to the trim tree and the bus
set index 0
foreach name {t0 t1 t2 t3 t4 t5 t6 t7} {
    set trim_tap_x($name) [expr {$divider_west - 9 + 0.8 * $index}]
    incr index
}
foreach name [array names tap_y] {
    if {[info exists trim_tap_x($name)]} {
        set x $trim_tap_x($name)
        hwire m2 [expr {$x - 0.3}] [expr {$divider_west - 2}] $tap_y($name)
        via23 $x $tap_y($name)
    } else {
        hwire m2 [expr {$east_x($name) - 0.3}] [expr {$divider_west - 2}] $tap_y($name)
        via23 $east_x($name) $tap_y($name)
        bus_span east $name $tap_y($name)
    }
}

# trim tree. Where an nfet and a pfet share a column, every net whose pfet
# stub rises past an nfet stub of another net lies lower in the middle band.
set trim_ntap 88.0
set trim_pfet_edge 95.2
set trim_nfet_edge 116.8
set trim_ptap 125.0
set index 0
foreach net {TRIM0 trim0_b TRIM1 trim1_b TRIM2 trim2_b VSS} {
    set trim_track(low,$net) [expr {89.2 + 0.8 * $index}]
    incr index
}
set index 0
foreach net {VDD TRIM2 trim0_b trim1_b trim2_b TRIM0 TRIM1 t0 t1 t2 t3 t4 t5 t6 t7
        m0_0 m0_1 m0_2 m0_3 m1_0 m1_1 vr2 VSS} {
    set trim_track(mid,$net) [expr {98.2 + 0.8 * $index}]
    incr index
}
set index 0
foreach net {trim0_b TRIM0 trim1_b TRIM1 trim2_b TRIM2 VDD} {
    set trim_track(high,$net) [expr {119.0 + 0.8 * $index}]
    incr index
}

device_cell steering_tgn sky130_fd_pr__nfet_01v8_lvt [dict create w 1 l 0.15 nf 1 guard 0 botc 0]
device_cell steering_tgp sky130_fd_pr__pfet_01v8_lvt [dict create w 2 l 0.35 nf 1 guard 0 topc 0]
device_cell steering_invn sky130_fd_pr__nfet_01v8 [dict create w 0.42 l 0.15 nf 1 guard 0 botc 0]
device_cell steering_invp sky130_fd_pr__pfet_01v8 [dict create w 0.84 l 0.15 nf 1 guard 0 topc 0]
device_cell steering_pulln sky130_fd_pr__nfet_01v8 [dict create w 0.42 l 10 nf 1 guard 0 botc 0]
device_cell steering_pullp sky130_fd_pr__pfet_01v8 [dict create w 0.42 l 10 nf 1 guard 0 topc 0]
load steering -silent

proc trim_device {cell kind x w l nets gate} {
    global trim_pfet_edge trim_nfet_edge trim_track
    set pitch [expr {$l + 0.29}]
    if {$kind eq "n"} {
        set y [expr {$trim_nfet_edge + $w / 2.0}]
        set edge $trim_nfet_edge
        set band high
    } else {
        set y [expr {$trim_pfet_edge + $w / 2.0}]
        set edge [expr {$trim_pfet_edge + $w}]
        set band low
    }
    place_mos $cell $kind $x $y
    foreach net $nets r {0 1} {
        set xr [region_x $x 1 $pitch $r]
        strip_stub $xr $edge $trim_track(mid,$net)
        reach mid $net $xr
    }
    lassign [gate_bar $kind $x 1 $pitch $w $y 0 0] near far
    gate_stub $x $near $trim_track($band,$gate)
    reach $band $gate $x
}

# pulls, inverters and muxes
trim_device steering_pulln n 112 0.42 10 {TRIM0 VSS} VDD
trim_device steering_pullp p 112 0.42 10 {VDD TRIM2} VSS
trim_device steering_pulln n 124 0.42 10 {TRIM1 VSS} VDD
set column 0
proc trim_column {} {
    global column
    set x [expr {130.5 + 1.5 * $column}]
    incr column
    return $x
}
foreach k {0 1 2} {
    set x [trim_column]
    trim_device steering_invn n $x 0.42 0.15 [list VSS trim${k}_b] TRIM$k
    trim_device steering_invp p $x 0.84 0.15 [list VDD trim${k}_b] TRIM$k
}
set muxes {
    {0 t0 t1 m0_0} {0 t2 t3 m0_1} {0 t4 t5 m0_2} {0 t6 t7 m0_3}
    {1 m0_0 m0_1 m1_0} {1 m0_2 m0_3 m1_1} {2 m1_0 m1_1 vr2}
}
foreach mux $muxes {
    lassign $mux k in0 in1 out
    set x [trim_column]
    trim_device steering_tgn n $x 1 0.15 [list $in0 $out] trim${k}_b
    trim_device steering_tgp p $x 2 0.35 [list $in0 $out] TRIM$k
    set x [trim_column]
    trim_device steering_tgn n $x 1 0.15 [list $in1 $out] TRIM$k
    trim_device steering_tgp p $x 2 0.35 [list $in1 $out] trim${k}_b
}

# select lines across the bands
set index 0
foreach net {TRIM0 TRIM1 TRIM2 trim0_b trim1_b trim2_b} {
    set x [expr {107.4 + 0.9 * $index}]
    set trim_line($net) $x
    foreach band {low mid high} {
        if {[info exists trim_track($band,$net)]} {
            via23 $x $trim_track($band,$net)
            reach $band $net $x
        }
    }
    vwire m3 $x [expr {$trim_track(low,$net) - 0.3}] [expr {$trim_track(high,$net) + 0.3}] 0.4
    incr index
}

# trim tree supply
set trim_vdd_x 113.2
foreach band {mid high} {
    via23 $trim_vdd_x $trim_track($band,VDD)
    reach $band VDD $trim_vdd_x
}
via12 $trim_vdd_x $trim_ntap
via23 $trim_vdd_x $trim_ntap
tap n 106.2 156.2 $trim_ntap
rect nwell 105.6 [expr {$trim_ntap - 0.6}] 156.8 [expr {$trim_pfet_edge + 2.4}]
tap p 106.2 156.2 $trim_ptap

# Ground ties land beside the MIM strips, whose via3 would merge with theirs.
set vss_tie_x [expr {$mim_vss_x + 1.25}]
foreach band {low mid} {
    reach $band VSS $vss_tie_x
    via23 $vss_tie_x $trim_track($band,VSS)
    via34 $vss_tie_x $trim_track($band,VSS)
    hwire m4 $mim_vss_x $vss_tie_x $trim_track($band,VSS) 0.56
}
hwire m1 $vss_tie_x 106.5 $trim_ptap 0.29
via12 $vss_tie_x $trim_ptap
via23 $vss_tie_x $trim_ptap
via34 $vss_tie_x $trim_ptap
hwire m4 $mim_vss_x $vss_tie_x $trim_ptap 0.56

# trim taps up from the divider, vr2 west to the bus
foreach name {t0 t1 t2 t3 t4 t5 t6 t7} {
    set x $trim_tap_x($name)
    via23 $x $trim_track(mid,$name)
    reach mid $name $x
    vwire m3 $x $tap_y($name) $trim_track(mid,$name) 0.5
}
reach mid vr2 $east_x(vr2)
via23 $east_x(vr2) $trim_track(mid,vr2)
bus_span east vr2 $trim_track(mid,vr2)

foreach key [array names reach_low] {
    lassign [split $key ,] band net
    if {$band in {low mid high}} {
        hwire m2 [expr {$reach_low($key) - 0.3}] [expr {$reach_high($key) + 0.3}] $trim_track($band,$net)
    }
}

# RF and CB
set rf_x 12
set rf_y -24
device_cell steering_rf sky130_fd_pr__res_high_po_0p69 [dict create w 0.69 l 20 nx 3 guard 0]
load steering -silent
place steering_rf $rf_x $rf_y
set rf_tap [expr {$rf_y - 14.5}]
tap p [expr {$rf_x - 2}] [expr {$rf_x + 2}] $rf_tap
foreach x [list [expr {$rf_x - 1.17}] [expr {$rf_x + 1.17}]] {
    vwire m1 $x $rf_tap [expr {$rf_y + 11.5}] 0.4
}
vwire m1 $rf_x [expr {$rf_y + 11.5}] [dict get $vbn_tracks VBN] 0.4
via12 $rf_x [dict get $vbn_tracks VBN]
reach vbn VBN $rf_x
set y [expr {$rf_y - 11.0}]
via12 $rf_x $y
hwire m2 [expr {$itail_x - 0.3}] $rf_x $y
via23 $itail_x $y

set cb_x 28
place steering_mim $cb_x $rf_y
lassign [mim_top_plate $cb_x $rf_y 20 20] x1 y1 x2 y2
set vbn_x [expr {$x1 - 2.5}]
hwire m4 [expr {$vbn_x - 0.3}] [expr {$x1 + 1}] $rf_y 2.0
via34 $vbn_x $rf_y
vwire m3 $vbn_x $rf_y [dict get $vbn_tracks VBN]
via23 $vbn_x [dict get $vbn_tracks VBN]
reach vbn VBN $vbn_x
lassign [mim_strip $cb_x $rf_y 20 20] cx1 cy1 cx2 cy2


# supply trunks in metal4
set south_edge -44.5
set vss_trunk -42
set north_edge 149
set vdd_trunk 146.5
set divider_top_row [expr {[llength $rows] - 1}]
hwire m4 [expr {-$pair_edge - 1}] [expr {$divider_east + 1}] $vss_trunk 2.0
hwire m4 [expr {$west_x(VDD) - 0.5}] [expr {$divider_vdd_x + 0.5}] $vdd_trunk 1.0

proc stack {x y {top 4}} {
    via12 $x $y
    via23 $x $y
    if {$top > 3} {
        via34 $x $y
    }
}

# ground ties to the south trunk
vwire m1 [expr {0.5 - $pair_edge}] $vss_trunk [expr {$tail_tap - 0.3}] 0.6
vwire m1 [expr {$pair_edge - 0.5}] $vss_trunk -6.4 0.6
stack [expr {0.5 - $pair_edge}] $vss_trunk
stack [expr {$pair_edge - 0.5}] $vss_trunk
stack $rf_x $rf_tap
vwire m4 $rf_x $vss_trunk $rf_tap 0.6
foreach x [list $divider_west $divider_east] {
    vwire m1 $x $vss_trunk [expr {[divider_row_y 0] - 3.4}]
    stack $x $vss_trunk
}
rect m4 $cx1 $vss_trunk $cx2 $cy2
rect m4 $sx1 $vss_trunk $sx2 $mim_top
hwire m1 $vss_tie_x [expr {[attenuator_x 0] - 0.5}] $attenuator_tap 0.29
stack $vss_tie_x $attenuator_tap
hwire m4 $mim_vss_x $vss_tie_x $attenuator_tap 0.56

# supply ties to the north trunk
bus_span west VDD $vdd_trunk
via34 $west_x(VDD) $vdd_trunk
vwire m3 $trim_vdd_x $trim_ntap $vdd_trunk
via34 $trim_vdd_x $vdd_trunk
vwire m1 $divider_vdd_x $divider_top $vdd_trunk 1.0
stack $divider_vdd_x $vdd_trunk

# lines to the pins
bus_span west VDD $south_edge
bus_span east VCTRL $south_edge
vwire m3 $itail_x $south_edge [dict get $vbn_tracks ITAIL_gate]
set vbn_pin_x 6.5
via23 $vbn_pin_x [dict get $vbn_tracks VBN]
reach vbn VBN $vbn_pin_x
vwire m3 $vbn_pin_x $south_edge [dict get $vbn_tracks VBN]
foreach k {0 1 2 3} {
    vwire m3 $ib_x($k) $ib_y($k) $north_edge
}
foreach k {0 1 2} {
    vwire m3 $trim_line(TRIM$k) $trim_track(high,TRIM$k) $north_edge 0.4
}

# band tracks of the reference rows
foreach key [array names reach_low] {
    lassign [split $key ,] band net
    if {$band in {vbn tail}} {
        set tracks [expr {$band eq "vbn" ? $vbn_tracks : $tail_tracks}]
        hwire m2 [expr {$reach_low($key) - 0.3}] [expr {$reach_high($key) + 0.3}] [dict get $tracks $net]
    }
}

# west bus lines
foreach key [array names bus_low west,*] {
    set net [lindex [split $key ,] 1]
    vwire m3 $west_x($net) [expr {$bus_low($key) - 0.3}] [expr {$bus_high($key) + 0.3}]
}
foreach key [array names bus_low east,*] {
    set net [lindex [split $key ,] 1]
    vwire m3 $east_x($net) [expr {$bus_low($key) - 0.3}] [expr {$bus_high($key) + 0.3}]
}

# ports in the schematic's order
proc pin {index name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

proc edge_pin {index name x y1 y2 {width 0.6}} {
    pin $index $name m3 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

edge_pin 1 VCTRL $east_x(VCTRL) $south_edge [expr {$south_edge + 1}]
foreach k {2 1 0} index {2 3 4} {
    edge_pin $index TRIM$k $trim_line(TRIM$k) [expr {$north_edge - 1}] $north_edge 0.4
}
edge_pin 5 ITAIL $itail_x $south_edge [expr {$south_edge + 1}]
edge_pin 6 VBN $vbn_pin_x $south_edge [expr {$south_edge + 1}]
foreach k {0 1 2 3} {
    edge_pin [expr {7 + $k}] IB$k $ib_x($k) [expr {$north_edge - 1}] $north_edge
}
edge_pin 11 VDD $west_x(VDD) $south_edge [expr {$south_edge + 1}]
pin 12 VSS m4 [expr {-$pair_edge - 1}] [expr {$vss_trunk - 1}] [expr {1 - $pair_edge}] [expr {$vss_trunk + 1}]

# inner net names for probes
proc name_net {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}
foreach net {tail1 tail1b tail2 tail3 tailb pg0 pg1 pg2 pg3 g0 g1 g2 g3} {
    name_net $net m3 $west_x($net) $bus_low(west,$net)
}
foreach net {vca vr0 vr1a vr1b vr2 vr3 vb} {
    name_net $net m3 $east_x($net) $bus_low(east,$net)
}
name_net vpt m3 $vpt_x [dict get $vbn_tracks vpt]
name_net vbt m3 $vbt_x [dict get $tail_tracks vbt]
foreach net {t0 t1 t2 t3 t4 t5 t6 t7 m0_0 m0_1 m0_2 m0_3 m1_0 m1_1 trim0_b trim1_b trim2_b} {
    name_net $net m2 $reach_low(mid,$net) $trim_track(mid,$net)
}

units microns
select top cell
puts "steering: [box width] by [box height] um"
file mkdir build/layout
cd build/layout
writeall force
gds write steering
quit -noprompt
