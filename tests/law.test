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

# the calculation's design point meets its own end rules at tt
test law-ends-tt {cell 0 near 80 % at VCTRL_MIN and cell 2 under 1 % at VCTRL_MAX} {
    set tt [dict get $law::corners tt]
    set ib0 [lindex [law::split $law::design $tt 4 0.40] 0]
    set ib2 [lindex [law::split $law::design $tt 4 0.80] 2]
    list [expr {$ib0 > 0.75 && $ib0 < 0.85}] [expr {$ib2 < 0.01}]
} {1 1}
test law-split-sum {the four shares add up to the tail} {
    set total 0.0
    foreach share [law::split $law::design [dict get $law::corners ss_hot] 4 0.55] { set total [expr {$total + $share}] }
    rounded $total
} 1.0000
