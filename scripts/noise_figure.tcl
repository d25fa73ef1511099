#!/usr/bin/env tclsh
# usage: noise_figure.tcl LOG [CONTRIBUTIONS]
#
# Reads the lines that the noise bench prints for each trim code K:
#   noise_out_codeK = output noise density with a noiseless source (V^2/Hz)
#   source_gain_codeK = |V(OUTP)-V(OUTN)| over the source EMF
# and source_ohms, and prints the IEEE noise figure of each code, with the
# source at 290 K, and the worst of them as nf_770_db. CONTRIBUTIONS is the
# noise plot that ngspice printed (densities in V/rtHz) at the code named by
# the log's noise_plot_code line. Its five largest devices are printed as
# shares of the output noise power, and each block's part of F - 1 as
# f_share_BLOCK; the run fails unless the block shares add up to F - 1.

namespace eval noise_figure {
    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0
    variable share_tolerance 0.01

    # the first block whose pattern matches takes the device. A pattern
    # without * names one device, which must be in the noise plot wherever
    # its parent instance is; an extracted core has no such instances, and
    # its devices all fall to the core
    variable blocks {
        termination  {xdut.xtermination.*}
        ladder       {xdut.xcore.xladder.*}
        cell0_input  {xdut.xcore.xcells.xm_in0}
        cell1_input  {xdut.xcore.xcells.xm_in1}
        loads        {xdut.xcore.xcells.xr_l xdut.xbuffer.xrlp xdut.xbuffer.xrln}
        cells_other  {xdut.xcore.xcells.*}
        cascode_bias {xdut.xcascode.*}
        steering     {xdut.xcore.xsteering.*}
        core         {xdut.xcore.*}
        buffer       {xdut.xbuffer.*}
        coil         {xdut.rcoil}
        rest         {*}
    }

    # parts of a MOS that ngspice prints beside the device's total
    variable mos_terms {id 1overf igs igd igb rs rd rg rbps rbpd rbpb rbdb rbsb}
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
        if {[regexp {^\s*(noise_out_code\d+|source_gain_code\d+|source_ohms|noise_plot_code)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                fail "$path: $name has the value '$value'"
            }
            if {[dict exists $figures $name]} { fail "$path: $name is printed twice" }
            dict set figures $name [expr {double($value)}]
        }
    }
    return $figures
}

# output noise density of the source resistor at 290 K
proc noise_figure::source_noise {gain ohms} {
    variable boltzmann
    variable reference_kelvin
    if {$gain <= 0.0} { fail "source gain $gain is not positive" }
    if {$ohms <= 0.0} { fail "source resistance $ohms is not positive" }
    return [expr {4.0 * $boltzmann * $reference_kelvin * $ohms * $gain * $gain}]
}

proc noise_figure::factor {noise_out gain ohms} {
    set source [source_noise $gain $ohms]
    if {$noise_out < 0.0} { fail "output noise $noise_out is negative" }
    return [expr {1.0 + $noise_out / $source}]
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

# output noise power of every device in a noise plot, and the plot's total
proc noise_figure::read_plot {path} {
    variable mos_terms
    if {![file exists $path]} { fail "noise plot $path does not exist" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set total {}
    set devices [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} { fail "$path: cannot read '$line'" }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$path: $name has the value '$value'"
        }
        set power [expr {double($value) * double($value)}]
        set parts [split $name .]
        set last [lindex $parts end]
        if {$name eq "onoise_spectrum"} {
            set total $power
            continue
        }
        if {[lindex $parts 0] eq "onoise" && [lindex $parts 1] eq "m"} {
            if {$last in $mos_terms} { continue }
            set device [join [lrange $parts 2 end-1] .]
        } elseif {[lindex $parts 0] eq "onoise_r"} {
            # a kit resistor has a body and a head line, a plain one a line of its own
            if {[regexp {_(thermal|1overf)$} $last]} { continue }
            set device [join [expr {$last in {rbody rhead} ? [lrange $parts 1 end-1] : [lrange $parts 1 end]}] .]
        } elseif {[string match onoise* $name]} {
            fail "$path: unknown noise source '$name'"
        } else {
            continue
        }
        if {$device eq ""} { fail "$path: no device in '$name'" }
        if {![dict exists $devices $device]} { dict set devices $device 0.0 }
        dict set devices $device [expr {[dict get $devices $device] + $power}]
    }
    if {$total eq "" || $total <= 0.0} { fail "$path has no onoise_spectrum" }
    if {[dict size $devices] == 0} { fail "$path lists no device" }
    return [list $total $devices]
}

