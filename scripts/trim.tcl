#!/usr/bin/env tclsh
# usage: trim.tcl GAINS_FILE
#
# GAINS_FILE holds the code that the part was measured at and three gains:
#   code 4
#   0.50 14.2
#   0.60 1.1
#   0.70 -12.0
# The first column is VCTRL as a fraction of VDD, at the tester's three
# points, the second the gain in dB, which must fall as VCTRL rises.
# Lines starting with # are ignored.

source [file join [file dirname [file normalize [info script]]] law.tcl]

namespace eval trim {
    # from the code sweep of the transistor circuit at tt: VR2 moves 0.0031 VDD
    # per code, which raises the middle gain against the chord by this much,
    # and the straightest law has this bow
    variable sensitivity_db 0.178
    variable bow_target_db 0.0
    variable lowest_code 0
    variable highest_code 7
    variable tester_points {0.50 0.60 0.70}
    variable lowest_gain_db -60.0
    variable highest_gain_db 40.0
}

proc trim::fail {message} {
    return -code error -errorcode {TRIM INPUT} $message
}

proc trim::is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}]
}

proc trim::is_tester_point {vctrl} {
    variable tester_points
    foreach point $tester_points {
        if {abs($vctrl - $point) < 1e-6} { return 1 }
    }
    return 0
}

proc trim::read_gains {path} {
    variable lowest_code
    variable highest_code
    variable tester_points
    variable lowest_gain_db
    variable highest_gain_db
    if {![file exists $path]} { fail "gains file $path does not exist" }
    if {[catch {open $path r} channel]} { fail "gains file $path cannot be read: $channel" }
    set text [read $channel]
    close $channel

    set code {}
    set points {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "code"} {
            if {[llength $words] != 2} { fail "$path:$line_number: expected 'code N'" }
            if {$code ne ""} { fail "$path:$line_number: second code line" }
            set value [lindex $words 1]
            if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
                fail "$path:$line_number: code '$value' is not a plain decimal integer"
            }
            if {$value < $lowest_code || $value > $highest_code} {
                fail "$path:$line_number: code $value is outside $lowest_code to $highest_code"
            }
            set code [expr {int($value)}]
            continue
        }
        if {[llength $words] != 2} { fail "$path:$line_number: expected 'VCTRL GAIN', got '$line'" }
        lassign $words vctrl gain
        if {![is_number $vctrl] || ![is_number $gain]} { fail "$path:$line_number: '$line' is not two numbers" }
        if {$vctrl <= 0.0 || $vctrl >= 1.0} { fail "$path:$line_number: VCTRL $vctrl is not a fraction of VDD" }
        if {![is_tester_point $vctrl]} {
            fail "$path:$line_number: VCTRL $vctrl is not one of the tester's points [join $tester_points {, }]"
        }
        if {$gain < $lowest_gain_db || $gain > $highest_gain_db} {
            fail [format "%s:%d: gain %s dB is outside %g to %g dB" $path $line_number $gain $lowest_gain_db $highest_gain_db]
        }
        lappend points [list [expr {double($vctrl)}] [expr {double($gain)}]]
    }
    if {$code eq "" && [llength $points] == 0} { fail "gains file $path is empty" }
    if {$code eq ""} { fail "gains file $path has no code line" }
    if {[llength $points] != 3} { fail "gains file $path has [llength $points] gains, not 3" }
    set points [lsort -real -index 0 $points]
    if {[lindex $points 0 0] == [lindex $points 1 0] || [lindex $points 1 0] == [lindex $points 2 0]} {
        fail "gains file $path repeats a control voltage"
    }
    lassign $points low middle high
    if {[lindex $low 1] <= [lindex $middle 1] || [lindex $middle 1] <= [lindex $high 1]} {
        fail "gains file $path: the gain does not fall as VCTRL rises ([join [lmap point $points {join $point { }}] {, }])"
    }
    return [list $code $points]
}

proc trim::best_code {code points} {
    variable sensitivity_db
    variable bow_target_db
    variable lowest_code
    variable highest_code
    set step [expr {round(($bow_target_db - [law::bow $points]) / $sensitivity_db)}]
    return [expr {max($lowest_code, min($highest_code, $code + $step))}]
}

proc trim::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: trim.tcl GAINS_FILE"
        return 2
    }
    if {[catch {read_gains [lindex $arguments 0]} result]} {
        puts stderr "trim: $result"
        return 1
    }
    lassign $result code points
    puts [format "bow = %.3f" [law::bow $points]]
    puts "code = [best_code $code $points]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [trim::main $argv]
}
