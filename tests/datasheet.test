package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 datasheet.test
source [file join $root scripts datasheet.tcl]

proc case {name} { file join $::root tests cases $name }
proc run_case {args} { file join $::root tests cases datasheet_run {*}$args }
proc rounded {value} { format %.4f $value }
proc rounded_pairs {pairs} {
    set result {}
    foreach pair $pairs {
        set row {}
        foreach value $pair { lappend row [rounded $value] }
        lappend result $row
    }
    return $result
}

# values.csv
test datasheet-values-count {every value line is read} {
    llength [datasheet::read_values [run_case spec values.csv]]
} 14
test datasheet-values-first {fields of the first line} {
    lindex [datasheet::read_values [run_case spec values.csv]] 0
} {gain_max_770 tt 21.7345 dB configured}
test datasheet-values-quoted {a quoted place with a comma stays one field} {
    lrange [lindex [datasheet::read_values [run_case spec values.csv]] 12] 0 2
} {trim_made_worse {tt, mean of 2 samples} 0.5}
foreach {name file} {
    garbled datasheet_values_garbled.csv
    nan     datasheet_values_nan.csv
    header  datasheet_values_header.csv
    fields  datasheet_values_fields.csv
    missing datasheet_values_missing.csv
} {
    test datasheet-values-rejects-$name "a $name values file fails" -body {
        datasheet::read_values [case $file]
    } -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result *
}

# table.md
test datasheet-table-rows {every row of the table is read} {
    llength [datasheet::read_table [run_case spec table.md]]
} 7
test datasheet-table-escaped {an escaped bar stays in its cell} {
    dict get [lindex [datasheet::read_table [run_case spec table.md]] 4] about
} {Largest |gain difference| between the model and the transistors}
test datasheet-table-status {status and place of the worst} {
    set row [lindex [datasheet::read_table [run_case spec table.md]] 3]
    list [dict get $row status] [dict get $row worst] [dict get $row where]
} {{missed on the schematic} 3.147 {ss_hot sample 2}}
foreach {name file} {
    status  datasheet_table_status.md
    header  datasheet_table_header.md
    short   datasheet_table_short.md
    worst   datasheet_table_worst.md
    missing datasheet_table_missing.md
} {
    test datasheet-table-rejects-$name "a table with a $name fault fails" -body {
        datasheet::read_table [case $file]
    } -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result *
}

# limits and the worst value
test datasheet-limits-min {a lower limit} { datasheet::parse_limits "at least 13" } {13.0 {}}
test datasheet-limits-max {an upper limit} { datasheet::parse_limits "at most -27" } {{} -27.0}
test datasheet-limits-both {both limits} { datasheet::parse_limits "at least 0.9, at most 1.1" } {0.9 1.1}
test datasheet-limits-none {no limit} { datasheet::parse_limits "no limit" } {{} {}}
foreach {name text} {misspelt "at lest 13" word "at most high" twice "at most 1, at most 2"} {
    test datasheet-limits-rejects-$name "a $name limit fails" -body [list datasheet::parse_limits $text] \
        -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result *
}
foreach {name limits values expected} {
    min-a  {13 {}}   {21.7 17.9}   17.9
    min-b  {13 {}}   {17.9 21.7}   17.9
    max-a  {{} -10}  {-11.7 -12.4} -11.7
    max-b  {{} -10}  {-12.4 -11.7} -11.7
    low-a  {0.9 1.1} {1.05 0.88}   0.88
    low-b  {0.9 1.1} {0.88 1.05}   0.88
    high-a {0.9 1.1} {1.08 0.95}   1.08
    high-b {0.9 1.1} {0.95 1.08}   1.08
    none-a {{} {}}   {2.9 3.1}     3.1
    none-b {{} {}}   {3.1 2.9}     3.1
} {
    test datasheet-worst-$name "the worst of $values against {$limits}" [list datasheet::worst $limits $values] $expected
}
test datasheet-corner-sample {corner of a sample} { datasheet::corner_of "ss_cold sample 3" } ss_cold
test datasheet-corner-statistic {corner of a statistic} { datasheet::corner_of "tt, mean of 10 samples" } tt

