package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests known_deck.tcl]

# the function deck on a stand-in whose gain and supply current follow VCTRL, with
# the last step scaled by the steps file
proc function_figures {steps {lna function_known_lna.spice}} {
    set cases [file join $::root tests cases]
    set folder [file join [temporaryDirectory] function_[file rootname $lna]_$steps]
    known_deck::run $::root $folder benches/function.sp [list \
        ../spice/testbed_schematic.spice [file join $cases $lna] \
        ../spice/fixtures.spice [file join $::root spice fixtures.spice] \
        ../spice/function_steps.spice [file join $cases function_steps_$steps.spice]]
}

# the figures named, each against its expected value within a tolerance
proc function_check {steps expected} {
    set figures [function_figures $steps]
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

# gain 20 dB at 0.40 VDD and -30 dB at 0.80 VDD; the stand-in draws 19 mA at 0.40 VDD,
# 10 mA at VSS and 11 mA at VDD, and the bench fixtures 0.1027 mA more
test function-span {the span from 0.40 to 0.80 VDD is the law's 50 dB} {
    function_check recovered_low {span_db 50 0.01}
} ok
test function-recovery-low {the output after VDD at half its settled value at VSS} {
    function_check recovered_low {recovery_error_db 6.0206 0.01}
} ok
test function-recovery-high {the output after VDD at 1.5 times its settled value at VSS} {
    function_check recovered_high {recovery_error_db 3.5218 0.01}
} ok
test function-supply-last {2.5 times 10 mA in the last step is the largest} {
    function_check recovered_low {idd_max_ma 25.1027 0.001 idd_step8_ma 25.1027 0.001}
} ok
test function-supply-first {1.5 times 10 mA in the last step is less than the 19 mA of the first} {
    function_check recovered_high {idd_max_ma 19.1027 0.001 idd_step8_ma 15.1027 0.001}
} ok
test function-supply-returned {currents into the supply give the largest of them, not zero} {
    function_check supply_returned {idd_max_ma -9.8973 0.001 recovery_error_db 0 0.01}
} ok
test function-t0-bias {the T0 bias at DC and at the end of the first step} {
    function_check recovered_low {t0_bias_dc 0.9 1e-6 t0_bias_end_step1 0.9 1e-6}
} ok

test function-open-output {a stand-in with nothing on its outputs gives no figures} -body {
    function_figures recovered_low function_known_open.spice
} -returnCodes error -match glob -result {known_deck:*}
