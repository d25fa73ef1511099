package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts merge_fingers.tcl]

proc merged_case {name {most 50}} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return [merge::merge $text $most]
}

proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(X\d+|C\d+)} $line]} { lappend found $line }
    }
    return $found
}

# known answers
test merge-parallel {three parallel fingers, one reversed, become one device of summed width} {
    lsearch -inline [devices [merged_case merge_three_fingers.spice]] {X0 *}
} {X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.87 as=5.8 ps=41.16 w=30 l=0.5 nf=3}
test merge-other-gate {a device on other nets stays apart, and other lines stay as they are} {
    lsort [lsearch -all -inline -not [devices [merged_case merge_three_fingers.spice]] {X0 *}]
} {{C0 A VSS 1.5f} {X3 A B B VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5 nf=1} {X4 A VSS VSS sky130_fd_pr__res_high_po_5p73 l=3.75}}
test merge-chunks {at most two fingers a device gives one of two and one of one} {
    set result {}
    foreach line [devices [merged_case merge_three_fingers.spice 2]] {
        if {[regexp {G B VSS.* w=(\S+) .* nf=(\d+)} $line -> width fingers]} { lappend result $width $fingers }
    }
    set result
} {20 2 10 1}

# refused inputs
test merge-garbled {a parameter that is no number is refused} {
    catch {merged_case merge_garbled.spice} message options
    list [dict get $options -errorcode] $message
} {{MERGE INPUT} {pd is 'ten' in 'X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=ten w=10 l=0.5'}}
test merge-no-ends {a subcircuit without .ends is refused} {
    catch {merged_case merge_no_ends.spice} message options
    dict get $options -errorcode
} {MERGE INPUT}
test merge-missing-file {the command fails on a missing netlist} {
    list [catch {exec tclsh [file join $root scripts merge_fingers.tcl] [file join $root tests cases no_such.spice] [file join [temporaryDirectory] out.spice]} message] [string match *does\ not\ exist* $message]
} {1 1}
test merge-bad-count {a count of fingers that is no positive integer is refused} {
    catch {merged_case merge_three_fingers.spice 0} message options
    dict get $options -errorcode
} {MERGE INPUT}
test merge-suffixes {numbers with scale suffixes are read at their value} {
    lsearch -inline [devices [merged_case merge_suffixes.spice]] {X0 *}
} {X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=713.4 ps=5062.68 w=20 l=0.5 nf=2}