# rows joined to their values and sources
proc case_results {} {
    datasheet::results [datasheet::read_config [case datasheet_config.toml]] \
        [datasheet::read_table [run_case spec table.md]] [datasheet::read_values [run_case spec values.csv]]
}
proc result_of {name} {
    foreach result [case_results] {
        if {[dict get $result name] eq $name} { return $result }
    }
    return "no row $name"
}
test datasheet-results-worst-by-corner {worst sample at each corner} {
    dict get [result_of law_error] by_corner
} {tt 2.538 ss_hot 3.147}
test datasheet-results-min-row {a lower limit picks the least} {
    dict get [result_of gain_max_770] by_corner
} {tt 21.7345 ss_hot 17.9012}
test datasheet-results-sources {each bench's source is read from its run folders} {
    set results [datasheet::with_sources [run_case] [case_results]]
    lmap result $results { list [dict get $result name] [dict get $result source] }
} {{gain_max_770 {extracted core}} {s11 {extracted core}} {noise_figure {extracted core}} {law_error schematic} {model_agreement {model and schematic}} {trim_made_worse schematic} {function_typical schematic}}
test datasheet-run-cells {the cells of a run, extracted or not} {
    datasheet::run_cells [run_case spec ac tt]
} {{core 1} {termination 0} {cascode_bias 0} {buffer 0}}
test datasheet-results-one-corner {a row judged at one corner has one value} {
    dict get [result_of function_typical] by_corner
} {tt 53.9}
test datasheet-source-no-folder {a bench with no run folder has no source} -body {
    datasheet::bench_source [run_case] mystery
} -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result {no run folder of bench mystery under *}
test datasheet-source-mixed {a bench that ran on the extraction at one corner and the schematics at another fails} -body {
    set folder [makeDirectory datasheet_mixed]
    file delete -force $folder
    file mkdir [file join $folder spec ac]
    file copy [run_case spec ac tt] [file join $folder spec ac tt]
    file copy [run_case spec function tt] [file join $folder spec ac ss_hot]
    datasheet::bench_source $folder ac
} -returnCodes error -errorCode {DATASHEET INPUT} -result {bench ac ran on different netlists: schematic in ss_hot; extracted core in tt}
test datasheet-source-no-cells {a run folder without its cells file fails} -body {
    set folder [makeDirectory datasheet_no_cells]
    file delete -force $folder
    file mkdir [file join $folder spec ac]
    file copy [run_case spec ac tt] [file join $folder spec ac tt]
    file delete [file join $folder spec ac tt cells.spice]
    datasheet::bench_source $folder ac
} -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result {cells file * does not exist}
test datasheet-source-garbled-cells {a cells file that is not signoff's fails} -body {
    set folder [makeDirectory datasheet_garbled_cells]
    file delete -force $folder
    file mkdir [file join $folder spec ac tt]
    set channel [open [file join $folder spec ac tt cells.spice] w]
    puts $channel "* some cells\n.subckt core A B\n.ends"
    close $channel
    datasheet::bench_source $folder ac
} -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result {*unknown first line*}
test datasheet-results-short-table {a table without every row fails} -body {
    datasheet::results [datasheet::read_config [case datasheet_config.toml]] \
        [lrange [datasheet::read_table [run_case spec table.md]] 0 end-1] [datasheet::read_values [run_case spec values.csv]]
} -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result {table.md has 6 rows*}
test datasheet-results-unknown-row {a value of an unknown row fails} -body {
    datasheet::results [datasheet::read_config [case datasheet_config.toml]] \
        [datasheet::read_table [run_case spec table.md]] [list {mystery tt 1.0 dB configured}]
} -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result {*unknown row mystery}
test datasheet-results-unknown-corner {a value at a corner of no [[corner]] fails} -body {
    datasheet::results [datasheet::read_config [case datasheet_config.toml]] \
        [datasheet::read_table [run_case spec table.md]] [list {gain_max_770 nokit_hot 20.0 dB configured}]
} -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result {*unknown corner 'nokit_hot'}

