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
    trim::best_code 4 {{0.50 14.00} {0.55 7.50} {0.70 -12.00}}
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
} 0.356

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

# outside what the tester can measure, each refused for its own reason
foreach {name file message} {
    off-tester-vctrl  trim_vctrl_off_tester.txt    {*:4: VCTRL 0.75 is not one of the tester's points 0.50, 0.60, 0.70}
    uneven-spacing    trim_uneven_spacing.txt      {*:3: VCTRL 0.55 is not one of the tester's points 0.50, 0.60, 0.70}
    rising-law        trim_rising_law.txt          {*the gain does not fall as VCTRL rises*}
    gain-1e308        trim_gain_1e308.txt          {*:2: gain 1e308 dB is outside -60 to 40 dB}
    gain-below-range  trim_gain_below_range.txt    {*:4: gain -61.00 dB is outside -60 to 40 dB}
    code-hex          trim_code_hex.txt            {*:1: code '0x4' is not a plain decimal integer}
    code-point        trim_code_decimal_point.txt  {*:1: code '4.0' is not a plain decimal integer}
    code-plus         trim_code_plus.txt           {*:1: code '+4' is not a plain decimal integer}
    code-exponent     trim_code_exponent.txt       {*:1: code '1e0' is not a plain decimal integer}
} {
    test trim-refuses-$name "a gains file with $name is refused with its reason" \
        -body [list trim::read_gains [file join $root tests cases $file]] \
        -returnCodes error -errorCode {TRIM INPUT} -match glob -result $message
}
test trim-falling-law-kept {a law that falls at every step is kept, whatever its bow} {
    lindex [trim::read_gains [file join $root tests cases trim_clamp_high.txt]] 1
} {{0.5 14.0} {0.6 -10.0} {0.7 -12.0}}

test trim-command-fails {the command exits non-zero on a malformed file} {
    set status [catch {exec tclsh [file join $root scripts trim.tcl] [file join $root tests cases trim_two_gains.txt]} output]
    list $status [string match "*has 2 gains, not 3*" $output]
} {1 1}
test trim-command-refuses-gain {the command exits non-zero on a gain of 1e308 dB} {
    set status [catch {exec tclsh [file join $root scripts trim.tcl] [file join $root tests cases trim_gain_1e308.txt]} output]
    list $status [string match "*gain 1e308 dB is outside -60 to 40 dB*" $output]
} {1 1}
test trim-command-prints {the command prints the code} {
    exec tclsh [file join $root scripts trim.tcl] [file join $root tests cases trim_two_steps_low.txt]
} "bow = -0.356\ncode = 6"
