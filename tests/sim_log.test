package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 sim_log.test
source [file join $root scripts sim_log.tcl]

proc sim_log_case {name} {
    sim_log::problems [sim_log::read_log [file join $::root tests cases $name]] model {model_agreement cells_matched}
}

test sim-log-met {a model run with both rows met passes} {
    sim_log_case sim_log_met.log
} {}
test sim-log-missed {a missed row fails} {
    sim_log_case sim_log_missed.log
} {{row model_agreement is missed on the schematic}}
test sim-log-failed {a run that exited with an error fails on its run and on both rows} {
    set problems [sim_log_case sim_log_failed.log]
    list [llength $problems] [string match "the run of model at tt failed: the command of bench model exited with 1*" [lindex $problems 0]] \
        [lrange $problems 1 end]
} {3 1 {{row model_agreement is not measured} {row cells_matched is not measured}}}
test sim-log-no-row {a row that was never printed fails} {
    sim_log_case sim_log_no_row.log
} {{no row cells_matched}}
test sim-log-cut {a log without the closing line fails} {
    sim_log_case sim_log_cut.log
} {{the log stops before the closing line of signoff sim}}
test sim-log-nan {a figure that is no number fails the run} {
    string match "the run of model at tt failed: *gain_error_code0_v45=nan*" [lindex [sim_log_case sim_log_nan.log] 0]
} 1
test sim-log-empty {an empty log fails} {
    llength [sim_log_case sim_log_empty.log]
} 4
test sim-log-mismatch-line {a mismatch line of ranges is read as figures} {
    sim_log::problems "ac tt mismatch: gain_min_770_db=-32.067..-30.353(sigma 0.636), s11_worst_db=-11.9..-11.6(sigma 0.05) and 2 more\nrow s11, met on the schematic: -11.6 dB (at most -10) at tt\nNot a sign-off.\n" ac s11
} {}
test sim-log-other-bench {figures of another bench are no run of this one} {
    sim_log::problems "ac tt: s11_worst_db=-11.7\nrow s11, met on the schematic: -11.7 dB (at most -10) at tt\nNot a sign-off.\n" model {}
} {{no run of bench model}}

# the command itself, as make model calls it
proc sim_log_exit {args} {
    set status [catch {exec tclsh [file join $::root scripts sim_log.tcl] {*}$args} output]
    list $status [llength [split $output \n]]
}
test sim-log-command-met {the command exits 0 on a met run and prints nothing} {
    sim_log_exit [file join $root tests cases sim_log_met.log] model model_agreement cells_matched
} {0 0}
test sim-log-command-missed {the command exits 1 on a missed row} {
    lindex [sim_log_exit [file join $root tests cases sim_log_missed.log] model model_agreement] 0
} 1
test sim-log-command-missing-file {the command exits 1 on a missing log} {
    lindex [sim_log_exit [file join $root tests cases sim_log_absent.log] model model_agreement] 0
} 1
test sim-log-command-usage {the command exits 2 without a bench} {
    catch {exec tclsh [file join $root scripts sim_log.tcl] [file join $root tests cases sim_log_met.log]}
    lindex $::errorCode 2
} 2
