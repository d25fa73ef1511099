package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_bench.tcl]

set model_scratch [file join $root build tests model]
file mkdir $model_scratch
set model_sources {}
foreach name {noon_params.sv steering.sv gain_cell.sv ladder.sv buffer.sv noon_ladder_model.sv model_tb.sv} {
    lappend model_sources [file join $root model $name]
}

proc case_path {name} { return [file join $::root tests cases $name] }

proc fit_error {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [dict get $options -errorcode]
    }
    return "no error"
}

# builds the testbench from the given sources and runs it; returns exit status and output
proc testbench {sources arguments} {
    set image [file join $::model_scratch tb[incr ::testbench_count].vvp]
    exec iverilog -g2012 -o $image {*}$sources
    set status [catch {exec vvp -n $image {*}$arguments 2>@1} output]
    return [list $status $output]
}

proc closing {output} {
    set lines [split [string trim $output] \n]
    foreach line [lreverse $lines] {
        if {[regexp {^(\d+) passed, (\d+) failed$} $line -> passed failed]} { return [list $passed $failed] }
    }
    return none
}

# the model's own testbench
test model-tb-law {code steps and the falling law, on the hand-written parameters} {
    lassign [testbench $model_sources [list +params=[case_path model_params.txt]]] status output
    list $status [closing $output]
} {0 {11 0}}
test model-tb-slope {VCTRL steps move the gain by a single pair's slope, both ways} {
    lassign [testbench $model_sources [list +params=[case_path model_params_single_pair.txt] +mode=slope]] status output
    list $status [closing $output]
} {0 {5 0}}
# deliberate test bugs: each is applied to a copy of one model file, never to the model
proc mutated {file from to} {
    set folder [file join $::model_scratch mutant[incr ::mutant_count]]
    file mkdir $folder
    set sources {}
    foreach path $::model_sources {
        set copy [file join $folder [file tail $path]]
        set text [tcltest::viewFile $path]
        if {[file tail $path] eq $file} {
            if {[string first $from $text] < 0} { error "no '$from' in $file" }
            set text [string map [list $from $to] $text]
        }
        set channel [open $copy w]
        puts -nonewline $channel $text
        close $channel
        lappend sources $copy
    }
    return $sources
}

