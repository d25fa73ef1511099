#!/usr/bin/env tclsh
# runs every tests/*.test file and closes with the project's summary line

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
::tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1
if {[llength $argv] > 0} {
    set files $argv
} else {
    set files [lsort [glob -directory $here *.test]]
}
foreach test_file $files {
    source $test_file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
::tcltest::cleanupTests 1
if {$skipped > 0} {
    puts "tests skipped: $skipped"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
