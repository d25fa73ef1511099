package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests known_deck.tcl]

# the startup deck on a stand-in whose gain and supply current move by known factors
# around the two readings
proc startup_figures {lna} {
    set folder [file join [temporaryDirectory] startup_[file rootname $lna]]
    known_deck::run $::root $folder benches/startup.sp [list \
        ../spice/testbed_schematic.spice [file join $::root tests cases $lna] \
        ../spice/fixtures.spice [file join $::root spice fixtures.spice]]
}

proc startup_check {expected} {
    set figures [startup_figures startup_known_lna.spice]
    set result {}
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend result "no $name"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend result "$name [dict get $figures $name]"
        }
    }
    return [expr {$result eq {} ? "ok" : $result}]
}

# gain 5 and 20 mA at DC, with the fixtures' 0.1018 mA beside it; ITAIL arrives at
# 1.2 us in the first case and the supply at 10 us in the second
test startup-dc {the DC gain and supply current} {
    startup_check {gain_dc_db 13.9794 0.001 idd_dc_ma 20.1018 0.001}
} ok
test startup-gain-late-tail {the gain 1.2 times its DC value 2 us after ITAIL arrives} {
    startup_check {gain_error_itail_late_db 1.5836 0.01}
} ok
test startup-gain-slow-ramp {the gain 0.8 times its DC value 2 us after the slow ramp ends} {
    startup_check {gain_error_slow_ramp_db -1.9382 0.01}
} ok
test startup-current-late-tail {the stand-in's 20 mA up 3 % after ITAIL arrives} {
    startup_check {idd_error_itail_late 0.029848 0.0001}
} ok
test startup-current-slow-ramp {the stand-in's 20 mA down 4 % after the slow ramp} {
    startup_check {idd_error_slow_ramp -0.039797 0.0001}
} ok

test startup-open-output {a stand-in with nothing on its outputs gives no figures} -body {
    startup_figures startup_known_open.spice
} -returnCodes error -match glob -result {known_deck:*}
