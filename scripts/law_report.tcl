#!/usr/bin/env tclsh
# prints the law calculation behind doc/notes/law-calculation.md

source [file join [file dirname [info script]] law.tcl]

set params $law::design
set corner_names {tt ss_cold ss_hot ff_hot}
set gain_points {0.50 0.60 0.70}

proc three_gains {params corner code} {
    set points {}
    foreach v $::gain_points {
        lappend points [list $v [law::gain_db $params $corner $code $v]]
    }
    return $points
}

puts "switch points [dict get $params vr], trim [dict get $params trim_action] step [dict get $params trim_step]"
puts [format "%-8s %8s %8s %8s %10s %10s" corner width ib0_min ib2_max error_db span_db]
foreach name $corner_names {
    set corner [dict get $law::corners $name]
    set ib0 [lindex [law::split $params $corner 4 0.40] 0]
    set ib2 [lindex [law::split $params $corner 4 0.80] 2]
    set span [expr {[law::gain_db $params $corner 4 0.40] - [law::gain_db $params $corner 4 0.80]}]
    puts [format "%-8s %8.4f %8.3f %8.4f %10.2f %10.1f" $name [law::width $params $corner] \
        $ib0 $ib2 [law::law_error $params $corner 4] $span]
}

# placement scan about the design point
puts "\nplacement scan (law error at code 4, dB)"
puts [format "%-6s %-6s %-6s %8s %8s %8s %8s" vr1 vr2 vr3 tt ss_cold ss_hot ff_hot]
lassign [dict get $params vr] vr1 vr2 vr3
foreach shift {-0.01 0.0 0.01} {
    foreach stretch {-0.01 0.0 0.01} {
        set trial [list [expr {$vr1 + $shift - $stretch}] [expr {$vr2 + $shift}] [expr {$vr3 + $shift + $stretch}]]
        set scan [dict replace $params vr $trial]
        set row [format "%-6.4f %-6.4f %-6.4f" {*}$trial]
        foreach name $corner_names {
            append row [format " %8.2f" [law::law_error $scan [dict get $law::corners $name] 4]]
        }
        puts $row
    }
}

# bow against code for each trim action
foreach action {vr2 span} {
    set trial [dict replace $params trim_action $action]
    set corner [dict get $law::corners tt]
    set row "bow against code, $action:"
    foreach code {0 1 2 3 4 5 6 7} {
        append row [format " %6.2f" [law::bow [three_gains $trial $corner $code]]]
    }
    puts $row
    set row "law error against code, $action:"
    foreach code {0 1 2 3 4 5 6 7} {
        append row [format " %6.2f" [law::law_error $trial $corner $code]]
    }
    puts $row
}

# mismatch samples: switch-point offsets and cell gain offsets, code picked from three gains at tt
proc gaussian {} {
    set u1 [expr {max(rand(), 1e-12)}]
    set u2 [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u1)) * cos(6.283185307 * $u2)}]
}

proc pick_code {params bow_target sensitivity} {
    set measured [law::bow [three_gains $params [dict get $law::corners tt] 4]]
    set code [expr {4 + round(($bow_target - $measured) / $sensitivity)}]
    return [expr {max(0, min(7, $code))}]
}

set sigma_vr [expr {2.0e-3 / 1.8}]
set sigma_cell_db 0.5
foreach action {vr2 span} {
    expr {srand(7)}
    set trial [dict replace $params trim_action $action]
    set tt [dict get $law::corners tt]
    set bow_target [law::bow [three_gains $trial $tt 4]]
    set sensitivity [expr {([law::bow [three_gains $trial $tt 5]] - [law::bow [three_gains $trial $tt 3]]) / 2.0}]
    set worst_before 0.0
    set worst_after 0.0
    set sum_before 0.0
    set sum_after 0.0
    for {set sample 0} {$sample < 200} {incr sample} {
        set mismatch [dict replace $trial \
            vr_offset [list [expr {$sigma_vr * [gaussian]}] [expr {$sigma_vr * [gaussian]}] [expr {$sigma_vr * [gaussian]}]] \
            cell_offset_db [list 0.0 [expr {$sigma_cell_db * [gaussian]}] [expr {$sigma_cell_db * [gaussian]}] [expr {$sigma_cell_db * [gaussian]}]]]
        set code [pick_code $mismatch $bow_target $sensitivity]
        foreach name $corner_names {
            set corner [dict get $law::corners $name]
            set before [law::law_error $mismatch $corner 4]
            set after [law::law_error $mismatch $corner $code]
            if {$before > $worst_before} { set worst_before $before }
            if {$after > $worst_after} { set worst_after $after }
            set sum_before [expr {$sum_before + $before}]
            set sum_after [expr {$sum_after + $after}]
        }
    }
    puts [format "trim %-4s: sensitivity %.3f dB/code, bow target %.3f dB, 200 samples x 4 corners: mean %.2f -> %.2f dB, worst %.2f -> %.2f dB" \
        $action $sensitivity $bow_target [expr {$sum_before / 800}] [expr {$sum_after / 800}] $worst_before $worst_after]
}

# plain pairs against reference-leg degeneration, each with its own best
# switch points and steps (coordinate search, ends held to the 80 % and 1 % rules)
proc placement_cost {params} {
    set worst 0.0
    set penalty 0.0
    foreach name {tt ss_cold ss_hot ff_hot} {
        set corner [dict get $law::corners $name]
        set worst [expr {max($worst, [law::law_error $params $corner 4])}]
        set ib2 [lindex [law::split $params $corner 4 0.80] 2]
        set ib0 [lindex [law::split $params $corner 4 0.40] 0]
        set penalty [expr {$penalty + 100.0 * max(0.0, $ib2 - 0.01) + 10.0 * max(0.0, 0.72 - $ib0) + 10.0 * max(0.0, $ib0 - 0.88)}]
    }
    return [expr {$worst + $penalty}]
}

proc with_placement {params x} {
    lassign $x vr1 vr2 vr3 step1 step2
    return [dict replace $params vr [list $vr1 $vr2 $vr3] steps_db [list $step1 $step2 [expr {52.0 - $step1 - $step2}]]]
}

puts "\nbest placement for each pair: degeneration is the drop across the reference resistor at the full tail (fraction of VDD), n the pairs' slope factor"
foreach {degeneration pair_n} {0.0 1.35 0.02 1.35 0.04 1.35 0.0 1.6 0.0 1.9} {
    set base [dict replace $params degeneration $degeneration pair_n $pair_n]
    set x {0.43 0.56 0.69 17.5 17.5}
    set moves {0.01 0.01 0.01 1.0 1.0}
    set cost [placement_cost [with_placement $base $x]]
    for {set round 0} {$round < 12} {incr round} {
        set improved 0
        for {set k 0} {$k < 5} {incr k} {
            foreach sign {1 -1} {
                set trial $x
                lset trial $k [expr {[lindex $x $k] + $sign * [lindex $moves $k]}]
                set trial_cost [placement_cost [with_placement $base $trial]]
                if {$trial_cost < $cost} {
                    set x $trial
                    set cost $trial_cost
                    set improved 1
                }
            }
        }
        if {!$improved} { set moves [lmap move $moves {expr {$move / 2.0}}] }
    }
    puts [format "degeneration %.2f, n %.2f: worst law error %.2f dB at vr %s, steps %s dB" $degeneration $pair_n $cost \
        [lmap value [lrange $x 0 2] {format %.4f $value}] [lmap value [lrange $x 3 4] {format %.2f $value}]]
}
