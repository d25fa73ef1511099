#!/usr/bin/env tclsh
# usage: noise_figure.tcl LOG [CONTRIBUTIONS]
#
# Reads the lines that the noise bench prints for each trim code K:
#   noise_out_codeK = output noise density with a noiseless source (V^2/Hz)
#   source_gain_codeK = |V(OUTP)-V(OUTN)| over the source EMF
# and source_ohms, and prints the IEEE noise figure of each code, with the
# source at 290 K, and the worst of them as nf_770_db. CONTRIBUTIONS is the
# noise plot that ngspice printed (densities in V/rtHz); its five largest
# devices are printed as shares of the output noise power.

namespace eval noise_figure {
    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0
}

proc noise_figure::fail {message} {
    return -code error -errorcode {NOISE INPUT} $message
}

proc noise_figure::read_figures {path} {
    if {![file exists $path]} { fail "log $path does not exist" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(noise_out_code\d+|source_gain_code\d+|source_ohms)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                fail "$path: $name has the value '$value'"
            }
            if {[dict exists $figures $name]} { fail "$path: $name is printed twice" }
            dict set figures $name [expr {double($value)}]
        }
    }
    return $figures
}

proc noise_figure::factor {noise_out gain ohms} {
    variable boltzmann
    variable reference_kelvin
    if {$gain <= 0.0} { fail "source gain $gain is not positive" }
    if {$ohms <= 0.0} { fail "source resistance $ohms is not positive" }
    if {$noise_out < 0.0} { fail "output noise $noise_out is negative" }
    set source_noise [expr {4.0 * $boltzmann * $reference_kelvin * $ohms * $gain * $gain}]
    return [expr {1.0 + $noise_out / $source_noise}]
}

# noise figure in dB of every code found, as a dict code -> dB
proc noise_figure::figures_db {figures} {
    if {![dict exists $figures source_ohms]} { fail "no source_ohms line" }
    set ohms [dict get $figures source_ohms]
    set result [dict create]
    foreach name [lsort [dict keys $figures noise_out_code*]] {
        set code [string range $name [string length noise_out_code] end]
        if {![dict exists $figures source_gain_code$code]} { fail "no source_gain_code$code line" }
        set noise_factor [factor [dict get $figures $name] [dict get $figures source_gain_code$code] $ohms]
        dict set result $code [expr {10.0 * log10($noise_factor)}]
    }
    if {[dict size $result] == 0} { fail "no noise_out_code lines" }
    foreach name [dict keys $figures source_gain_code*] {
        set code [string range $name [string length source_gain_code] end]
        if {![dict exists $result $code]} { fail "no noise_out_code$code line" }
    }
    return $result
}

# share of the output noise power per device, largest first
proc noise_figure::contributions {path} {
    if {![file exists $path]} { fail "noise plot $path does not exist" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set total {}
    set devices [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} { fail "$path: cannot read '$line'" }
        if {![string is double -strict $value]} { fail "$path: $name has the value '$value'" }
        set power [expr {double($value) * double($value)}]
        set parts [split $name .]
        if {$name eq "onoise_spectrum"} {
            set total $power
        } else {
            # a MOS total is its own line; a kit resistor has a body and a head line
            set key {}
            if {[lindex $parts 0] eq "onoise" && [lindex $parts 1] eq "m" && [string match msky130* [lindex $parts end]]} {
                set key [join [lrange $parts 2 end-1] .]
            } elseif {[lindex $parts 0] eq "onoise_r" && ![string match *_thermal $name]} {
                set key [join [expr {[lindex $parts end] in {rbody rhead} ? [lrange $parts 1 end-1] : [lrange $parts 1 end]}] .]
            }
            if {$key ne ""} {
                if {![dict exists $devices $key]} { dict set devices $key 0.0 }
                dict set devices $key [expr {[dict get $devices $key] + $power}]
            }
        }
    }
    if {$total eq "" || $total <= 0.0} { fail "$path has no onoise_spectrum" }
    if {[dict size $devices] == 0} { fail "$path lists no device" }
    set shares {}
    dict for {device power} $devices {
        lappend shares [list $device [expr {100.0 * $power / $total}]]
    }
    return [lsort -real -decreasing -index 1 $shares]
}

proc noise_figure::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: noise_figure.tcl LOG \[CONTRIBUTIONS\]"
        return 2
    }
    if {[catch {figures_db [read_figures [lindex $arguments 0]]} result]} {
        puts stderr "noise_figure: $result"
        return 1
    }
    if {[llength $arguments] == 2} {
        if {[catch {contributions [lindex $arguments 1]} shares]} {
            puts stderr "noise_figure: $shares"
            return 1
        }
        foreach share [lrange $shares 0 4] {
            lassign $share device percent
            regsub {^xdut\.} $device {} device
            puts [format "noise_share_%s = %.1f" [string map {. _} $device] $percent]
        }
    }
    set worst -1e9
    dict for {code value} $result {
        puts [format "nf_770_db_code%s = %.3f" $code $value]
        if {$value > $worst} { set worst $value }
    }
    puts [format "nf_770_db = %.3f" $worst]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [noise_figure::main $argv]
}
