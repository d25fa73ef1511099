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
test noise-command-shares {the command prints the largest shares, F of the plotted code and each block's part of F - 1} {
    exec tclsh [file join $root scripts noise_figure.tcl] [file join $root tests cases nf_blocks.log] [file join $root tests cases noise_plot_blocks.txt]
} [join {
    "noise_share_xcore_xcells_xm_in0 = 35.3"
    "noise_share_xtermination_xr1 = 23.5"
    "noise_share_xcore_xcells_xm_in1 = 11.8"
    "noise_share_rcoil = 8.8"
    "noise_share_xcore_xcells_xm_cas0 = 3.5"
    "noise_factor_code4 = 2.70000"
    "f_share_termination = 0.40000"
    "f_share_ladder = 0.00000"
    "f_share_cell0_input = 0.60000"
    "f_share_cell1_input = 0.20000"
    "f_share_loads = 0.07000"
    "f_share_cells_other = 0.10000"
    "f_share_cascode_bias = 0.02000"
    "f_share_steering = 0.03000"
    "f_share_core = 0.00000"
    "f_share_buffer = 0.08000"
    "f_share_coil = 0.15000"
    "f_share_rest = 0.05000"
    "nf_770_db_code0 = 5.315"
    "nf_770_db_code4 = 4.314"
    "nf_770_db = 5.315"
} \n]

# block shares: the plotted code is code 4 while code 0 is the worst
proc block_shares_of {log plot} {
    set figures [noise_figure::read_figures [file join $::root tests cases $log]]
    lassign [noise_figure::plotted_shares $figures [file join $::root tests cases $plot]] code noise_factor shares
    set result [list $code [format %.4f $noise_factor]]
    dict for {block share} $shares { lappend result $block [format %.4f $share] }
    return $result
}
test noise-blocks {each device goes to its block, MOS and resistor parts counted once} {
    block_shares_of nf_blocks.log noise_plot_blocks.txt
} {4 2.7000 termination 0.4000 ladder 0.0000 cell0_input 0.6000 cell1_input 0.2000 loads 0.0700 cells_other 0.1000 cascode_bias 0.0200 steering 0.0300 core 0.0000 buffer 0.0800 coil 0.1500 rest 0.0500}
test noise-blocks-extracted {an extracted core has renumbered devices, which all fall to the core} {
    block_shares_of nf_blocks.log noise_plot_blocks_extracted.txt
} {4 2.7000 termination 0.4000 ladder 0.0000 cell0_input 0.0000 cell1_input 0.0000 loads 0.0200 cells_other 0.0000 cascode_bias 0.0200 steering 0.0000 core 0.9800 buffer 0.0800 coil 0.1500 rest 0.0500}
test noise-blocks-within-tolerance {shares 0.5 % below F - 1 are accepted} {
    lindex [block_shares_of nf_blocks_near.log noise_plot_blocks.txt] 0
} 4
foreach {name log plot message} {
    sum-low        nf_blocks.log              noise_plot_blocks_short.txt     {block shares add up to 1.68, F - 1 is 1.7}
    sum-high-log   nf_blocks_far.log          noise_plot_blocks.txt           {block shares add up to 1.7, F - 1 is 1.7255}
    no-cell0       nf_blocks.log              noise_plot_blocks_no_cell0.txt  {no device xdut.xcore.xcells.xm_in0 in the noise plot}
    unknown-source nf_blocks.log              noise_plot_blocks_diode.txt     {*unknown noise source 'onoise.d.xdut.xesd.d1'}
    plot-code      nf_blocks_plot_code7.log   noise_plot_blocks.txt           {no noise figure for the plotted code 7}
    no-plot-code   nf_blocks_no_plot_code.log noise_plot_blocks.txt           {no noise_plot_code line}
    plot-missing   nf_blocks.log              no_such_plot.txt                {noise plot * does not exist}
    plot-garbled   nf_blocks.log              noise_plot_garbled.txt          {*onoise_spectrum has the value 'abc'}
} {
    test noise-blocks-rejects-$name "block shares fail on $name" -body {
        block_shares_of $log $plot
    } -returnCodes error -errorCode {NOISE INPUT} -match glob -result $message
}
test noise-command-fails-on-shares {the command exits non-zero when the shares miss F - 1} {
    set status [catch {exec tclsh [file join $root scripts noise_figure.tcl] [file join $root tests cases nf_blocks.log] [file join $root tests cases noise_plot_blocks_short.txt]} output]
    list $status [string match "*block shares add up to 1.68, F - 1 is 1.7*" $output]
} {1 1}
test noise-command-needs-plot-code {a noise plot without the log's noise_plot_code line fails the command} {
    catch {exec tclsh [file join $root scripts noise_figure.tcl] [file join $root tests cases nf_worst_high_code.log] [file join $root tests cases noise_plot.txt]}
} 1