# pending
test datasheet-pending-rows {keys and reasons} {
    lindex [datasheet::read_pending [case datasheet_pending.txt]] 1
} {datasheet_config:spec:law_error {2.54 to 3.15 dB after trim, against 2 dB}}
test datasheet-pending-wildcard {a key with * covers the row} {
    datasheet::pending_reason {{*:spec:law_* {worst 3 dB}}} noon_ladder law_error
} {worst 3 dB}
test datasheet-pending-other-row {a key of another row does not} {
    datasheet::pending_reason {{noon_ladder:spec:law_error_untrimmed {worst 3 dB}}} noon_ladder law_error
} {}
test datasheet-pending-no-reason {a key without a reason fails} -body {
    datasheet::read_pending [case datasheet_pending_no_reason.txt]
} -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result *
test datasheet-unmet-rows {the missed rows with their reasons} {
    lmap item [datasheet::unmet [case_results] [datasheet::read_pending [case datasheet_pending.txt]] datasheet_config] {
        list [dict get [lindex $item 0] name] [lindex $item 1]
    }
} {{noise_figure {6.45 dB at ss_hot on the extracted core against 6 dB; the termination takes most of F - 1}} {law_error {2.54 to 3.15 dB after trim, against 2 dB}}}
test datasheet-unmet-not-pending {a missed row that is not pending fails} -body {
    datasheet::unmet [case_results] [datasheet::read_pending [case datasheet_pending_no_law.txt]] datasheet_config
} -returnCodes error -errorCode {DATASHEET INPUT} -result {row law_error is missed on the schematic and has no line in signoff/pending}

# report.json
test datasheet-report {verdict and a date} {
    lassign [datasheet::read_report [run_case report.json] datasheet_config] date verdict
    list [regexp {^\d{4}-\d\d-\d\d \d\d:\d\d UTC$} $date] $verdict
} {1 OPEN}
foreach {name file} {other datasheet_report_other.json garbled datasheet_report_garbled.json missing datasheet_report_missing.json} {
    test datasheet-report-rejects-$name "a $name report fails" -body {
        datasheet::read_report [case $file] datasheet_config
    } -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result *
}

# model gain files
test datasheet-model-gain {17 points, the first in full} {
    set points [datasheet::read_model_gain [run_case spec model tt model_gain.txt]]
    list [llength $points] [lindex $points 0]
} {17 {0.4 23.9787 24.3787}}
foreach {name file} {
    short         datasheet_model_gain_short.txt
    not-rising    datasheet_model_gain_not_rising.txt
    garbled       datasheet_model_gain_garbled.txt
    four-columns  datasheet_model_gain_four_columns.txt
    percent       datasheet_model_gain_percent.txt
    missing       datasheet_model_gain_missing.txt
} {
    test datasheet-model-gain-rejects-$name "a $name model gain file fails" -body {
        datasheet::read_model_gain [case $file]
    } -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result *
}

# law error after trim
test datasheet-law-log {17 gains in VCTRL order} {
    set gains [datasheet::read_law_log [run_case spec trim tt_sample_1 corner.log]]
    list [llength $gains] [lindex $gains 0 0] [lindex $gains end 0]
} {17 0.4 0.8}
test datasheet-law-deviation-peak {a peak lies above the line} {
    rounded_pairs [datasheet::law_deviation {{0 0} {1 1} {2 0}}]
} {{0.0000 -0.3333} {1.0000 0.6667} {2.0000 -0.3333}}
test datasheet-law-deviation-dip {a dip lies below it} {
    rounded_pairs [datasheet::law_deviation {{0 0} {1 -2} {2 0}}]
} {{0.0000 0.6667} {1.0000 -1.3333} {2.0000 0.6667}}
test datasheet-law-deviation-straight {a sloped straight law has no deviation} {
    set largest 0.0
    foreach point [datasheet::law_deviation {{0.4 20} {0.5 7} {0.6 -6}}] {
        set largest [expr {max($largest, abs([lindex $point 1]))}]
    }
    expr {$largest < 1e-9}
} 1
test datasheet-law-deviation-bench {the largest deviation is the bench's law error} {
    set largest 0.0
    foreach point [datasheet::law_deviation [datasheet::read_law_log [run_case spec trim tt_sample_1 corner.log]]] {
        set largest [expr {max($largest, abs([lindex $point 1]))}]
    }
    format %.3f $largest
} 2.538
foreach {name file} {error-line datasheet_law_error_line.log short datasheet_law_short.log nan datasheet_law_nan.log missing datasheet_law_missing.log} {
    test datasheet-law-rejects-$name "a $name trim log fails" -body {
        datasheet::read_law_log [case $file]
    } -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result *
}

