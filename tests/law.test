package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts law.tcl]

proc rounded {value} { format %.4f $value }

# law error: largest deviation from the least-squares line
test law-line-peak {a peak in the middle} {
    rounded [law::line_error {0 1 2} {0 1 0}]
} 0.6667
test law-line-dip {the same with the sign swapped} {
    rounded [law::line_error {0 1 2} {0 -1 0}]
} 0.6667
test law-line-straight {a straight line has no error, whatever its slope} {
    rounded [law::line_error {0.4 0.5 0.6 0.7} {20 7 -6 -19}]
} 0.0000
test law-line-first {the worst point at the start} {
    rounded [law::line_error {0 1 2 3} {1 0 0 0}]
} 0.4000
test law-line-last {the worst point at the end} {
    rounded [law::line_error {0 1 2 3} {0 0 0 1}]
} 0.4000
test law-line-scale {twice the bend, twice the error} {
    rounded [law::line_error {0 1 2} {0 2 0}]
} 1.3333
test law-line-short {two points are refused} -body {
    law::line_error {0 1} {0 1}
} -returnCodes error -match glob -result {line fit needs*}
test law-line-uneven {unequal lists are refused} -body {
    law::line_error {0 1 2} {0 1}
} -returnCodes error -match glob -result {line fit needs*}
test law-line-garbled {a word is refused} -body {
    law::line_error {0 1 2} {0 x 0}
} -returnCodes error -match glob -result {line fit got*}

# known answers of the stacked split
test law-single-pair-half {one pair splits the tail evenly at its switch point} {
    set params [dict replace $law::design pairs {{0.5 1.0 0}} boost 0.0 trimmed_pair 0]
    lmap share [law::split $params [dict get $law::corners tt] 4 0.5] { rounded $share }
} {0.5000 0.0000 0.0000 0.5000}
test law-split-sum {without the boost the four shares add up to the tail} {
    set params [dict replace $law::design boost 0.0]
    set total 0.0
    foreach share [law::split $params [dict get $law::corners ss_hot] 4 0.55] { set total [expr {$total + $share}] }
    rounded $total
} 1.0000
test law-boost-adds {the boost adds its share to cell 0 far below its switch point} {
    set tt [dict get $law::corners tt]
    set with [lindex [law::split $law::design $tt 4 0.0] 0]
    set without [lindex [law::split [dict replace $law::design boost 0.0] $tt 4 0.0] 0]
    rounded [expr {$with - $without}]
} 0.0900
test law-two-head-pairs {cell 1 goes as the square of one logistic below two equal head pairs} {
    set tt [dict get $law::corners tt]
    set width [dict get $tt width]
    set params [dict replace $law::design pairs {{0.5 1.0 0} {0.5 1.0 0} {0.9 1.0 1}} boost 0.0 trimmed_pair 2]
    set v [expr {0.5 - 2 * $width}]
    set single [expr {1.0 / (1.0 + exp(2.0))}]
    rounded [expr {[lindex [law::split $params $tt 4 $v] 1] / ($single * $single)}]
} 1.0000
test law-falls {the gain falls as VCTRL rises, at every corner} {
    set falling 1
    foreach name {tt ss_cold ss_hot ff_hot} {
        set corner [dict get $law::corners $name]
        if {[law::gain_db $law::design $corner 4 0.45] <= [law::gain_db $law::design $corner 4 0.75]} { set falling 0 }
    }
    set falling
} 1
