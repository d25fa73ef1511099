#!/usr/bin/env tclsh

package require csv
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts law.tcl]
source [file join $root scripts noise_figure.tcl]

namespace eval datasheet {
    variable defaults {
        -signoff build/signoff/noon_ladder
        -config  signoff/noon_ladder.toml
        -pending signoff/pending
        -agc     build/agc/agc_table.md
        -layout  doc/layout_core.png
        -out     doc/datasheet.md
        -plots   doc/plots
        -work    build/datasheet
    }

    variable colours {#0072b2 #009e73 #d55e00 #cc79a7 #e69f00 #56b4e9}
    variable law_points 17
    variable sweep_points 31
    variable nf_tolerance_db 0.02
    variable law_tolerance_db 0.002
}

proc datasheet::fail {message} {
    return -code error -errorcode {DATASHEET INPUT} $message
}

proc datasheet::read_text {path what} {
    if {![file isfile $path]} { fail "$what $path does not exist" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} { fail "$what $path is empty" }
    return $text
}

proc datasheet::is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}]
}

proc datasheet::number {text where} {
    if {![is_number $text]} { fail "$where: '$text' is not a number" }
    return [expr {double($text)}]
}

# configuration

proc datasheet::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> value]} { return $value }
    if {$text in {true false}} { return $text }
    if {[is_number $text]} { return $text }
    if {[regexp {^[\[\{].*[\]\}]$} $text]} { return $text }
    fail "$where: cannot read the value '$text'"
}

# brackets and braces opened and not closed in a line, outside strings and comments
proc datasheet::open_brackets {text} {
    set depth 0
    set quoted 0
    foreach char [split $text ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted} {
            switch -- $char {
                "#" { break }
                "\[" - "\{" { incr depth }
                "\]" - "\}" { incr depth -1 }
            }
        }
    }
    return $depth
}

