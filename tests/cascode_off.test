package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests known_deck.tcl]
set scratch [file join $root build tests cascode_off]

proc run_bench {name} {
    known_deck::run $::root [file join $::scratch bench_$name] benches/cascode_off.sp \
        [list ../spice/testbed_schematic.spice [file join $::root tests cases deck_cascode_off_$name.spice] \
              ../spice/deck_cascode_off_cells.spice [file join $::root tests cases deck_cascode_off_cells.spice]]
}

# threshold of the stand-in device at the fixture's 0.2 V of source, read on its own
proc threshold {over} {
    set folder [file join $::scratch threshold]
    file mkdir $folder
    set deck [file join $folder threshold.sp]
    set channel [open $deck w]
    puts $channel "threshold of the stand-in cascode\n.model stand_in nmos level=54 version=4.7"
    puts $channel "vd d 0 1\nvs s 0 0.2\nvg g 0 [expr {0.2 + $over}]\nm1 d g s 0 stand_in W=10u L=0.15u"
    puts $channel ".control\nop\nlet vth = @m1\[vth\]\necho \"vth = \$&vth\"\n.endc\n.end"
    close $channel
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp {vth = (\S+)} $log -> value]} { error "no threshold: $log" }
    return $value
}

proc near {value expected} { expr {abs($value - $expected) < 1e-4} }

test cascode-off-first {the worst off cascode is cell 0 at VCTRL_MAX} {
    set figures [run_bench a]
    list [near [dict get $figures off_overdrive_max] [expr {0.30 - [threshold 0.30]}]] \
        [dict exists $figures cascode2_overdrive_v80] [dict exists $figures cascode0_overdrive_v100]
} {1 0 1}
test cascode-off-last {the worst off cascode is cell 1 at VDD} {
    set figures [run_bench b]
    near [dict get $figures off_overdrive_max] [expr {0.35 - [threshold 0.35]}]
} 1
test cascode-off-empty {with every cell on no figure is printed} {
    set figures [run_bench empty]
    set log [known_deck::read_file [file join $::scratch bench_empty run.log]]
    list [dict exists $figures off_overdrive_max] [regexp {no cell was off at VCTRL_MAX or at VDD} $log]
} {0 1}
test cascode-off-missing {a missing testbed fails} -body {
    known_deck::run $root [file join $scratch bench_missing] benches/cascode_off.sp {}
} -returnCodes error -errorCode {KNOWN_DECK RUN} -match glob -result *
