package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 trim_bench.test
source [file join $root scripts law.tcl]
# load the procedures alone, without running the bench
set script [read [open [file join $root scripts trim_bench.tcl]]]
eval [string range $script 0 [string first "if \{\[catch \{trim_bench::main\}" $script]-1]

proc read_case {name count} {
    trim_bench::read_log [file join $::root tests cases trim_bench $name] $count
}

test trim-bench-log {threshold and gains are read in order} {
    read_case good.log 3
} {0.4321 {{0.5 14.5} {0.6 1.75} {0.7 -12.0}}}
foreach {name file} {
    no-threshold  no_threshold.log
    short         short.log
    nan           nan_gain.log
    error-line    ngspice_error.log
    empty-gain    empty_gain.log
    missing       no_such.log
} {
    test trim-bench-rejects-$name "a $name log fails the bench" -body [list read_case $file 3] \
        -returnCodes error -match glob -result {trim bench: *}
}
test trim-bench-law-error {law error of the read gains} {
    format %.3f [trim_bench::law_error [lindex [read_case good.log 3] 1]]
} 0.333

# made_worse: the held code against code 4, in both orders
proc error_of {name} {
    trim_bench::law_error [lindex [read_case $name 3] 1]
}
test trim-bench-bowed-error {law error of the bowed case} {
    format %.3f [error_of bowed.log]
} 1.833
test trim-bench-made-worse {a held code with the bowed law is worse than code 4 with the good one} {
    trim_bench::made_worse [error_of bowed.log] [error_of good.log]
} 1
test trim-bench-made-better {a held code with the good law is not worse than code 4 with the bowed one} {
    trim_bench::made_worse [error_of good.log] [error_of bowed.log]
} 0
test trim-bench-same-code {the same law is not worse} {
    trim_bench::made_worse [error_of good.log] [error_of good.log]
} 0
test trim-bench-printed-digit {errors equal to the printed digit are not worse} {
    trim_bench::made_worse 2.9261 2.9259
} 0