# [[TABLE]] entries of a configuration and its includes, as a dict TABLE -> list of dicts
proc datasheet::read_config {path} {
    set text [read_text $path configuration]
    set tables [dict create]
    set current {}
    set entry {}
    set includes {}
    set number 0
    set held ""
    foreach line [split $text \n] {
        incr number
        # an array or table that runs over several lines is read as one line
        if {$held ne ""} {
            set line "$held [string trim [regsub {\s+#[^"]*$} $line {}]]"
            set held ""
        }
        if {[open_brackets $line] > 0} {
            set held [regsub {\s+#[^"]*$} $line {}]
            continue
        }
        set where "$path:$number"
        if {[regexp {^\s*(#.*)?$} $line]} { continue }
        if {[regexp {^\s*\[\[(\w+)\]\]\s*(#.*)?$} $line -> name]} {
            if {$current ne ""} { dict lappend tables $current $entry }
            set current $name
            set entry [dict create]
            continue
        }
        if {[regexp {^\s*\[(\w+)\]\s*(#.*)?$} $line -> name]} {
            if {$current ne ""} { dict lappend tables $current $entry }
            set current {}
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} { fail "$where: cannot read '$line'" }
        regsub {\s+#[^"\]\}]*$} $value {} value
        set value [toml_value $value $where]
        if {$key eq "include" && $current eq ""} {
            lappend includes [file join [file dirname [file dirname $path]] $value]
        } elseif {$current ne ""} {
            dict set entry $key $value
        }
    }
    if {$held ne ""} { fail "$path: a bracket opened in '$held' is never closed" }
    if {$current ne ""} { dict lappend tables $current $entry }
    foreach include $includes {
        dict for {name entries} [read_config $include] {
            dict set tables $name [concat [expr {[dict exists $tables $name] ? [dict get $tables $name] : {}}] $entries]
        }
    }
    return $tables
}

proc datasheet::entries {config table} {
    if {![dict exists $config $table]} { fail "the configuration has no \[\[$table\]\]" }
    return [dict get $config $table]
}

proc datasheet::spec_row {config name} {
    foreach row [entries $config spec] {
        if {[dict get $row name] eq $name} { return $row }
    }
    fail "the configuration has no row $name"
}

proc datasheet::bench_of {row} {
    if {![dict exists $row figure] || ![regexp {^(\w+)\.\w+$} [dict get $row figure] -> bench]} {
        fail "row [dict get $row name] names no BENCH.FIGURE"
    }
    return $bench
}

# the cells of a run folder's cells.spice as {name extracted}, from signoff's headings
proc datasheet::run_cells {folder} {
    set path [file join $folder cells.spice]
    set lines [split [read_text $path "cells file"] \n]
    if {![regexp {^\* The cells of bench \w+} [lindex $lines 0]]} { fail "$path: unknown first line '[lindex $lines 0]'" }
    set cells {}
    foreach line [lrange $lines 1 end] next [lrange $lines 2 end] {
        if {[regexp {^\* (\w+), extracted by the project\s*$} $line -> name]} {
            lappend cells [list $name 1]
        } elseif {[regexp {^\* (\w+)\s*$} $line -> name] && [regexp -nocase "^\\.subckt $name\\s" $next]
                  && [lsearch -exact -index 0 $cells $name] < 0} {
            lappend cells [list $name 0]
        }
    }
    if {[llength $cells] == 0} { fail "$path names no cell" }
    return $cells
}

# what a bench simulated, as its run folders show it: the cells that signoff took from
# an extraction, else the schematics, and the model where its run left the model's output
proc datasheet::bench_source {signoff bench} {
    set folders [glob -nocomplain -type d -directory [file join $signoff spec $bench] *]
    if {[llength $folders] == 0} { fail "no run folder of bench $bench under $signoff" }
    set sources [dict create]
    foreach folder [lsort $folders] {
        set extracted {}
        foreach cell [run_cells $folder] {
            if {[lindex $cell 1]} { lappend extracted [lindex $cell 0] }
        }
        set words [expr {[llength $extracted] > 0 ? "extracted [join $extracted { and }]" : "schematic"}]
        if {[file isfile [file join $folder model.log]] && [file isfile [file join $folder params.txt]]} {
            set words "model and $words"
        }
        dict lappend sources $words [file tail $folder]
    }
    if {[dict size $sources] > 1} {
        set parts {}
        dict for {words runs} $sources { lappend parts "$words in [join $runs {, }]" }
        fail "bench $bench ran on different netlists: [join $parts {; }]"
    }
    return [lindex [dict keys $sources] 0]
}

proc datasheet::with_sources {signoff results} {
    set sources [dict create]
    set done {}
    foreach result $results {
        set bench [dict get $result bench]
        if {![dict exists $sources $bench]} { dict set sources $bench [bench_source $signoff $bench] }
        lappend done [dict replace $result source [dict get $sources $bench]]
    }
    return $done
}

# sign-off results

# values.csv as a list of {row where value unit netlist}
proc datasheet::read_values {path} {
    set lines [split [string trim [read_text $path values]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} { fail "$path: unknown header '[lindex $lines 0]'" }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != 5} { fail "$path:$number: [llength $fields] fields in '$line'" }
        lassign $fields row where value unit netlist
        if {![regexp {^\w+$} $row] || $where eq ""} { fail "$path:$number: cannot read '$line'" }
        lappend values [list $row $where [number $value "$path:$number"] $unit $netlist]
    }
    return $values
}

proc datasheet::table_cells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} { return {} }
    set cells {}
    foreach cell [split [string map {\\| \x01} [string range $line 1 end-1]] |] {
        lappend cells [string map {\x01 |} [string trim $cell]]
    }
    return $cells
}

# table.md as a list of dicts, one a row, in its order
proc datasheet::read_table {path} {
    set lines [split [string trim [read_text $path table]] \n]
    set header {Row Limit Worst Unit Where Least Greatest Status}
    if {[table_cells [lindex $lines 0]] ne $header} { fail "$path: unknown header '[lindex $lines 0]'" }
    if {![regexp {^(\|---)+\|$} [string trim [lindex $lines 1]]]} { fail "$path: no ruling under the header" }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [table_cells $line]
        if {[llength $cells] != 8} { fail "$path:$number: cannot read '$line'" }
        set row [dict create]
        foreach key {about limits worst unit where least greatest status} cell $cells {
            dict set row $key $cell
        }
        if {![regexp {^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$} [dict get $row status]]} {
            fail "$path:$number: unknown status '[dict get $row status]'"
        }
        if {[dict get $row worst] ne "" && ![is_number [dict get $row worst]]} { fail "$path:$number: worst '[dict get $row worst]' is not a number" }
        lappend rows $row
    }
    if {[llength $rows] == 0} { fail "$path has no row" }
    return $rows
}

# "at least 13, at most 20" as {min max}, either may be empty
proc datasheet::parse_limits {text} {
    if {$text eq "no limit"} { return {{} {}} }
    set low {}
    set high {}
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> value] && $low eq ""} {
            set low [number $value "limit '$text'"]
        } elseif {[regexp {^at most (\S+)$} $part -> value] && $high eq ""} {
            set high [number $value "limit '$text'"]
        } else {
            fail "cannot read the limit '$text'"
        }
    }
    return [list $low $high]
}

# margin to the limits, negative when outside; with no limit the largest is worst
proc datasheet::margin {limits value} {
    lassign $limits low high
    if {$low eq "" && $high eq ""} { return [expr {-$value}] }
    set margins {}
    if {$low ne ""} { lappend margins [expr {$value - $low}] }
    if {$high ne ""} { lappend margins [expr {$high - $value}] }
    return [tcl::mathfunc::min {*}$margins]
}

proc datasheet::worst {limits values} {
    if {[llength $values] == 0} { fail "no value to choose the worst of" }
    set chosen [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {[margin $limits $value] < [margin $limits $chosen]} { set chosen $value }
    }
    return $chosen
}

proc datasheet::corner_of {where} {
    if {![regexp {^(\w+)} $where -> corner]} { fail "no corner in '$where'" }
    return $corner
}

# the [[spec]] row of each line of table.md, matched by its words in the table's order,
# since included files may put their rows ahead of the configuration's own
proc datasheet::rows_of_table {rows table} {
    if {[llength $rows] != [llength $table]} {
        fail "table.md has [llength $table] rows, the configuration [llength $rows]"
    }
    set unused $rows
    set ordered {}
    foreach line $table {
        set index 0
        set found -1
        foreach row $unused {
            set about [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
            if {$about eq [dict get $line about]} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} { fail "table.md has the row '[dict get $line about]', which is not in the configuration" }
        lappend ordered [lindex $unused $found]
        set unused [lreplace $unused $found $found]
    }
    return $ordered
}

# every row of table.md with its [[spec]] entry, its source and the worst value at each corner
proc datasheet::results {config table values} {
    set rows [rows_of_table [entries $config spec] $table]
    set corners {}
    foreach corner [entries $config corner] { lappend corners [dict get $corner name] }
    set known [dict create]
    foreach row $rows { dict set known [dict get $row name] 1 }
    foreach value $values {
        if {![dict exists $known [lindex $value 0]]} { fail "values.csv has the unknown row [lindex $value 0]" }
    }
    set results {}
    foreach row $rows line $table {
        set name [dict get $row name]
        set about [dict get $line about]
        set bench [bench_of $row]
        set limits [parse_limits [dict get $line limits]]
        set found [dict create]
        foreach value $values {
            lassign $value row_name where number
            if {$row_name ne $name} { continue }
            set corner [corner_of $where]
            if {$corner ni $corners} { fail "row $name has a value at the unknown corner '$corner'" }
            dict lappend found $corner $number
        }
        set status [dict get $line status]
        if {[dict size $found] == 0 && ![string match "not measured*" $status]} { fail "row $name is $status and has no value in values.csv" }
        if {[dict size $found] > 0 && [string match "not measured*" $status]} { fail "row $name is not measured and has values in values.csv" }
        set worst_by_corner [dict create]
        dict for {corner numbers} $found {
            dict set worst_by_corner $corner [worst $limits $numbers]
        }
        lappend results [dict create name $name about $about bench $bench \
            limits [dict get $line limits] unit [dict get $line unit] status $status \
            worst [dict get $line worst] where [dict get $line where] by_corner $worst_by_corner \
            stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}] \
            samples [expr {[dict exists $row samples] ? [dict get $row samples] : 0}]]
    }
    return $results
}

# signoff/pending as a list of {key reason}
proc datasheet::read_pending {path} {
    set rows {}
    set number 0
    foreach line [split [read_text $path pending] \n] {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} { continue }
        if {![regexp {^(\S+)\s+(\S.*?)\s*$} $line -> key reason]} { fail "$path:$number: a row needs a key and a reason: '$line'" }
        lappend rows [list $key $reason]
    }
    return $rows
}

proc datasheet::pending_reason {pending config_name row} {
    foreach item $pending {
        lassign $item key reason
        set parts [split $key :]
        if {[llength $parts] < 3 || [lindex $parts 1] ne "spec"} { continue }
        if {[string match [lindex $parts 0] $config_name] && [string match [lindex $parts 2] $row]} { return $reason }
    }
    return {}
}

# binding rows that are not met, each with its pending reason
proc datasheet::unmet {results pending config_name} {
    set rows {}
    foreach result $results {
        if {[string match "met*" [dict get $result status]] || [string match "measured*" [dict get $result status]]} { continue }
        set reason [pending_reason $pending $config_name [dict get $result name]]
        if {[dict get $result stretch]} {
            set reason "stretch row, which gates nothing"
        } elseif {$reason eq ""} {
            fail "row [dict get $result name] is [dict get $result status] and has no line in signoff/pending"
        }
        lappend rows [list $result $reason]
    }
    return $rows
}

# date and verdict of the run, from its report.json
proc datasheet::read_report {path config_name} {
    set text [read_text $path report]
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} { fail "$path is not a JSON object" }
    foreach key {name verdict} {
        if {![dict exists $report $key]} { fail "$path has no $key" }
    }
    if {[dict get $report name] ne $config_name} { fail "$path is the run of [dict get $report name], not $config_name" }
    set date [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -timezone :UTC]
    return [list $date [dict get $report verdict]]
}

# bench data

proc datasheet::data_lines {path what} {
    set lines {}
    foreach line [split [read_text $path $what] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend lines [join [regexp -all -inline {\S+} $line] " "]
    }
    return $lines
}

# model_gain.txt: {fraction transistor_db model_db} at each VCTRL point
proc datasheet::read_model_gain {path} {
    variable law_points
    set points {}
    foreach line [data_lines $path "model gain file"] {
        if {[llength $line] != 3} { fail "$path: cannot read '$line'" }
        lassign $line fraction transistor model
        set point [list [number $fraction $path] [number $transistor $path] [number $model $path]]
        if {[lindex $point 0] <= 0.0 || [lindex $point 0] >= 1.0} { fail "$path: VCTRL $fraction is not a fraction of VDD" }
        if {[llength $points] > 0 && [lindex $point 0] <= [lindex $points end 0]} { fail "$path: VCTRL does not rise at $fraction" }
        lappend points $point
    }
    if {[llength $points] != $law_points} { fail "$path: [llength $points] points, expected $law_points" }
    return $points
}

# corner.log of the trim bench: {fraction gain_db} at the held code
proc datasheet::read_law_log {path} {
    variable law_points
    set gains {}
    foreach line [split [read_text $path "trim log"] \n] {
        if {[regexp {^\s*[Ee]rror\y} $line]} { fail "$path: ngspice reported '[string trim $line]'" }
        if {[regexp {^gain_at\s*=\s*(\S+)\s+(\S*)\s*$} $line -> percent gain]} {
            lappend gains [list [expr {[number $percent $path] / 100.0}] [number $gain $path]]
        }
    }
    if {[llength $gains] != $law_points} { fail "$path: [llength $gains] gains, expected $law_points" }
    return $gains
}

# deviation of each gain from the least-squares line through all of them
proc datasheet::law_deviation {gains} {
    lassign [law::columns $gains] xs ys
    lassign [law::line_fit $xs $ys] offset slope
    set deviations {}
    foreach x $xs y $ys {
        lappend deviations [list $x [expr {$y - ($offset + $slope * $x)}]]
    }
    return $deviations
}

proc datasheet::printed {path name} {
    set text [read_text $path log]
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} { fail "$path prints no $name" }
    return [number $value $path]
}