# share of the output noise power per device, largest first
proc noise_figure::contributions {path} {
    lassign [read_plot $path] total devices
    set shares {}
    dict for {device power} $devices {
        lappend shares [list $device [expr {100.0 * $power / $total}]]
    }
    return [lsort -real -decreasing -index 1 $shares]
}

# each block's part of F - 1, in the order of the blocks
proc noise_figure::block_shares {devices source_noise} {
    variable blocks
    if {$source_noise <= 0.0} { fail "source noise $source_noise is not positive" }
    set sums [dict create]
    dict for {block patterns} $blocks {
        dict set sums $block 0.0
        foreach pattern $patterns {
            if {[string first * $pattern] < 0 && ![dict exists $devices $pattern]} {
                set parent [string range $pattern 0 [string last . $pattern]]
                if {[llength [dict keys $devices $parent*]] > 0} {
                    fail "no device $pattern in the noise plot"
                }
            }
        }
    }
    dict for {device power} $devices {
        set owner {}
        dict for {block patterns} $blocks {
            foreach pattern $patterns {
                if {[string match $pattern $device]} {
                    set owner $block
                    break
                }
            }
            if {$owner ne ""} { break }
        }
        dict set sums $owner [expr {[dict get $sums $owner] + $power / $source_noise}]
    }
    return $sums
}

# F - 1 of the plotted code against the sum of the block shares
proc noise_figure::check_shares {shares excess} {
    variable share_tolerance
    set sum 0.0
    dict for {block share} $shares { set sum [expr {$sum + $share}] }
    if {$excess <= 0.0 || abs($sum - $excess) > $share_tolerance * $excess} {
        fail [format "block shares add up to %.5g, F - 1 is %.5g" $sum $excess]
    }
    return $sum
}

# block shares of the plotted code, checked against its F - 1
proc noise_figure::plotted_shares {figures path} {
    if {![dict exists $figures noise_plot_code]} { fail "no noise_plot_code line" }
    set value [dict get $figures noise_plot_code]
    if {$value != round($value)} { fail "noise_plot_code $value is not a code" }
    set code [expr {int($value)}]
    if {![dict exists $figures noise_out_code$code] || ![dict exists $figures source_gain_code$code]} {
        fail "no noise figure for the plotted code $code"
    }
    set source [source_noise [dict get $figures source_gain_code$code] [dict get $figures source_ohms]]
    set excess [expr {[dict get $figures noise_out_code$code] / $source}]
    lassign [read_plot $path] total devices
    set shares [block_shares $devices $source]
    check_shares $shares $excess
    return [list $code [expr {1.0 + $excess}] $shares [contributions $path]]
}

proc noise_figure::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: noise_figure.tcl LOG \[CONTRIBUTIONS\]"
        return 2
    }
    if {[catch {
        set figures [read_figures [lindex $arguments 0]]
        set result [figures_db $figures]
        if {[llength $arguments] == 2} {
            set plotted [plotted_shares $figures [lindex $arguments 1]]
        }
    } message]} {
        puts stderr "noise_figure: $message"
        return 1
    }
    if {[info exists plotted]} {
        lassign $plotted code noise_factor shares devices
        foreach share [lrange $devices 0 4] {
            lassign $share device percent
            regsub {^xdut\.} $device {} device
            puts [format "noise_share_%s = %.1f" [string map {. _} $device] $percent]
        }
        puts [format "noise_factor_code%s = %.5f" $code $noise_factor]
        dict for {block share} $shares {
            puts [format "f_share_%s = %.5f" $block $share]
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
