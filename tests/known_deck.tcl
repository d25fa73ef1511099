# runs a bench deck in plain ngspice with known circuits in place of its includes,
# so that the figures the deck computes can be checked against a known answer

namespace eval known_deck {}

# deck: the bench, relative to the project's root (benches/ac.sp)
# fixtures: pairs of an include path as the deck names it, relative to the deck's
# folder (../spice/testbed.spice), and the known circuit's file
# -cells FILES: included under the title line, where signoff puts the models, the
# corner's parameters and the cells that the deck instantiates by name
# -edit {FROM TO}: a text of the deck replaced in the copy, which must hold it
# returns the figures printed as "name = number", as a dict
proc known_deck::run {root folder deck fixtures args} {
    set options [dict merge {-cells {} -edit {}} $args]
    file delete -force $folder
    set bench_dir [file join $folder [file dirname $deck]]
    file mkdir $bench_dir
    set text [read_file [file join $root $deck]]
    foreach {from to} [dict get $options -edit] {
        if {[string first $from $text] < 0} { error "known_deck: no '$from' in $deck" {} {KNOWN_DECK EDIT} }
        set text [string map [list $from $to] $text]
    }
    set title_end [string first \n $text]
    set includes ""
    foreach path [dict get $options -cells] {
        set copy [file join $folder [file tail $path]]
        file copy -force $path $copy
        append includes ".include [file normalize $copy]\n"
    }
    set channel [open [file join $bench_dir [file tail $deck]] w]
    puts -nonewline $channel [string range $text 0 $title_end]$includes[string range $text $title_end+1 end]
    close $channel
    foreach {include known} $fixtures {
        set target [file normalize [file join $bench_dir $include]]
        file mkdir [file dirname $target]
        file copy -force $known $target
    }
    set log [file join $folder run.log]
    set here [pwd]
    cd $bench_dir
    set failed [catch {exec ngspice -b [file tail $deck] > $log 2>@1}]
    cd $here
    set text [read_file $log]
    if {$failed || [regexp -line {^\s*[Ee]rror|^.*: no such vector} $text]} {
        error "known_deck: $deck did not run, see $log" {} {KNOWN_DECK RUN}
    }
    return [figures $text]
}

proc known_deck::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# every "name = number" line; a name printed twice or a value that is no number fails
proc known_deck::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "known_deck: $name is not a number: $value" {} {KNOWN_DECK VALUE}
        }
        if {[dict exists $result $name]} {
            error "known_deck: $name printed twice" {} {KNOWN_DECK TWICE}
        }
        dict set result $name $value
    }
    return $result
}