# the model bench's own comparison at each corner, as its command printed it, with the
# codes and VCTRL steps of its gain_error_codeC_vSTEP lines
proc datasheet::model_figures {signoff corners} {
    set figures [dict create]
    set points {}
    foreach corner $corners {
        set log [file join [run_folder $signoff model $corner] command.log]
        foreach name {gain_error_db model_nf_db transistor_nf_db model_p1db_dbm transistor_p1db_dbm} {
            dict set figures $corner $name [printed $log $name]
        }
        set codes {}
        set steps {}
        foreach {- code step value} [regexp -all -inline -line {^gain_error_code(\d+)_v(\w+)\s*=\s*(\S+)\s*$} [read_text $log log]] {
            number $value $log
            lappend codes $code
            lappend steps $step
        }
        if {[llength $codes] == 0} { fail "$log prints no gain_error_codeC_vSTEP line" }
        set found [list [lsort -integer -unique $codes] [llength [lsort -unique $steps]]]
        if {$points ne "" && $found ne $points} { fail "$log compares other codes or steps than the first corner" }
        set points $found
    }
    dict set figures points $points
    return $figures
}

# a parameter file of the model bench as a dict
proc datasheet::read_parameters {path} {
    set parameters [dict create]
    foreach line [data_lines $path "parameter file"] {
        if {[llength $line] != 2} { fail "$path: cannot read '$line'" }
        dict set parameters [lindex $line 0] [number [lindex $line 1] $path]
    }
    return $parameters
}

