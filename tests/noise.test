package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts noise_figure.tcl]

proc nf_of_log {name} {
    set figures [noise_figure::read_figures [file join $::root tests cases $name]]
    set result {}
    dict for {code value} [noise_figure::figures_db $figures] {
        lappend result $code [format %.2f $value]
    }
    return $result
}

proc nf_error {name} {
    if {[catch {noise_figure::figures_db [noise_figure::read_figures [file join $::root tests cases $name]]} message options]} {
        return [dict get $options -errorcode]
    }
    return "no error"
}

# a bare 50 ohm shunt load: F = 1 + T / 290 K, through ngspice
proc shunt_nf {which expected} {
    set folder [makeDirectory noise_$which]
    set log [file join $folder run.log]
    exec ngspice -b [file join $::root tests cases noise_shunt_$which.sp] > $log 2>@1
    set output [exec tclsh [file join $::root scripts noise_figure.tcl] $log]
    if {![regexp {nf_770_db = (\S+)} $output -> value]} { return "no figure: $output" }
    return [expr {abs($value - $expected) < 0.005 ? "ok" : $value}]
}

test noise-shunt-hot {a 50 ohm shunt at 85 C reads 10 log(1 + 358.15/290)} {
    shunt_nf hot 3.493
} ok
test noise-shunt-cold {a 50 ohm shunt at -30 C reads 10 log(1 + 243.15/290)} {
    shunt_nf cold 2.644
} ok

test noise-codes-a {each code gets its own figure} {
    nf_of_log nf_worst_high_code.log
} {0 3.01 7 6.02}
test noise-codes-b {the same figures with the codes swapped} {
    nf_of_log nf_worst_low_code.log
} {0 6.02 7 3.01}
test noise-worst-a {the worst code is printed as nf_770_db} {
    exec tclsh [file join $root scripts noise_figure.tcl] [file join $root tests cases nf_worst_high_code.log]
} "nf_770_db_code0 = 3.010\nnf_770_db_code7 = 6.021\nnf_770_db = 6.021"
test noise-worst-b {the worst code is found in the other order too} {
    exec tclsh [file join $root scripts noise_figure.tcl] [file join $root tests cases nf_worst_low_code.log]
} "nf_770_db_code0 = 6.021\nnf_770_db_code7 = 3.010\nnf_770_db = 6.021"

foreach {name file} {
    missing       no_such.log
    gain-missing  nf_gain_missing.log
    garbled       nf_garbled.log
    zero-gain     nf_zero_gain.log
    no-noise      nf_no_noise.log
    twice         nf_printed_twice.log
} {
    test noise-rejects-$name "a $name log is refused" [list nf_error $file] {NOISE INPUT}
}
test noise-command-fails {the command exits non-zero on a garbled log} {
    catch {exec tclsh [file join $root scripts noise_figure.tcl] [file join $root tests cases nf_garbled.log]}
} 1

# shares of the output noise power from the noise plot
proc shares_of {name} {
    set result {}
    foreach share [noise_figure::contributions [file join $::root tests cases $name]] {
        lappend result [lindex $share 0] [format %.2f [lindex $share 1]]
    }
    return $result
}
test noise-shares {device totals and resistor body plus head, largest first} {
    shares_of noise_plot.txt
} {xdut.rcoil 36.00 xdut.xa.xm1 30.25 xdut.xb.xr1 25.00}
test noise-shares-order {the same shares from the lines in the other order} {
    shares_of noise_plot_reversed.txt
} {xdut.rcoil 36.00 xdut.xa.xm1 30.25 xdut.xb.xr1 25.00}
foreach {name file} {
    plot-missing   no_such_plot.txt
    plot-garbled   noise_plot_garbled.txt
    plot-no-total  noise_plot_no_total.txt
    plot-stray     noise_plot_stray_line.txt
} {
    test noise-rejects-$name "a $name noise plot is refused" -body {
        noise_figure::contributions [file join $root tests cases $file]
    } -returnCodes error -errorCode {NOISE INPUT} -match glob -result *
}
test noise-command-shares {the command prints the largest shares} {
    exec tclsh [file join $root scripts noise_figure.tcl] [file join $root tests cases nf_worst_high_code.log] [file join $root tests cases noise_plot.txt]
} "noise_share_rcoil = 36.0\nnoise_share_xa_xm1 = 30.2\nnoise_share_xb_xr1 = 25.0\nnf_770_db_code0 = 3.010\nnf_770_db_code7 = 6.021\nnf_770_db = 6.021"
