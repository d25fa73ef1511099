#!/usr/bin/env tclsh
# prints the law calculation behind doc/notes/law-calculation.md

source [file join [file dirname [info script]] law.tcl]

set corner_names {tt ss_cold ss_hot ff_hot}
set gain_points {0.50 0.60 0.70}

proc three_gains {params corner code} {
    set points {}
    foreach v $::gain_points {
        lappend points [list $v [law::gain_db $params $corner $code $v]]
    }
    return $points
}

proc report {title params} {
    puts "\n$title"
    puts [format "  %-8s %10s %10s %10s %10s" corner error_db span_db cell0_ma cell1_ma]
    foreach name $::corner_names {
        set corner [dict get $law::corners $name]
        lassign [law::currents $params $corner 4 0.40] cell0 cell1
        set span [expr {[law::gain_db $params $corner 4 0.40] - [law::gain_db $params $corner 4 0.80]}]
        puts [format "  %-8s %10.2f %10.1f %10.2f %10.2f" $name [law::law_error $params $corner 4] $span $cell0 $cell1]
    }
}

# the design point, then the structures it was chosen against
set design $law::design
report "design: two head pairs, boost, pairs 2 and 3 behind a 0.64 attenuator" $design

set plain [dict replace $design pairs {{0.430 1.0 0} {0.566 1.0 1} {0.669 1.0 2}} boost 0.0 steps_db {15.5 18.2 18.3} trimmed_pair 1 trim_step 0.004]
report "first cut: three plain pairs, no boost" $plain

set single [dict replace $design pairs {{0.432 1.0 0} {0.545 0.64 1} {0.664 0.64 2}}]
report "one head pair, boost, attenuated pairs 2 and 3" $single

set no_boost [dict replace $design boost 0.0]
report "two head pairs, no boost" $no_boost

# width held at its tt fraction of VDD at every corner
set fixed_corners $law::corners
foreach name $corner_names {
    dict set law::corners $name width 0.0224
}
report "design with the pair width held at its tt value (tracking width)" $design
set law::corners $fixed_corners

# the joint optimum: the head moved down trades cell 0's current for law error
puts "\nhead shift against law error and the head currents at ss_hot"
puts [format "  %-8s %10s %10s %10s" shift worst_db cell0_ma cell1_ma]
foreach shift {-0.040 -0.030 -0.020 -0.010 0.000 0.010} {
    set pairs {}
    foreach pair [dict get $design pairs] {
        lassign $pair vr gain cell
        if {$cell == 0} { set vr [expr {$vr + $shift}] }
        lappend pairs [list $vr $gain $cell]
    }
    set trial [dict replace $design pairs $pairs boost_vr [expr {[dict get $design boost_vr] + $shift}]]
    set worst 0.0
    foreach name $corner_names {
        set worst [expr {max($worst, [law::law_error $trial [dict get $law::corners $name] 4])}]
    }
    lassign [law::currents $trial [dict get $law::corners ss_hot] 4 0.40] cell0 cell1
    puts [format "  %-8.3f %10.2f %10.2f %10.2f" $shift $worst $cell0 $cell1]
}

# the trim: bow against code and law error against code at tt
set tt [dict get $law::corners tt]
set row "\nbow against code at tt:"
foreach code {0 1 2 3 4 5 6 7} {
    append row [format " %6.2f" [law::bow [three_gains $design $tt $code]]]
}
puts $row
set row "law error against code at tt:"
foreach code {0 1 2 3 4 5 6 7} {
    append row [format " %6.2f" [law::law_error $design $tt $code]]
}
puts $row