# the ladder's loss from tap 0 to tap 3 in dB, as the model bench fitted it at each corner
proc datasheet::ladder_loss {signoff corners} {
    set losses {}
    foreach corner $corners {
        set path [file join [run_folder $signoff model $corner] params.txt]
        set parameters [read_parameters $path]
        set sizes {}
        foreach tap {0 3} {
            foreach part {re im} {
                if {![dict exists $parameters tap${tap}_$part]} { fail "$path has no tap${tap}_$part" }
            }
            lappend sizes [expr {hypot([dict get $parameters tap${tap}_re], [dict get $parameters tap${tap}_im])}]
        }
        if {[lindex $sizes 1] <= 0.0 || [lindex $sizes 0] <= 0.0} { fail "$path: a tap without gain" }
        lappend losses [expr {20.0 * log10([lindex $sizes 0] / [lindex $sizes 1])}]
    }
    return $losses
}

# every value of the rows that judge one figure (function.span_db)
proc datasheet::figure_values {config values figure} {
    set rows {}
    foreach row [entries $config spec] {
        if {[dict exists $row figure] && [dict get $row figure] eq $figure} { lappend rows [dict get $row name] }
    }
    set found {}
    foreach value $values {
        if {[lindex $value 0] in $rows} { lappend found [lindex $value 2] }
    }
    if {[llength $found] == 0} { fail "values.csv has no value of $figure" }
    return $found
}

# "48 to 54 dB", or "54 dB" where the ends round alike
proc datasheet::span_words {values format unit} {
    set low [format $format [tcl::mathfunc::min {*}$values]]
    set high [format $format [tcl::mathfunc::max {*}$values]]
    if {$low eq $high} { return "$low $unit" }
    return "$low to $high $unit"
}

# noise_sweep.txt: {frequency noise_density source_gain} over the band
proc datasheet::read_noise_sweep {path} {
    variable sweep_points
    set lines [data_lines $path "noise sweep"]
    if {[lindex $lines 0] ne "frequency sweep_noise sweep_gain" && ![regexp {^frequency sweep_noise \S+\.sweep_gain$} [lindex $lines 0]]} {
        fail "$path: unknown header '[lindex $lines 0]'"
    }
    set points {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3} { fail "$path: cannot read '$line'" }
        lassign $line frequency noise gain
        lappend points [list [number $frequency $path] [number $noise $path] [number $gain $path]]
    }
    if {[llength $points] != $sweep_points} { fail "$path: [llength $points] points, expected $sweep_points" }
    return $points
}

# noise figure in dB at each frequency, by the noise bench's own arithmetic
proc datasheet::noise_figure_sweep {points ohms} {
    set figures {}
    foreach point $points {
        lassign $point frequency noise gain
        lappend figures [list $frequency [expr {10.0 * log10([noise_figure::factor $noise $gain $ohms])}]]
    }
    return $figures
}

# s11_sweep.txt: dict VCTRL percent -> {frequency s11_db} pairs
proc datasheet::read_s11_sweep {path} {
    variable sweep_points
    set blocks [dict create]
    set step {}
    foreach line [data_lines $path "S11 sweep"] {
        if {[regexp {^frequency\s+s11_v(\d+)$} $line -> step]} {
            if {[dict exists $blocks $step]} { fail "$path: VCTRL $step % is written twice" }
            dict set blocks $step {}
            continue
        }
        if {$step eq ""} { fail "$path: data before any block header: '$line'" }
        if {[llength $line] != 2} { fail "$path: cannot read '$line'" }
        dict lappend blocks $step [list [number [lindex $line 0] $path] [number [lindex $line 1] $path]]
    }
    if {[dict size $blocks] == 0} { fail "$path holds no block" }
    dict for {step points} $blocks {
        if {[llength $points] != $sweep_points} { fail "$path: [llength $points] points at VCTRL $step %, expected $sweep_points" }
    }
    return $blocks
}