test model-tb-catches-wide-pair {a pair twice as wide fails the slope check} {
    set sources [mutated steering.sv {(vctrl - head_a_vr) / head_a_w} {(vctrl - head_a_vr) / (2.0 * head_a_w)}]
    lassign [testbench $sources [list +params=[case_path model_params_single_pair.txt] +mode=slope]] status output
    list $status [closing $output]
} {1 {3 2}}
test model-tb-catches-trim-sign {a trim that moves pair 2 the wrong way fails the code checks} {
    set sources [mutated steering.sv {pair2_step * (code - 4.0)} {pair2_step * (4.0 - code)}]
    lassign [testbench $sources [list +params=[case_path model_params.txt]]] status output
    list $status [closing $output]
} {1 {8 3}}
test model-tb-catches-unknown {an unknown output fails} {
    set sources [mutated noon_ladder_model.sv {ready = loaded && } {ready = 1'bx & }]
    lassign [testbench $sources [list +params=[case_path model_params.txt]]] status output
    list $status [lindex [closing $output] 0]
} {1 4}

# parameter files
foreach {name file message} {
    missing   no_such_file.txt              {cannot open parameter file}
    garbled   model_params_garbled.txt      {garbled line}
    word      model_params_word.txt         {garbled line}
    absent    model_params_no_buffer.txt    {buffer_re missing}
    twice     model_params_twice.txt        {given twice}
} {
    test model-params-$name "a $name parameter file stops the model" {
        lassign [testbench $model_sources [list +params=[case_path $file]]] status output
        list $status [string match "*$message*" $output]
    } {1 1}
}
test model-params-none {no parameter file named stops the model} {
    lassign [testbench $model_sources {}] status output
    list $status [string match "*no +params=FILE given*" $output]
} {1 1}

# fits
proc logistic_points {vr width} {
    set xs {}; set shares {}
    for {set i 0} {$i <= 48} {incr i} {
        set x [expr {0.36 + 0.01 * $i}]
        lappend xs $x
        lappend shares [model_fit::logistic [expr {($x - $vr) / $width}]]
    }
    return [list $xs $shares]
}
test fit-pair {a logistic pair gives back its switch point and width} {
    lassign [model_fit::pair {*}[logistic_points 0.55 0.03]] vr width
    list [format %.4f $vr] [format %.4f $width]
} {0.5500 0.0300}
test fit-pair-falling {a share that falls with the control is refused} {
    lassign [logistic_points 0.55 0.03] xs shares
    fit_error {model_fit::pair $xs [lmap s $shares {expr {1.0 - $s}}]}
} {MODEL INPUT}
test fit-pair-no-transition {a pair with no points inside its transition is refused} {
    lassign [logistic_points 1.5 0.03] xs shares
    fit_error {model_fit::pair $xs $shares}
} {MODEL INPUT}
test fit-pair-garbled {a word among the shares is refused} {
    lassign [logistic_points 0.55 0.03] xs shares
    fit_error {model_fit::pair $xs [lreplace $shares 10 10 abc]}
} {MODEL INPUT}
test fit-head {two head pairs give back the law they make} {
    set xs {}; set shares {}
    for {set i 0} {$i <= 48} {incr i} {
        set x [expr {0.36 + 0.01 * $i}]
        lappend xs $x
        lappend shares [expr {[model_fit::logistic [expr {($x - 0.42) / 0.02}]] * [model_fit::logistic [expr {($x - 0.45) / 0.025}]]}]
    }
    lassign [model_fit::head $xs $shares] a wa b wb
    set worst 0.0
    foreach x $xs share $shares {
        if {$share < 0.01 || $share > 0.998} { continue }
        set fitted [expr {[model_fit::logistic [expr {($x - $a) / $wa}]] * [model_fit::logistic [expr {($x - $b) / $wb}]]}]
        set worst [expr {max($worst, abs([model_fit::logit $fitted] - [model_fit::logit $share]))}]
    }
    expr {$worst < 0.02}
} 1
test fit-boost {a boost of 5 % above an offset gives back both} {
    set xs {}; set excess {}
    for {set i 0} {$i <= 20} {incr i} {
        set x [expr {0.36 + 0.01 * $i}]
        lappend xs $x
        lappend excess [expr {0.01 + 0.05 * (1.0 - [model_fit::logistic [expr {($x - 0.45) / 0.016}]])}]
    }
    lmap value [model_fit::boost $xs $excess] {format %.3f $value}
} {0.050 0.450 0.016 0.010}
test fit-cell {a cell gives back its gain shape} {
    set currents {0.5 2 5 12 25 50 80 110}
    set gains {}
    foreach current $currents {
        lassign [model_fit::cell_shape $current 60.0 0.4 0.9 0.002] re im
        # scale 0.17 at -46 degrees
        set c [expr {0.17 * cos(-46.0 * acos(-1) / 180.0)}]
        set s [expr {0.17 * sin(-46.0 * acos(-1) / 180.0)}]
        lappend gains [list [expr {$c * $re - $s * $im}] [expr {$c * $im + $s * $re}]]
    }
    lassign [model_fit::cell $currents $gains] scale phase ispec feed pole soften residual
    list [expr {abs($scale / 0.17 - 1) < 0.02}] [expr {abs($phase + 46.0) < 1.0}] [expr {$residual < 0.01}]
} {1 1 1}
test fit-cell-zero-current {a point at zero current is refused} {
    fit_error {model_fit::cell {0 2 5 12 25} {{1 0} {1 0} {1 0} {1 0} {1 0}}}
} {MODEL INPUT}

# the bench's own readings
test bench-records {numbers after a key, one list a line} {
    model_bench::records "steering = 4 0.40 106.5 3.5 0.05 0.04\nother = 1\nsteering = 4 0.41 102.6 7.1 0.09 0.04\n" steering 6
} {{4 0.40 106.5 3.5 0.05 0.04} {4 0.41 102.6 7.1 0.09 0.04}}
test bench-records-short {a line with a value missing is refused} {
    fit_error {model_bench::records "steering = 4 0.40 106.5 3.5 0.05\n" steering 6}
} {MODEL INPUT}
test bench-records-garbled {a line with a word is refused} {
    fit_error {model_bench::records "tap = 0 0.95 abc\n" tap 3}
} {MODEL INPUT}
test bench-records-none {a key never printed is refused} {
    fit_error {model_bench::records "tap = 0 0.95 0.01\n" emf 2}
} {MODEL INPUT}

proc law_rows {gains} {
    set rows {}
    foreach gain $gains step {40 42.5 45 47.5 50 52.5 55 57.5 60 62.5 65 67.5 70 72.5 75 77.5 80} {
        lappend rows [list 4 $step $gain]
    }
    return $rows
}
proc model_law {gains} {
    set model [dict create]
    foreach gain $gains step {40 42.5 45 47.5 50 52.5 55 57.5 60 62.5 65 67.5 70 72.5 75 77.5 80} {
        dict set model 4 [format %.3f [expr {$step / 100.0}]] $gain
    }
    return $model
}
set flat [lrepeat 17 0.0]
test bench-compare-above {the model 1.5 dB above the transistors at one point} {
    lindex [model_bench::compare [law_rows $flat] [model_law [lreplace $flat 5 5 1.5]] 1] 0
} 1.5
test bench-compare-below {the model 1.5 dB below at one point and 0.7 dB above at another} {
    lindex [model_bench::compare [law_rows $flat] [model_law [lreplace [lreplace $flat 5 5 -1.5] 9 9 0.7]] 1] 0
} 1.5
test bench-compare-order {the larger difference wins in either order} {
    lindex [model_bench::compare [law_rows $flat] [model_law [lreplace [lreplace $flat 5 5 0.7] 9 9 -1.5]] 1] 0
} 1.5
test bench-compare-missing-point {a transistor point the model lacks is refused} {
    set rows [law_rows $flat]
    lappend rows {4 82.5 0.0}
    fit_error {model_bench::compare $rows [model_law $flat] 1}
} {MODEL INPUT}
test bench-compare-count {a sweep with a step missing is refused} {
    fit_error {model_bench::compare [lrange [law_rows $flat] 0 15] [model_law $flat] 1}
} {MODEL INPUT}

# the bench's fits on block sweeps made from the model's own equations
proc steering_rows {parameters} {
    set rows {}
    foreach code {4 0 1 2 3 5 6 7} {
        set points [expr {$code == 4 ? 49 : 11}]
        set first [expr {$code == 4 ? 0.36 : 0.46}]
        set step [expr {$code == 4 ? 0.01 : 0.02}]
        for {set i 0} {$i < $points} {incr i} {
            set x [expr {$first + $step * $i}]
            set logistic model_fit::logistic
            set head [expr {[$logistic [expr {($x - [dict get $parameters a]) / [dict get $parameters wa]}]] \
                * [$logistic [expr {($x - [dict get $parameters b]) / [dict get $parameters wb]}]]}]
            set second [$logistic [expr {($x - [dict get $parameters vr2] - 0.003 * ($code - 4)) / [dict get $parameters w2]}]]
            set third [$logistic [expr {($x - [dict get $parameters vr3]) / [dict get $parameters w3]}]]
            set kick [expr {0.05 * (1.0 - [$logistic [expr {($x - 0.45) / 0.016}]])}]
            lappend rows [list $code $x [expr {100.0 * (1.0 - $head + $kick)}] [expr {100.0 * $head * (1.0 - $second)}] \
                [expr {100.0 * $head * $second * (1.0 - $third)}] [expr {100.0 * $head * $second * $third}]]
        }
    }
    return $rows
}
test bench-fit-steering {the steering fit gives back the pairs, the trim step and the boost} {
    set truth {a 0.42 wa 0.02 b 0.45 wb 0.025 vr2 0.55 w2 0.035 vr3 0.66 w3 0.04}
    set fitted [lindex [model_bench::fit_steering [steering_rows $truth] {}] 0]
    list [format %.3f [dict get $fitted pair2_vr_code4]] [format %.4f [dict get $fitted pair2_trim_step]] \
        [format %.3f [dict get $fitted pair2_w]] [format %.3f [dict get $fitted pair3_vr]] [format %.3f [dict get $fitted pair3_w]] \
        [format %.3f [dict get $fitted boost]] [format %.3f [dict get $fitted boost_vr]] [format %.1f [dict get $fitted steering_full_ua]]
} {0.550 0.0030 0.035 0.660 0.040 0.050 0.450 100.0}
test bench-fit-steering-code-missing {a sweep without one of the codes is refused} {
    set rows [lsearch -all -inline -not -index 0 [steering_rows {a 0.42 wa 0.02 b 0.45 wb 0.025 vr2 0.55 w2 0.035 vr3 0.66 w3 0.04}] 6]
    fit_error {model_bench::fit_steering $rows {}}
} {MODEL INPUT}

set cell_truth {cell0_scale 0.17 cell0_phase_deg -46 cell0_ispec_ua 100 cell0_feed_ua 0.4 cell0_pole_ua 0.9
    cell0_soften_per_ua 0.001 cell0_off_re 0.001 cell0_off_im 0.002
    cell1_scale 0.18 cell1_phase_deg -46 cell1_ispec_ua 50 cell1_feed_ua 0.4 cell1_pole_ua 0.9
    cell1_soften_per_ua 0.002 cell1_off_re 0.001 cell1_off_im 0.002
    holdoff0_engage 0.25 holdoff0_block 0.025 holdoff0_gain 16.0
    holdoff1_engage 0.25 holdoff1_block 2.5 holdoff1_gain 0.007875}
proc hold_rows {parameters sinks knee} {
    set rows {}
    foreach {cell blocking amounts} {0 1 {50 60 65 70 72 74 76 78 80 85 90} 1 2 {1 2 3 4 5 6 7 8 10 12 16}} {
        set held [lindex $model_bench::held_ua $cell]
        foreach amount $amounts {
            set net [expr {[dict get $parameters holdoff${cell}_engage] * (100.0 - $amount) \
                - [dict get $parameters holdoff${cell}_block] * $amount - [lindex $sinks $cell]}]
            set left [expr {max(0.0, $held - [dict get $parameters holdoff${cell}_gain] * [model_bench::softplus $net $knee])}]
            lappend rows [list $cell $amount {*}[model_bench::cell_gain $parameters $cell $left]]
        }
    }
    return $rows
}
test bench-fit-holdoffs {the hold-off fit gives back each sink and the knee} {
    set fitted [model_bench::fit_holdoffs [hold_rows $cell_truth {6.0 11.5} 0.5] $cell_truth]
    list [format %.1f [dict get $fitted holdoff0_sink_ua]] [dict get $fitted holdoff0_knee_ua] \
        [format %.1f [dict get $fitted holdoff1_sink_ua]] [dict get $fitted holdoff1_knee_ua]
} {6.0 0.5 11.5 0.5}
test bench-fit-holdoffs-order {sinks of the other order come back in their own cells} {
    set fitted [model_bench::fit_holdoffs [hold_rows $cell_truth {11.5 6.0} 0.5] $cell_truth]
    list [format %.1f [dict get $fitted holdoff0_sink_ua]] [format %.1f [dict get $fitted holdoff1_sink_ua]]
} {11.5 6.0}
# a sweep with one partial point fixes the hold-off's current, not its sink and knee apart
test bench-fit-holdoffs-negative-sink {a sink below zero, as a wrong copy ratio would fit, gives back the held currents} {
    set fitted [model_bench::fit_holdoffs [hold_rows $cell_truth {6.0 -3.0} 0.5] $cell_truth]
    set worst 0.0
    foreach amount {1 2 3 4 5 6 7 8 10 12 16} {
        set truth [expr {0.007875 * [model_bench::softplus [expr {0.25 * (100.0 - $amount) - 2.5 * $amount + 3.0}] 0.5] / 0.1}]
        set fit [expr {0.007875 * [model_bench::softplus [expr {0.25 * (100.0 - $amount) - 2.5 * $amount - [dict get $fitted holdoff1_sink_ua]}] [dict get $fitted holdoff1_knee_ua]] / 0.1}]
        set worst [expr {max($worst, abs(min(1.0, $fit) - min(1.0, $truth)))}]
    }
    list [expr {[dict get $fitted holdoff1_sink_ua] < 0.0}] [expr {$worst < 0.02}]
} {1 1}
test bench-fit-holdoffs-never {a hold-off that never engages in the sweep is refused} {
    fit_error {model_bench::fit_holdoffs [hold_rows $cell_truth {-40.0 11.5} 0.5] $cell_truth}
} {MODEL INPUT}

# spread of the cells' gains at the full tail; with no scale a cell's gain is its offset
proc flat_cells {gains} {
    set parameters [dict create]
    foreach cell {1 2 3} gain $gains {
        lassign $gain re im
        dict set parameters cell${cell}_scale 0.0
        dict set parameters cell${cell}_phase_deg 0.0
        dict set parameters cell${cell}_ispec_ua 50.0
        dict set parameters cell${cell}_feed_ua 0.4
        dict set parameters cell${cell}_pole_ua 0.9
        dict set parameters cell${cell}_soften_per_ua 0.0
        dict set parameters cell${cell}_off_re $re
        dict set parameters cell${cell}_off_im $im
    }
    return $parameters
}
# gains of 0.5 (0.3 + 0.4j), 0.1 and 0.2: 20 log10(0.5 / 0.1) = 13.979 dB
test bench-spread-largest-first {the largest gain first, the smallest second} {
    format %.3f [model_bench::cell_gain_spread [flat_cells {{0.3 0.4} {0.1 0.0} {0.2 0.0}}] {1 2 3} 100.0]
} 13.979
test bench-spread-largest-last {the smallest gain first, the largest last} {
    format %.3f [model_bench::cell_gain_spread [flat_cells {{0.1 0.0} {0.2 0.0} {0.0 -0.5}}] {1 2 3} 100.0]
} 13.979
test bench-spread-equal {equal gains have no spread} {
    format %.3f [model_bench::cell_gain_spread [flat_cells {{0.2 0.0} {0.0 0.2} {-0.2 0.0}}] {1 2 3} 100.0]
} 0.000
test bench-spread-one-cell {one cell has no spread to give} {
    fit_error {model_bench::cell_gain_spread [flat_cells {{0.2 0.0} {0.1 0.0} {0.3 0.0}}] {2} 100.0}
} {MODEL INPUT}
test bench-spread-dead-cell {a cell without gain is refused} {
    fit_error {model_bench::cell_gain_spread [flat_cells {{0.2 0.0} {0.0 0.0} {0.3 0.0}}] {1 2 3} 100.0}
} {MODEL INPUT}
