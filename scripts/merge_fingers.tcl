#!/usr/bin/env tclsh
# usage: merge_fingers.tcl EXTRACTED MERGED [MOST_FINGERS]
#
# Magic writes every finger of a drawn transistor as a device of its own. This
# joins the fingers of one transistor (same model, length, gate and bulk, and the
# same pair of source and drain nets) into devices of at most MOST_FINGERS
# fingers (default 50), with the widths, areas and perimeters summed, so that
# ngspice runs the extracted core in reasonable time. Every other line is kept.

namespace eval merge {
    variable summed {w ad as pd ps}
}

proc merge::fail {message} {
    return -code error -errorcode {MERGE INPUT} $message
}

# a SPICE number with its scale suffix, or an empty string
proc merge::number {text} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        return ""
    }
    set scale [dict create "" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# SPICE lines with their continuations joined
proc merge::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} { fail "continuation before any line" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# name d g s b model key=value ... for a MOS of the kit, else an empty list
proc merge::parse_mos {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]} { return {} }
    set model [lindex $words 5]
    if {![regexp {^sky130_fd_pr__[np]fet_} $model]} { return {} }
    set parameters [dict create nf 1]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} { fail "cannot read '$word' in '$line'" }
        set key [string tolower $key]
        set number [number $value]
        if {$number eq ""} { fail "$key is '$value' in '$line'" }
        dict set parameters $key $number
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} { fail "no $key in '$line'" }
    }
    foreach key [dict keys $parameters] {
        if {$key ni {w l nf ad as pd ps m}} { fail "unknown parameter $key in '$line'" }
    }
    if {[dict exists $parameters m] && [dict get $parameters m] != 1} { fail "m is not 1 in '$line'" }
    return [list [lindex $words 0] {*}[lrange $words 1 4] $model $parameters]
}

proc merge::merge {text {most 50}} {
    variable summed
    if {![string is integer -strict $most] || $most < 1} { fail "most fingers '$most' is not a positive integer" }
    set output {}
    set groups [dict create]
    set order {}
    set inside 0
    foreach line [logical_lines $text] {
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$word eq ".subckt"} { set inside 1 }
        set device [expr {$inside ? [parse_mos $line] : {}}]
        if {[llength $device] == 0} {
            if {$word eq ".ends"} {
                foreach key $order { lappend output {*}[emit $key [dict get $groups $key] $most] }
                set groups [dict create]
                set order {}
                set inside 0
            }
            lappend output $line
            continue
        }
        lassign $device name drain gate source bulk model parameters
        set ends [lsort [list $drain $source]]
        set key [list $model [dict get $parameters l] $gate $bulk {*}$ends]
        if {![dict exists $groups $key]} { lappend order $key }
        dict lappend groups $key [list $name $drain $source $parameters]
    }
    if {$inside} { fail "no .ends after the last .subckt" }
    return [join $output \n]
}

# the fingers of one group as devices of at most MOST fingers each
proc merge::emit {key fingers most} {
    variable summed
    lassign $key model length gate bulk
    set lines {}
    for {set first 0} {$first < [llength $fingers]} {incr first $most} {
        set chunk [lrange $fingers $first [expr {$first + $most - 1}]]
        lassign [lindex $chunk 0] name drain source
        set totals [dict create nf 0]
        foreach finger $chunk {
            set parameters [lindex $finger 3]
            dict set totals nf [expr {[dict get $totals nf] + [dict get $parameters nf]}]
            foreach parameter $summed {
                if {[dict exists $parameters $parameter]} {
                    set sum [expr {[dict exists $totals $parameter] ? [dict get $totals $parameter] : 0.0}]
                    dict set totals $parameter [expr {$sum + [dict get $parameters $parameter]}]
                }
            }
        }
        set line "$name $drain $gate $source $bulk $model"
        foreach parameter {ad pd as ps w} {
            if {[dict exists $totals $parameter]} { append line [format " %s=%.6g" $parameter [dict get $totals $parameter]] }
        }
        append line " l=$length nf=[dict get $totals nf]"
        lappend lines $line
    }
    return $lines
}

proc merge::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED MERGED \[MOST_FINGERS\]"
        return 2
    }
    lassign $arguments source target most
    if {$most eq ""} { set most 50 }
    if {[catch {
        if {![file exists $source]} { fail "extracted netlist $source does not exist" }
        set channel [open $source r]
        set text [read $channel]
        close $channel
        if {[string first .subckt [string tolower $text]] < 0} { fail "$source holds no subcircuit" }
        set merged [merge $text $most]
    } message]} {
        puts stderr "merge_fingers: $message"
        return 1
    }
    set channel [open $target w]
    puts $channel $merged
    close $channel
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    exit [merge::main $argv]
}