# the trim code that the ac bench wrote its S11 sweep at, from the file's first line
proc datasheet::s11_code {path} {
    set first [lindex [split [read_text $path "S11 sweep"] \n] 0]
    if {![regexp {^#.* at code (\d+)\y} $first -> code]} { fail "$path: no code in its first line '$first'" }
    return $code
}

# the worst S11 over every block at each frequency
proc datasheet::s11_envelope {blocks} {
    set envelope {}
    dict for {step points} $blocks {
        if {$envelope eq ""} {
            set envelope $points
            continue
        }
        set merged {}
        foreach old $envelope new $points {
            if {[lindex $old 0] != [lindex $new 0]} { fail "S11 blocks differ in frequency" }
            lappend merged [list [lindex $old 0] [expr {max([lindex $old 1], [lindex $new 1])}]]
        }
        set envelope $merged
    }
    return $envelope
}

proc datasheet::read_agc {path} {
    set text [string trim [read_text $path "AGC table"]]
    set lines [split $text \n]
    foreach line [lrange $lines 0 end-1] next [lrange $lines 1 end] {
        if {[llength [table_cells $line]] > 0 && [regexp {^\|(\s*:?-+:?\s*\|)+$} [string trim $next]]} { return $text }
    }
    fail "$path holds no markdown table"
}

proc datasheet::run_folder {signoff bench corner} {
    set folder [file join $signoff spec $bench $corner]
    if {![file isdirectory $folder]} { fail "no run folder $folder" }
    return $folder
}

proc datasheet::sample_folders {signoff bench corner} {
    set folders [glob -nocomplain -type d -directory [file join $signoff spec $bench] ${corner}_sample_*]
    if {[llength $folders] == 0} { fail "no sample run of $bench at $corner under $signoff" }
    return [lsort -dictionary $folders]
}

# plots

proc datasheet::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc datasheet::write_data {path blocks} {
    set text ""
    foreach block $blocks {
        foreach point $block { append text [join $point " "] \n }
        append text \n\n
    }
    write_file $path $text
}

# a tEXt chunk after IHDR, so that the picture says what made it
proc datasheet::mark_png {path comment} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n"} { fail "$path is not a PNG" }
    binary scan [string range $data 8 11] Iu length
    set header_end [expr {8 + 12 + $length}]
    set body "Comment\x00$comment"
    set chunk [binary format Iu [string length $body]]tEXt$body[binary format Iu [zlib crc32 tEXt$body]]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 $header_end-1]$chunk[string range $data $header_end end]
    close $channel
}

proc datasheet::gnuplot {work name image body} {
    set script [file join $work $name.gp]
    write_file $script "# generated by scripts/datasheet.tcl\nset terminal pngcairo size 640,400 font \",10\" noenhanced\nset output '$image'\nset grid\nset key below\nset offsets 0, 0, 0.5, 0.5\n$body"
    file delete $image
    if {[catch {exec gnuplot $script 2>@1} message]} { fail "gnuplot failed on $script: $message" }
    if {![file exists $image] || [file size $image] == 0} { fail "gnuplot wrote no $image" }
    mark_png $image "generated by scripts/datasheet.tcl (make datasheet)"
}

proc datasheet::colour {corners corner} {
    variable colours
    return [lindex $colours [expr {[lsearch -exact $corners $corner] % [llength $colours]}]]
}

proc datasheet::limit_line {value title} {
    return "$value with lines dashtype 2 linecolor rgb '#555555' title '$title'"
}

proc datasheet::plot_gain {signoff corners work image} {
    set plots {}
    foreach corner $corners {
        set points [read_model_gain [file join [run_folder $signoff model $corner] model_gain.txt]]
        set data [file join $work gain_$corner.dat]
        write_data $data [list $points]
        set colour [colour $corners $corner]
        lappend plots "'$data' using 1:2 with linespoints pointtype 7 pointsize 0.5 linecolor rgb '$colour' title '$corner transistors'"
        lappend plots "'$data' using 1:3 with lines dashtype 2 linecolor rgb '$colour' title '$corner model'"
    }
    gnuplot $work gain $image "set xlabel 'VCTRL / VDD'\nset ylabel 'gain (dB)'\nplot [join $plots {, }]\n"
}

proc datasheet::plot_law {signoff corners limit work image} {
    variable law_tolerance_db
    set plots {}
    foreach corner $corners {
        set blocks {}
        foreach folder [sample_folders $signoff trim $corner] {
            set deviations [law_deviation [read_law_log [file join $folder corner.log]]]
            set largest 0.0
            foreach point $deviations { set largest [expr {max($largest, abs([lindex $point 1]))}] }
            set printed [printed [file join $folder command.log] law_error_db]
            if {abs($largest - $printed) > $law_tolerance_db} {
                fail "$folder: the law error of corner.log is [format %.3f $largest] dB, the bench printed $printed"
            }
            lappend blocks $deviations
        }
        set data [file join $work law_$corner.dat]
        write_data $data $blocks
        set colour [colour $corners $corner]
        lappend plots "for \[i=0:[expr {[llength $blocks] - 1}]\] '$data' index i using 1:2 with lines linecolor rgb '$colour' title (i == 0 ? '$corner' : '')"
    }
    lappend plots [limit_line $limit limit] [limit_line -$limit {}]
    gnuplot $work law $image "set xlabel 'VCTRL / VDD'\nset ylabel 'deviation from the line (dB)'\nplot [join $plots {, }]\n"
}

proc datasheet::plot_noise {signoff corners limit work image} {
    variable nf_tolerance_db
    set plots {}
    foreach corner $corners {
        set folder [run_folder $signoff noise $corner]
        set log [file join $folder run.log]
        set printed [noise_figure::read_figures $log]
        set figures [noise_figure::figures_db $printed]
        if {![dict exists $figures 4]} { fail "$log has no noise figure at code 4" }
        set sweep [noise_figure_sweep [read_noise_sweep [file join $folder noise_sweep.txt]] [dict get $printed source_ohms]]
        if {abs([lindex $sweep end 0] - 770e6) > 1.0} { fail "$folder: the noise sweep ends at [lindex $sweep end 0] Hz, not 770 MHz" }
        if {abs([lindex $sweep end 1] - [dict get $figures 4]) > $nf_tolerance_db} {
            fail "$folder: the sweep gives [format %.3f [lindex $sweep end 1]] dB at 770 MHz, the bench [format %.3f [dict get $figures 4]] dB"
        }
        set data [file join $work noise_$corner.dat]
        write_data $data [list $sweep]
        lappend plots "'$data' using (\$1/1e6):2 with lines linewidth 2 linecolor rgb '[colour $corners $corner]' title '$corner'"
    }
    lappend plots [limit_line $limit limit]
    gnuplot $work noise $image "set xrange \[470:770\]\nset xlabel 'frequency (MHz)'\nset ylabel 'noise figure (dB)'\nplot [join $plots {, }]\n"
}

# returns the VCTRL steps in % of VDD and the code of the sweeps, the same at every corner
proc datasheet::plot_s11 {signoff corners limit work image} {
    set plots {}
    set sweep {}
    foreach corner $corners {
        set path [file join [run_folder $signoff ac $corner] s11_sweep.txt]
        set blocks [read_s11_sweep $path]
        set found [list [lsort -real [dict keys $blocks]] [s11_code $path]]
        if {$sweep ne "" && $found ne $sweep} { fail "$path holds other VCTRL steps or another code than the first corner" }
        set sweep $found
        set envelope [s11_envelope $blocks]
        set data [file join $work s11_$corner.dat]
        write_data $data [list $envelope]
        lappend plots "'$data' using (\$1/1e6):2 with lines linewidth 2 linecolor rgb '[colour $corners $corner]' title '$corner'"
    }
    lappend plots [limit_line $limit limit]
    gnuplot $work s11 $image "set xrange \[470:770\]\nset xlabel 'frequency (MHz)'\nset ylabel 'S11 (dB)'\nplot [join $plots {, }]\n"
    return $sweep
}

# a VCTRL step in % of VDD as the datasheet names it
proc datasheet::vctrl_words {percent} {
    if {$percent == 0} { return VSS }
    if {$percent == 100} { return VDD }
    return "[format %.2f [expr {$percent / 100.0}]] VDD"
}

# document

proc datasheet::figure {value} {
    if {$value == 0} { return 0 }
    if {abs($value) >= 1000} { return [format %.0f $value] }
    return [format %#.3g $value]
}

proc datasheet::cell {text} {
    return [string map {| \\|} $text]
}

proc datasheet::relative {from to} {
    set from [file split [file normalize $from]]
    set to [file split [file normalize $to]]
    while {[llength $from] > 0 && [lindex $from 0] eq [lindex $to 0]} {
        set from [lrange $from 1 end]
        set to [lrange $to 1 end]
    }
    return [file join {*}[lrepeat [llength $from] ..] {*}$to]
}

# the first result of a bench
proc datasheet::source_row {results bench} {
    foreach result $results {
        if {[dict get $result bench] eq $bench} { return $result }
    }
    fail "no row of bench $bench"
}

# a list as words: "0, 4 and 7"
proc datasheet::series {items} {
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# facts: span (gain span values in dB), ladder (tap 0 over tap 3 in dB at each corner),
# s11 (VCTRL steps in % of VDD and the code of the S11 sweeps)
proc datasheet::document {options config results unmet pending run agc images model facts} {
    lassign $run date verdict
    set corners [entries $config corner]
    set names {}
    set supplies {}
    set temperatures {}
    foreach corner $corners {
        lappend names [dict get $corner name]
        lappend supplies [number [dict get $corner vdd] "vdd of corner [dict get $corner name]"]
        lappend temperatures [number [dict get $corner temp] "temp of corner [dict get $corner name]"]
    }
    set supply_words [span_words $supplies %.2f V]
    set temperature_words [span_words $temperatures %.0f C]
    lassign [dict get $facts s11] s11_steps s11_code
    set here [file dirname [dict get $options -out]]
    set agc_date [clock format [file mtime [dict get $options -agc]] -format "%Y-%m-%d %H:%M UTC" -timezone :UTC]

    set text "# noon-ladder datasheet\n\n"
    append text "This file is generated by `scripts/datasheet.tcl` with `make datasheet`, and is rebuilt, never edited. "
    append text "It was made from the sign-off run of $date (`[dict get $options -signoff]`, verdict SIGNOFF $verdict), "
    append text "the model bench's run folders of that run, `[dict get $options -pending]` and the AGC table that `make agc` wrote on $agc_date.\n\n"

    append text "## Design\n\n"
    append text "noon-ladder is a single-ended variable-gain LNA for the 470 to 770 MHz front end of a one-segment ISDB-T tuner, on SKY130 1.8 V devices. "
    append text "One control voltage steers [span_words [dict get $facts span] %.0f dB] of gain continuously (the span of the `function` bench over the corners in the sign-off run), and a 3-bit trim code straightens the dB law so that the tuner's AGC loop sees a constant slope.\n\n"
    append text "The input drives a three-section capacitive ladder with taps T0 to T3. Each tap feeds a cascoded common-source cell, and the four cells share one load at OUT. "
    append text "A cascade of differential pairs steers one constant tail current between the gate biases of the cells. "
    append text "As VCTRL rises the current moves from cell 0 to cell 3, and the gain falls by the ladder's [span_words [dict get $facts ladder] %.1f dB] from tap 0 to tap 3 (as the `model` bench fitted its taps at each corner). "
    append text "A differential pair with one gate at AC ground turns the single-ended output into the differential drive of the mixers. "
    append text "The circuit is the MOS form of the ladder LNA in \"A Digital Terrestrial Television 1-segment Tuner for Mobile Appliances\" (section 2, figure 4).\n\n"
    append text "The ladder, the gain cells and the steering are drawn in Magic and placed as one core, which is extracted whole. "
    append text "The termination, the cascode bias and the buffer are schematics. An external coil resonates the input capacitance near 600 MHz.\n\n"
    append text "!\[layout of the core\]([relative $here [dict get $options -layout]])\n\n"

    append text "## Ports\n\n"
    append text "| Port | Direction | Description |\n|---|---|---|\n"
    append text "| RFIN | input | RF input, 50 ohm, DC at 0 V through the external coil |\n"
    append text "| OUTP, OUTN | output | differential output into the mixer input |\n"
    append text "| VCTRL | input | gain control, ratiometric: 0.40 VDD (VCTRL_MIN) gives the highest gain, 0.80 VDD (VCTRL_MAX) the lowest |\n"
    append text "| TRIM2..TRIM0 | input | static law trim code, CMOS levels; open pins give code 4 |\n"
    append text "| ITAIL | input | 100 uA reference current sunk by the IP |\n"
    append text "| VDD, VSS | supply | $supply_words |\n\n"

    append text "## Operating conditions\n\n"
    append text "The IP works from $supply_words and from $temperature_words, over 470 to 770 MHz from a 50 ohm source. "
    append text "Every row of the specification is judged at the corners below.\n\n"
    append text "| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |\n|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
        append text "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | $res | $cap |\n"
    }
    append text \n

    append text "## Results\n\n"
    append text "Every figure below comes from the sign-off run of $date. "
    append text "The source is read from the cells file of each of the bench's run folders: a cell that signoff took from the project's extraction is named, every other cell is its schematic with estimated wire loads, and a run that left the real-number model's output also ran the model. "
    append text "Where a row has mismatch samples, each corner shows the worst sample. A blank corner is one at which the row is not judged. "
    append text "The status is the one that signoff gave the row in its table, word for word.\n\n"
    append text "| Row | Bench | Source | Limit | [join $names { | }] | Status |\n"
    append text "|---|---|---|---|[string repeat ---| [llength $names]]---|\n"
    foreach result $results {
        set bench "`[dict get $result bench]`"
        if {[dict get $result samples] > 0} { append bench ", [dict get $result samples] samples" }
        set limit [string trim "[dict get $result limits] [dict get $result unit]"]
        set line "| [cell [dict get $result about]] | $bench | [dict get $result source] | $limit |"
        foreach name $names {
            set by_corner [dict get $result by_corner]
            append line " [expr {[dict exists $by_corner $name] ? [figure [dict get $by_corner $name]] : {}}] |"
        }
        append text "$line [dict get $result status] |\n"
    }
    append text \n

    append text "## Unmet rows\n\n"
    if {[llength $unmet] == 0} {
        append text "Every row of the specification is met.\n\n"
    } else {
        append text "The rows below are not met in this run. Each binding row stands in `signoff/pending` with the reason and best figure given here.\n\n"
        append text "| Row | Limit | Worst in this run | Reason and best figure |\n|---|---|---|---|\n"
        foreach item $unmet {
            lassign $item result reason
            set worst [expr {[dict get $result worst] eq "" ? "not measured" : [string trim "[figure [dict get $result worst]] [dict get $result unit] at [dict get $result where]"]}]
            append text "| `[dict get $result name]` | [string trim "[dict get $result limits] [dict get $result unit]"] | $worst | [cell $reason] |\n"
        }
        append text \n
    }
    set others {}
    foreach item $pending {
        if {[lindex [split [lindex $item 0] :] 1] ne "spec"} { lappend others $item }
    }
    if {[llength $others] > 0} {
        append text "Other open items of `signoff/pending`:\n\n| Item | Reason |\n|---|---|\n"
        foreach item $others {
            append text "| `[lindex $item 0]` | [cell [lindex $item 1]] |\n"
        }
        append text \n
    }

    append text "## Model against transistors\n\n"
    append text "The `model` bench fits the real-number model's parameters to block runs at each corner (the steering against VCTRL at every code, each cell's gain against its current, the ladder's taps, the buffer, the hold-offs and cell 0's gain against its T0 swing) and runs the model in Icarus beside the whole LNA's schematics. "
    lassign [dict get $model points] model_codes model_steps
    append text "The gain difference is the largest over $model_steps VCTRL steps at codes [series $model_codes] at 770 MHz, and is the row `model_agreement`. "
    append text "The model's noise figure takes its noise contributions from a run at 0.45 VDD and is compared at VCTRL_MIN, code 4. Its input P1dB at VCTRL_MAX comes from cell 0 turning on under the swing at T0, beside the `p1db` procedure on the schematics. "
    append text "The noise figure and P1dB are printed for comparison and gate nothing.\n\n"
    append text "| Corner | Gain difference (dB) | Noise figure, model (dB) | Noise figure, transistors (dB) | P1dB, model (dBm) | P1dB, transistors (dBm) |\n|---|---|---|---|---|---|\n"
    foreach name $names {
        set line "| $name |"
        foreach figure {gain_error_db model_nf_db transistor_nf_db model_p1db_dbm transistor_p1db_dbm} {
            append line " [figure [dict get $model $name $figure]] |"
        }
        append text "$line\n"
    }
    append text "\nA transistor P1dB of 5 dBm means that the gain had not moved by 1 dB at +5 dBm, the top of the sweep.\n\n"

    append text "## Characteristics\n\n"
    append text "The plots are from the same sign-off run of $date, at every corner.\n\n"
    append text "### Gain against VCTRL\n\n"
    append text "Gain of the schematics (transistors, points) and of the real-number model (dashed) at each VCTRL step, as the `model` bench wrote them in `model_gain.txt`.\n\n"
    append text "!\[gain against VCTRL\]([relative $here [dict get $images gain]])\n\n"
    append text "### Law error after trim\n\n"
    append text "Deviation of the gain at 770 MHz from its least-squares line in dB, with the code that the trim program chose at 25 C held at the corner, for every mismatch sample of the `trim` bench ([dict get [source_row $results trim] source]).\n\n"
    append text "!\[law error after trim\]([relative $here [dict get $images law]])\n\n"
    append text "### Noise figure against frequency\n\n"
    append text "Noise figure at VCTRL_MIN and code 4 from a 50 ohm source at 290 K, from the `noise` bench ([dict get [source_row $results noise] source]).\n\n"
    append text "!\[noise figure against frequency\]([relative $here [dict get $images noise]])\n\n"
    append text "### S11 across the band\n\n"
    append text "Worst S11 over the [llength $s11_steps] VCTRL steps from [vctrl_words [lindex $s11_steps 0]] to [vctrl_words [lindex $s11_steps end]] at code $s11_code, from the `ac` bench ([dict get [source_row $results ac] source]).\n\n"
    append text "!\[S11 across the band\]([relative $here [dict get $images s11]])\n\n"

    append text "## AGC loop\n\n"
    append text "The table below is copied unchanged from `[dict get $options -agc]`, which `make agc` wrote on $agc_date by running the AGC loop around the real-number model in Icarus. Its figures come from the model, not from transistors.\n\n"
    append text $agc\n
    return $text
}

proc datasheet::build {options} {
    set config [read_config [dict get $options -config]]
    set config_name [file rootname [file tail [dict get $options -config]]]
    set signoff [dict get $options -signoff]
    set run [read_report [file join $signoff report.json] $config_name]
    set table [read_table [file join $signoff spec table.md]]
    set values [read_values [file join $signoff spec values.csv]]
    set results [with_sources $signoff [results $config $table $values]]
    set pending [read_pending [dict get $options -pending]]
    set unmet [unmet $results $pending $config_name]
    set agc [read_agc [dict get $options -agc]]
    if {![file isfile [dict get $options -layout]]} { fail "no layout picture [dict get $options -layout]" }

    set corners {}
    foreach corner [entries $config corner] { lappend corners [dict get $corner name] }
    set work [dict get $options -work]
    file delete -force $work
    file mkdir $work
    set images [dict create]
    foreach name {gain law noise s11} { dict set images $name [file join $work $name.png] }
    plot_gain $signoff $corners $work [dict get $images gain]
    plot_law $signoff $corners [dict get [spec_row $config law_error] max] $work [dict get $images law]
    plot_noise $signoff $corners [dict get [spec_row $config noise_figure] max] $work [dict get $images noise]
    set facts [dict create span [figure_values $config $values function.span_db] ladder [ladder_loss $signoff $corners]]
    dict set facts s11 [plot_s11 $signoff $corners [dict get [spec_row $config s11] max] $work [dict get $images s11]]

    # everything is made before the committed files are touched
    set plots [dict get $options -plots]
    set placed [dict create]
    dict for {name image} $images {
        dict set placed $name [file join $plots [dict get {gain gain_vctrl.png law law_error.png noise noise_figure.png s11 s11.png} $name]]
    }
    set text [document $options $config $results $unmet $pending $run $agc $placed [model_figures $signoff $corners] $facts]
    file mkdir $plots
    dict for {name image} $images {
        file copy -force $image [dict get $placed $name]
    }
    write_file [dict get $options -out] $text
    return [dict get $options -out]
}

proc datasheet::main {arguments} {
    variable defaults
    set options $defaults
    if {[llength $arguments] % 2 != 0} {
        puts stderr "usage: datasheet.tcl \[[join [dict keys $defaults] { VALUE] [}] VALUE\]"
        return 2
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            puts stderr "datasheet: unknown option $key"
            return 2
        }
        dict set options $key $value
    }
    if {[catch {build $options} message]} {
        puts stderr "datasheet: $message"
        return 1
    }
    puts "datasheet: wrote $message"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [datasheet::main $argv]
}
