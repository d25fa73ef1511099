#!/usr/bin/env tclsh
# trim bench: three gains at 25 C and 1.8 V pick the code, which is then held
# for 17 gains at the corner. Runs inside signoff with SIGNOFF_* set.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts law.tcl]

namespace eval trim_bench {
    variable probe {@m.xdut.xbuffer.xm1.msky130_fd_pr__nfet_01v8[vth]}
    variable law_steps {40 42.5 45 47.5 50 52.5 55 57.5 60 62.5 65 67.5 70 72.5 75 77.5 80}
    variable trim_steps {50 60 70}
}

proc trim_bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "trim bench: $name is not set"
    }
    return $::env($name)
}

# one ngspice deck: the op at 25 C, 1.8 V and code 4 prints the probe's
# threshold, then the gain at 770 MHz at each step, at the given code,
# temperature and supply. Every run's op is the same, so the threshold shows
# whether the runs share the mismatch draw.
proc trim_bench::write_deck {path header netlist code temperature supply steps} {
    variable probe
    set channel [open $path w]
    puts $channel "trim bench run"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".include [file join $::root spice testbed_schematic.spice]"
    puts $channel {
.param percent = 50
.param code = 4
.param trim_ohms = 1k
vsource source 0 dc 0 ac 1
rsource source rfin 50
}
    # reset brings back the header's temperature, so the option follows every reset
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "alterparam vdd = 1.8"
    puts $channel "reset"
    puts $channel "option temp = 25"
    puts $channel "op"
    puts $channel "let threshold = $probe"
    puts $channel "echo \"probe_vth = \$&threshold\""
    puts $channel "destroy all"
    puts $channel "alterparam vdd = $supply"
    puts $channel "alterparam code = $code"
    foreach step $steps {
        puts $channel "alterparam percent = $step"
        puts $channel "reset"
        puts $channel "option temp = $temperature"
        puts $channel "ac lin 1 770e6 770e6"
        puts $channel "let gain = db((v(outp) - v(outn)) / v(rfin))"
        puts $channel "echo \"gain_at = $step \$&gain\""
        puts $channel "destroy all"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# probe threshold and (percent, gain) pairs from a run's log
proc trim_bench::read_log {path count} {
    if {![file exists $path]} { error "trim bench: no log $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\s*[Ee]rror\y.*$} $text line]} { error "trim bench: ngspice reported '$line' in $path" }
    set threshold {}
    set gains {}
    foreach line [split $text \n] {
        if {[regexp {^probe_vth = (\S+)$} $line -> value]} {
            if {![string is double -strict $value]} { error "trim bench: threshold '$value' in $path" }
            set threshold $value
        } elseif {[regexp {^gain_at = (\S+) (\S*)$} $line -> step value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "trim bench: gain '$value' at $step % in $path"
            }
            lappend gains [list [expr {$step / 100.0}] $value]
        }
    }
    if {$threshold eq ""} { error "trim bench: no threshold in $path" }
    if {[llength $gains] != $count} { error "trim bench: [llength $gains] gains in $path, expected $count" }
    return [list $threshold $gains]
}

proc trim_bench::simulate {folder name header netlist code temperature supply steps} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    write_deck $deck $header $netlist $code $temperature $supply $steps
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "trim bench: ngspice failed on $deck: $message"
    }
    return [read_log $log [llength $steps]]
}

proc trim_bench::law_error {gains} {
    return [law::line_error {*}[law::columns $gains]]
}

# 1 where the held code leaves a larger law error than code 4, to the printed digit
proc trim_bench::made_worse {trimmed untrimmed} {
    return [expr {[format %.3f $trimmed] > [format %.3f $untrimmed] ? 1 : 0}]
}

proc trim_bench::main {} {
    variable law_steps
    variable trim_steps
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set temperature [environment SIGNOFF_TEMP]
    set supply [environment SIGNOFF_VDD]

    # tester step: code 4 at 25 C and 1.8 V
    lassign [simulate $folder tester $header $netlist 4 25 1.8 $trim_steps] tester_vth tester_gains
    set gains_file [file join $folder gains.txt]
    set channel [open $gains_file w]
    puts $channel "code 4"
    foreach point $tester_gains { puts $channel [join $point " "] }
    close $channel
    set trim_output [exec tclsh [file join $::root scripts trim.tcl] $gains_file]
    if {![regexp {code = (\d+)} $trim_output -> code]} { error "trim bench: trim program printed '$trim_output'" }

    # corner: the held code, and code 4 for the untrimmed figure
    lassign [simulate $folder corner $header $netlist $code $temperature $supply $law_steps] corner_vth trimmed
    lassign [simulate $folder untrimmed $header $netlist 4 $temperature $supply $law_steps] untrimmed_vth untrimmed

    puts "probe_vth_tester = $tester_vth"
    puts "probe_vth_corner = $corner_vth"
    if {$tester_vth != $corner_vth || $tester_vth != $untrimmed_vth} {
        error "trim bench: the runs drew different mismatch ($tester_vth, $corner_vth, $untrimmed_vth)"
    }
    set trimmed_error [law_error $trimmed]
    set untrimmed_error [law_error $untrimmed]
    puts "trim_code = $code"
    puts [format "law_error_db = %.3f" $trimmed_error]
    puts [format "law_error_untrimmed_db = %.3f" $untrimmed_error]
    puts "made_worse = [made_worse $trimmed_error $untrimmed_error]"
}

if {[catch {trim_bench::main} message]} {
    puts stderr $message
    exit 1
}
