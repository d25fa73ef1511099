package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests known_deck.tcl]

# the law_fine deck on a stand-in whose gain follows a known law
proc law_fine_figures {law {lna law_fine_known_lna.spice}} {
    set cases [file join $::root tests cases]
    set folder [file join [temporaryDirectory] law_fine_[file rootname $lna]_$law]
    known_deck::run $::root $folder benches/law_fine.sp [list \
        ../spice/testbed.spice [file join $cases $lna] \
        ../spice/fixtures.spice [file join $::root spice fixtures.spice] \
        ../spice/law_fine_law.spice [file join $cases law_fine_law_$law.spice]]
}

proc law_fine_figure {law name} {
    set figures [law_fine_figures $law]
    if {![dict exists $figures $name]} { return "no $name" }
    return [format %.4f [dict get $figures $name]]
}

# steepest fall over 0.01 VDD against the mean fall from 0.40 to 0.80 VDD
test law-fine-ratio-straight {a straight law has a slope ratio of 1} {
    law_fine_figure straight slope_ratio_max
} 1.0000
test law-fine-ratio-early {a 3 dB step at 0.50 VDD before a 1 dB step at 0.70 VDD: 4.25 dB over 0.01 VDD against 54 dB over 0.40 VDD} {
    law_fine_figure steep_early slope_ratio_max
} 3.1481
test law-fine-ratio-late {the same steps in the other order} {
    law_fine_figure steep_late slope_ratio_max
} 3.1481
test law-fine-ratio-last-step {a 3 dB step ending at 0.80 VDD counts} {
    law_fine_figure cliff_last slope_ratio_max
} 3.2075
test law-fine-ratio-outside {3 dB steps just below 0.40 VDD and just above 0.80 VDD do not count} {
    law_fine_figure cliffs_outside slope_ratio_max
} 1.0000
test law-fine-ratio-rising {a law that rises from 0.40 to 0.80 VDD has no slope ratio} {
    law_fine_figure rising slope_ratio_max
} {no slope_ratio_max}

# largest rise of a later point over an earlier one, VSS to VDD
test law-fine-rise-straight {a falling law gives its least fall in one step, as a negative rise} {
    law_fine_figure straight rise_max_db
} -0.0625
test law-fine-rise-early {a 0.3 dB rise at 0.20 VDD before a 0.15 dB rise at 0.90 VDD} {
    law_fine_figure rise_early rise_max_db
} 0.3000
test law-fine-rise-late {the same rises in the other order} {
    law_fine_figure rise_late rise_max_db
} 0.3000
test law-fine-rise-slow {four rises of 0.05 dB in a row count as one of 0.2 dB} {
    law_fine_figure slow_climb rise_max_db
} 0.2000
test law-fine-rise-rising {a law rising 1 dB from 0.40 to 0.80 VDD} {
    law_fine_figure rising rise_max_db
} 1.0000

test law-fine-sweep-file {the curve is written for the datasheet, 201 points from VSS to VDD} {
    law_fine_figures straight
    set channel [open [file join [temporaryDirectory] law_fine_law_fine_known_lna_straight benches law_fine_sweep.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [lindex $lines 1] [lindex $lines 81] [lindex $lines end]
} {202 {0 25} {0.4 20} {1 -35}}

test law-fine-open-output {a stand-in with nothing on its outputs gives no figures} -body {
    law_fine_figures straight law_fine_known_open.spice
} -returnCodes error -match glob -result {known_deck:*}