# noise figure against frequency
test datasheet-noise-sweep {31 points from 470 to 770 MHz} {
    set points [datasheet::read_noise_sweep [run_case spec noise tt noise_sweep.txt]]
    list [llength $points] [lindex $points 0 0] [lindex $points end 0]
} {31 470000000.0 770000000.0}
# 4 k 290 K 50 ohm |G|^2 with G = 2 is 3.2031e-18 V^2/Hz
test datasheet-noise-figure-equal {output noise equal to the source's is 3.01 dB} {
    format %.3f [lindex [datasheet::noise_figure_sweep {{770e6 3.20310568e-18 2.0}} 50] 0 1]
} 3.010
test datasheet-noise-figure-triple {three times the source's is 6.02 dB} {
    format %.3f [lindex [datasheet::noise_figure_sweep {{770e6 9.60931704e-18 2.0}} 50] 0 1]
} 6.021
test datasheet-noise-figure-gain {twice the gain with the same noise is 0.97 dB} {
    format %.3f [lindex [datasheet::noise_figure_sweep {{770e6 3.20310568e-18 4.0}} 50] 0 1]
} 0.969
test datasheet-noise-figure-bench {the sweep ends at the bench's figure at 770 MHz} {
    format %.2f [lindex [datasheet::noise_figure_sweep [datasheet::read_noise_sweep [run_case spec noise tt noise_sweep.txt]] 50] end 1]
} 5.04
foreach {name file} {header datasheet_noise_header.txt short datasheet_noise_short.txt two-columns datasheet_noise_two_columns.txt missing datasheet_noise_missing.txt} {
    test datasheet-noise-rejects-$name "a $name noise sweep fails" -body {
        datasheet::read_noise_sweep [case $file]
    } -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result *
}

# S11 across the band
test datasheet-s11-blocks {a block for each VCTRL step} {
    set blocks [datasheet::read_s11_sweep [run_case spec ac tt s11_sweep.txt]]
    list [dict keys $blocks] [llength [dict get $blocks 80]] [lindex [dict get $blocks 40] 0]
} {{40 80} 31 {470000000.0 -17.7}}
test datasheet-s11-envelope-a {the worst of two steps at each frequency} {
    datasheet::s11_envelope {40 {{1 -12.0} {2 -15.0}} 80 {{1 -14.0} {2 -11.0}}}
} {{1 -12.0} {2 -11.0}}
test datasheet-s11-envelope-b {the same in the other order} {
    datasheet::s11_envelope {80 {{1 -14.0} {2 -11.0}} 40 {{1 -12.0} {2 -15.0}}}
} {{1 -12.0} {2 -11.0}}
foreach {name file} {
    no-header datasheet_s11_no_header.txt
    twice     datasheet_s11_twice.txt
    short     datasheet_s11_short.txt
    empty     datasheet_s11_empty.txt
    missing   datasheet_s11_missing.txt
} {
    test datasheet-s11-rejects-$name "a $name S11 sweep fails" -body {
        datasheet::read_s11_sweep [case $file]
    } -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result *
}

# AGC table
test datasheet-agc {the table is taken whole} {
    llength [split [datasheet::read_agc [case datasheet_agc_table.md]] \n]
} 4
foreach {name file} {no-table datasheet_agc_no_table.md missing datasheet_agc_missing.md} {
    test datasheet-agc-rejects-$name "an AGC file with $name fails" -body {
        datasheet::read_agc [case $file]
    } -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result *
}

