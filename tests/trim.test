package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

proc trim_case {name} {
    set path [file join $::root tests cases $name]
    lassign [trim::read_gains $path] code points
    return [trim::best_code $code $points]
}

proc trim_error {name} {
    set path [file join $::root tests cases $name]
    if {[catch {trim::read_gains $path} message options]} {
        return [dict get $options -errorcode]
    }
    return "no error"
}

# known answers
test trim-target {a part on the target bow keeps its code} {
    trim_case trim_at_target.txt
} 4
test trim-one-high {one sensitivity above the target moves one code down} {
    trim_case trim_one_step_high.txt
} 3
test trim-two-high {two sensitivities above the target move two codes down} {
    trim_case trim_two_steps_high.txt
} 2
test trim-two-low {two sensitivities below the target move two codes up} {
    trim_case trim_two_steps_low.txt
} 6
test trim-order {the lines may come in any order} {
    trim_case trim_two_steps_high_reversed.txt
} 2
test trim-chord {the chord is interpolated at the middle control voltage} {
    trim_case trim_uneven_spacing.txt
} 4
test trim-clamp-low {a code below 0 is held at 0} {
    trim_case trim_clamp_low.txt
} 0
test trim-clamp-high {a code above 7 is held at 7} {
    trim_case trim_clamp_high.txt
} 7
test trim-measured-code {the move is counted from the code that was measured} {
    trim_case trim_from_code6.txt
} 6
test trim-bow-value {bow of the example file} {
    lassign [trim::read_gains [file join $root tests cases trim_two_steps_high.txt]] code points
    format %.3f [law::bow $points]
} 5.420

# malformed files
foreach {name file} {
    missing        no_such_file.txt
    empty          trim_empty.txt
    comments-only  trim_comments_only.txt
    no-code        trim_no_code.txt
    two-gains      trim_two_gains.txt
    four-gains     trim_four_gains.txt
    non-numeric    trim_non_numeric.txt
    nan            trim_nan.txt
    code-8         trim_code_8.txt
    code-negative  trim_code_negative.txt
    code-fraction  trim_code_fraction.txt
    two-codes      trim_two_codes.txt
    repeated       trim_repeated_vctrl.txt
    volts          trim_volts_not_fraction.txt
    three-columns  trim_three_columns.txt
} {
    test trim-rejects-$name "a $name gains file is refused" [list trim_error $file] {TRIM INPUT}
}

test trim-command-fails {the command exits non-zero on a malformed file} {
    set status [catch {exec tclsh [file join $root scripts trim.tcl] [file join $root tests cases trim_two_gains.txt]} output]
    list $status [string match "*has 2 gains, not 3*" $output]
} {1 1}
test trim-command-prints {the command prints the code} {
    exec tclsh [file join $root scripts trim.tcl] [file join $root tests cases trim_two_steps_low.txt]
} "bow = 2.420\ncode = 6"
