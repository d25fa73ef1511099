#!/usr/bin/env tclsh
# tclsh scripts/sim_log.tcl LOG BENCH ROW... exits 0 only when the log of signoff sim
# shows BENCH run to the end and every row met, the named rows among them

namespace eval sim_log {}

proc sim_log::read_log {path} {
    if {![file isfile $path]} { return -code error -errorcode {SIM_LOG INPUT} "$path does not exist" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sim_log::is_figure {item} {
    if {![regexp {^\w+=(.+)$} $item -> value]} { return 0 }
    set number {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
    return [regexp "^${number}(\\.\\.${number}\\(sigma ${number}\\))?\$" $value]
}

# problems found in the log, one sentence each; none means a clean run
proc sim_log::problems {text bench rows} {
    set problems {}
    set seen {}
    set runs 0
    set closed 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^row (\S+), ([^:]*)} $line -> row status]} {
            lappend seen $row
            if {![regexp {^met\y} $status]} { lappend problems "row $row is $status" }
            continue
        }
        if {[regexp "^[string map {. \\.} $bench] (\\w+)( mismatch)?: (.*)\$" $line -> corner - figures]} {
            incr runs
            regsub { and \d+ more$} $figures {} figures
            foreach item [split $figures ,] {
                if {![is_figure [string trim $item]]} {
                    lappend problems "the run of $bench at $corner failed: $figures"
                    break
                }
            }
            continue
        }
        if {[string match "Not a sign-off.*" $line]} { set closed 1 }
    }
    if {$runs == 0} { lappend problems "no run of bench $bench" }
    foreach row $rows {
        if {$row ni $seen} { lappend problems "no row $row" }
    }
    if {!$closed} { lappend problems "the log stops before the closing line of signoff sim" }
    return $problems
}

proc sim_log::main {arguments} {
    if {[llength $arguments] < 2} {
        puts stderr "usage: sim_log.tcl LOG BENCH ROW..."
        return 2
    }
    lassign $arguments path bench
    if {[catch {read_log $path} text]} {
        puts "sim_log: $text"
        return 1
    }
    set problems [problems $text $bench [lrange $arguments 2 end]]
    foreach problem $problems { puts "$path: $problem" }
    return [expr {[llength $problems] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [sim_log::main $argv]
}