# the whole datasheet from the case run
proc build_case {name args} {
    set folder [makeDirectory datasheet_$name]
    file delete -force $folder
    file mkdir $folder
    file copy [run_case] [file join $folder run]
    set options [dict merge $datasheet::defaults [list \
        -signoff [file join $folder run] -config [case datasheet_config.toml] \
        -pending [case datasheet_pending.txt] -agc [case datasheet_agc_table.md] \
        -layout [file join $::root doc layout_core.png] -out [file join $folder doc datasheet.md] \
        -plots [file join $folder doc plots] -work [file join $folder work]] $args]
    return [list $folder $options]
}
proc read_all {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

test datasheet-build {the datasheet and its plots are written} -body {
    lassign [build_case whole] folder options
    datasheet::build $options
    set text [read_all [file join $folder doc datasheet.md]]
    set marked 0
    foreach plot {gain_vctrl law_error noise_figure s11} {
        if {[string first "generated by scripts/datasheet.tcl" [read_all [file join $folder doc plots $plot.png]]] > 0} { incr marked }
    }
    list [regexp {This file is generated by `scripts/datasheet.tcl` with `make datasheet`} $text] \
        [regexp {\| Gain-law deviation from its straight dB line after trim \| `trim`, 2 samples \| schematic \| at most 2 dB \| 2.54 \| 3.15 \| missed on the schematic \|} $text] \
        [regexp {\| `noise_figure` \| at most 6 dB \| 6.45 dB at ss_hot \|} $text] \
        [regexp {\| -30 \| -60 \| -5.0 \| 35 \|} $text] \
        [regexp {!\[layout of the core\]\(\.\./\.\./\.\./\.\./doc/layout_core.png\)} $text] $marked \
        [regexp {\| ss_hot \| 0.917 \| 6.40 \| 6.33 \| 5.11 \| 4.89 \|} $text]
} -result {1 1 1 1 1 4 1}
test datasheet-build-figures-read {the span, the ladder, the supply, the sweeps and the sources come from the run} -body {
    lassign [build_case figures] folder options
    # tap 0 over tap 3 of 1000 at ss_hot is 60 dB
    set path [file join $folder run spec model ss_hot params.txt]
    set text [regsub -line {^tap0_re .*$} [read_all $path] {tap0_re 0.9}]
    set text [regsub -line {^tap3_re .*$} $text {tap3_re 0.0009}]
    set text [regsub -line {^tap3_im .*$} $text {tap3_im 0}]
    set text [regsub -line {^tap0_im .*$} $text {tap0_im 0}]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    datasheet::build $options
    set text [read_all [file join $folder doc datasheet.md]]
    list [regexp {steers 54 dB of gain} $text] [regexp {the ladder's 57.0 to 60.0 dB from tap 0 to tap 3} $text] \
        [regexp {\| VDD, VSS \| supply \| 1.62 to 1.80 V \|} $text] [regexp {from 1.62 to 1.80 V and from 25 to 85 C} $text] \
        [regexp {over the 2 VCTRL steps from 0.40 VDD to 0.80 VDD at code 4, from the `ac` bench \(extracted core\)} $text] \
        [regexp {over 17 VCTRL steps at codes 0, 4 and 7 at 770 MHz} $text] \
        [regexp {\| Gain span in a transient, typical \| `function` \| schematic \| at least 40 dB \| 53.9 \|  \| met \|} $text] \
        [regexp {`noise` bench \(extracted core\)} $text] [regexp {48 to 54|57 dB of} $text]
} -result {1 1 1 1 1 1 1 1 0}
foreach {name values expected} {
    range-a {53.9 48.1 51.8} {48 to 54 dB}
    range-b {48.1 51.8 53.9} {48 to 54 dB}
    one     {53.9}           {54 dB}
    alike   {53.6 54.4}      {54 dB}
} {
    test datasheet-span-$name "the span of $values" [list datasheet::span_words $values %.0f dB] $expected
}
test datasheet-vctrl-words {VSS, VDD and fractions between} {
    lmap percent {0 40 95 100} { datasheet::vctrl_words $percent }
} {VSS {0.40 VDD} {0.95 VDD} VDD}
test datasheet-s11-code {the code of an S11 sweep from its first line} {
    datasheet::s11_code [run_case spec ac tt s11_sweep.txt]
} 4
test datasheet-s11-no-code {an S11 sweep that does not name its code fails} -body {
    set path [file join [makeDirectory datasheet_s11_code] s11_sweep.txt]
    set channel [open $path w]
    puts -nonewline $channel [string map {"at code 4, " ""} [read_all [run_case spec ac tt s11_sweep.txt]]]
    close $channel
    datasheet::s11_code $path
} -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result {*no code in its first line*}
test datasheet-build-no-model-figure {a model bench that printed no noise figure fails} -body {
    lassign [build_case no_model_figure] folder options
    set log [file join $folder run spec model tt command.log]
    set text [regsub -line {^model_nf_db = .*$} [read_all $log] {}]
    set channel [open $log w]
    puts -nonewline $channel $text
    close $channel
    catch {datasheet::build $options} message
    list [file exists [file join $folder doc datasheet.md]] [string match "*prints no model_nf_db" $message]
} -result {0 1}
test datasheet-build-no-agc {no AGC table, no datasheet} -body {
    lassign [build_case no_agc] folder options
    catch {datasheet::build [dict replace $options -agc [case datasheet_agc_missing.md]]} message
    list [file exists [file join $folder doc datasheet.md]] $message
} -result [list 0 "AGC table [case datasheet_agc_missing.md] does not exist"]
test datasheet-build-no-model-gain {a corner without its model gain file fails} -body {
    lassign [build_case no_model] folder options
    file delete -force [file join $folder run spec model ss_hot]
    catch {datasheet::build $options} message
    list [file exists [file join $folder doc datasheet.md]] [string match "no run folder *model/ss_hot" $message]
} -result {0 1}
test datasheet-build-law-mismatch {a trim log that disagrees with its printed law error fails} -body {
    lassign [build_case law] folder options
    set log [file join $folder run spec trim tt_sample_2 command.log]
    set text [string map {"law_error_db = 1.828" "law_error_db = 1.928"} [read_all $log]]
    set channel [open $log w]
    puts -nonewline $channel $text
    close $channel
    datasheet::build $options
} -returnCodes error -match glob -result {*the law error of corner.log is 1.828 dB, the bench printed 1.928}
test datasheet-build-noise-mismatch {a sweep that misses the printed noise figure at 770 MHz fails} -body {
    lassign [build_case noise] folder options
    set log [file join $folder run spec noise ss_hot run.log]
    set text [regsub {noise_out_code4 = (\S+)} [read_all $log] {noise_out_code4 = 1e-15}]
    set channel [open $log w]
    puts -nonewline $channel $text
    close $channel
    datasheet::build $options
} -returnCodes error -match glob -result {*the sweep gives 6.450 dB at 770 MHz, the bench *}
test datasheet-build-no-run-folder {a row whose bench left no run folder stops the datasheet} -body {
    lassign [build_case bench] folder options
    file delete -force [file join $folder run spec function]
    catch {datasheet::build $options} message
    list [file exists [file join $folder doc datasheet.md]] [string match "no run folder of bench function under *" $message]
} -result {0 1}
test datasheet-build-no-span {a run without a value of the gain span fails} -body {
    lassign [build_case no_span] folder options
    set values [file join $folder run spec values.csv]
    set text [regsub -line {^function_typical,.*$\n} [read_all $values] {}]
    set table [file join $folder run spec table.md]
    set channel [open $values w]
    puts -nonewline $channel $text
    close $channel
    set channel [open $table w]
    puts -nonewline $channel [string map {"| 53.9 | dB | tt | 53.9 | 53.9 | met |" "|  | dB |  |  |  | not measured |"} [read_all [run_case spec table.md]]]
    close $channel
    set pending [file join $folder pending]
    set channel [open $pending w]
    puts -nonewline $channel "[read_all [case datasheet_pending.txt]]datasheet_config:spec:function_typical  not run\n"
    close $channel
    datasheet::build [dict replace $options -pending $pending]
} -returnCodes error -errorCode {DATASHEET INPUT} -result {values.csv has no value of function.span_db}
test datasheet-build-no-tap {a parameter file without tap 3 fails} -body {
    lassign [build_case no_tap] folder options
    set path [file join $folder run spec model ss_hot params.txt]
    set text [regsub -all -line {^tap3_.*$\n} [read_all $path] {}]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    datasheet::build $options
} -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result {*ss_hot/params.txt has no tap3_re}
test datasheet-build-model-points {a corner whose model bench compared other codes fails} -body {
    lassign [build_case model_points] folder options
    set path [file join $folder run spec model ss_hot command.log]
    set text [regsub -all -line {^gain_error_code7_.*$\n} [read_all $path] {}]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    datasheet::build $options
} -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result {*ss_hot/command.log compares other codes or steps than the first corner}
test datasheet-build-s11-steps {corners whose S11 sweeps hold different steps fail} -body {
    lassign [build_case s11_steps] folder options
    set path [file join $folder run spec ac ss_hot s11_sweep.txt]
    set channel [open $path w]
    puts -nonewline $channel [string map {s11_v80 s11_v100} [read_all [run_case spec ac ss_hot s11_sweep.txt]]]
    close $channel
    datasheet::build $options
} -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result {*ss_hot/s11_sweep.txt holds other VCTRL steps or another code than the first corner}

test datasheet-results-order {rows follow table.md, whatever the order of the configuration} {
    set config [datasheet::read_config [case datasheet_config.toml]]
    dict set config spec [lreverse [dict get $config spec]]
    lmap result [datasheet::results $config [datasheet::read_table [run_case spec table.md]] [datasheet::read_values [run_case spec values.csv]]] {
        dict get $result name
    }
} {gain_max_770 s11 noise_figure law_error model_agreement trim_made_worse function_typical}
test datasheet-results-unknown-about {a table row that the configuration lacks fails} -body {
    set config [datasheet::read_config [case datasheet_config.toml]]
    set rows [dict get $config spec]
    lset rows 2 [dict replace [lindex $rows 2] about "Noise figure at 600 MHz"]
    dict set config spec $rows
    datasheet::results $config [datasheet::read_table [run_case spec table.md]] [datasheet::read_values [run_case spec values.csv]]
} -returnCodes error -errorCode {DATASHEET INPUT} -result {table.md has the row 'Noise figure at maximum gain, 770 MHz', which is not in the configuration}

# configuration
test datasheet-config-include {the limits file's corners come in with the include} {
    set config [datasheet::read_config [file join $root signoff noon_ladder.toml]]
    lmap corner [dict get $config corner] { dict get $corner name }
} {tt ss_cold ss_hot ff_hot}
test datasheet-config-corner {a corner's entries} {
    dict get [lindex [dict get [datasheet::read_config [case datasheet_config.toml]] corner] 1] res
} low
test datasheet-config-long-array {an array over several lines is one value} {
    set config [datasheet::read_config [file join $root signoff noon_ladder.toml]]
    set row [lindex [lsearch -inline -all -index 1 [dict get $config spec] law_error] 0]
    list [llength [lsearch -all -index 1 [dict get $config spec] law_error]] [string range [dict get $row out_of_reach] 0 20] \
        [dict get [lindex [lsearch -inline -all -index 1 [dict get $config spec] law_error_untrimmed] 0] stretch]
} {1 {[ "plain pairs with s} true}
test datasheet-config-unclosed {an array that is never closed fails} -body {
    set path [file join [makeDirectory datasheet_unclosed] unclosed.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"law_error\"\nout_of_reach = \[\n  \"one\",\n"
    close $channel
    datasheet::read_config $path
} -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result {*a bracket opened in * is never closed}
test datasheet-config-garbled {an unquoted string fails} -body {
    datasheet::read_config [case datasheet_config_garbled.toml]
} -returnCodes error -errorCode {DATASHEET INPUT} -match glob -result {*cannot read the value 'ac.gain_db'}
