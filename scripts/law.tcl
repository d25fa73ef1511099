# gain law of the steered ladder: logistic pair splits into cells with an EKV gm

namespace eval law {
    variable k_over_q 8.617333e-5

    # design point, fractions of VDD unless noted
    variable design [dict create \
        vr {0.428 0.556 0.688} \
        trim_step 0.004 \
        trim_action vr2 \
        steps_db {15.5 18.2 18.3} \
        pair_n 1.35 \
        degeneration 0.0 \
        cell_n 1.52 \
        total_ma 15.0 \
        ispec_ma {7.0 3.5 3.5 3.5} \
        temp_ref 25.0]

    # corners of the specification: vdd, temperature, relative mobility of the cells
    variable corners [dict create \
        tt      {vdd 1.80 temp  25 mobility 1.00} \
        ss_cold {vdd 1.62 temp -30 mobility 1.12} \
        ss_hot  {vdd 1.62 temp  85 mobility 0.72} \
        ff_hot  {vdd 1.98 temp  85 mobility 0.86}]
}

proc law::logistic {x} {
    if {$x > 40} { return 1.0 }
    if {$x < -40} { return [expr {exp($x)}] }
    return [expr {1.0 / (1.0 + exp(-$x))}]
}

# switch points after the trim code acts
proc law::switch_points {params code} {
    lassign [dict get $params vr] vr1 vr2 vr3
    set shift [expr {([dict get $params trim_step]) * ($code - 4)}]
    switch [dict get $params trim_action] {
        vr2  { set vr2 [expr {$vr2 + $shift}] }
        span {
            set vr1 [expr {$vr1 - $shift}]
            set vr3 [expr {$vr3 + $shift}]
        }
        default { error "unknown trim action [dict get $params trim_action]" }
    }
    if {[dict exists $params vr_offset]} {
        lassign [dict get $params vr_offset] o1 o2 o3
        set vr1 [expr {$vr1 + $o1}]
        set vr2 [expr {$vr2 + $o2}]
        set vr3 [expr {$vr3 + $o3}]
    }
    return [list $vr1 $vr2 $vr3]
}

proc law::width {params corner} {
    variable k_over_q
    set temp [dict get $corner temp]
    return [expr {[dict get $params pair_n] * $k_over_q * ($temp + 273.15) / [dict get $corner vdd]}]
}

# share of a pair's tail on its VCTRL side. The reference leg alone carries a
# resistor dropping degeneration x its own share of the full tail, so the VCTRL
# legs (which carry the later pairs' current) add no drop to the stack.
proc law::pair {w drop dv} {
    if {$drop <= 0.0} { return [logistic [expr {$dv / $w}]] }
    # solve dv = w ln(s / (1 - s)) + (1 - s) drop for the VCTRL share s
    set low 0.0
    set high 1.0
    for {set i 0} {$i < 60} {incr i} {
        set s [expr {0.5 * ($low + $high)}]
        if {$s <= 0.0} { set residual -1e9 } elseif {$s >= 1.0} { set residual 1e9 } else {
            set residual [expr {$w * log($s / (1.0 - $s)) + (1.0 - $s) * $drop - $dv}]
        }
        if {$residual > 0} { set high $s } else { set low $s }
    }
    return [expr {0.5 * ($low + $high)}]
}

# share of the tail in each cell at control voltage v (fraction of VDD)
proc law::split {params corner code v} {
    set w [width $params $corner]
    set drop [dict get $params degeneration]
    lassign [switch_points $params $code] vr1 vr2 vr3
    set p1 [pair $w $drop [expr {$v - $vr1}]]
    set p2 [pair $w [expr {$drop * $p1}] [expr {$v - $vr2}]]
    set p3 [pair $w [expr {$drop * $p1 * $p2}] [expr {$v - $vr3}]]
    return [list [expr {1.0 - $p1}] [expr {$p1 * (1.0 - $p2)}] \
                 [expr {$p1 * $p2 * (1.0 - $p3)}] [expr {$p1 * $p2 * $p3}]]
}

proc law::gm {params corner cell current_ma} {
    variable k_over_q
    set ut [expr {$k_over_q * ([dict get $corner temp] + 273.15)}]
    set n [dict get $params cell_n]
    set t_ratio [expr {([dict get $corner temp] + 273.15) / 298.15}]
    set ispec [expr {[lindex [dict get $params ispec_ma] $cell] * [dict get $corner mobility] * $t_ratio * $t_ratio}]
    set ic [expr {$current_ma / $ispec}]
    return [expr {$current_ma * 1e-3 / ($n * $ut) / (0.5 + sqrt(0.25 + $ic))}]
}

# gain in dB, up to a constant, at control voltage v
proc law::gain_db {params corner code v} {
    set fractions [split $params $corner $code $v]
    set tap 1.0
    set sum 0.0
    set offsets [expr {[dict exists $params cell_offset_db] ? [dict get $params cell_offset_db] : {0 0 0 0}}]
    foreach fraction $fractions cell {0 1 2 3} offset $offsets {
        set current [expr {[dict get $params total_ma] * $fraction}]
        set sum [expr {$sum + $tap * [gm $params $corner $cell $current] * pow(10.0, $offset / 20.0)}]
        if {$cell < 3} {
            set tap [expr {$tap * pow(10.0, -[lindex [dict get $params steps_db] $cell] / 20.0)}]
        }
    }
    return [expr {20.0 * log10($sum)}]
}

proc law::control_points {} {
    set points {}
    for {set i 0} {$i <= 16} {incr i} {
        lappend points [expr {0.40 + 0.025 * $i}]
    }
    return $points
}

# largest deviation from the least-squares line through (x, y)
proc law::line_error {xs ys} {
    set n [llength $xs]
    if {$n < 3 || [llength $ys] != $n} { error "line fit needs at least 3 pairs, got $n and [llength $ys]" }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} { error "line fit got '$value'" }
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set worst 0.0
    foreach x $xs y $ys {
        set deviation [expr {abs($y - ($offset + $slope * $x))}]
        if {$deviation > $worst} { set worst $deviation }
    }
    return $worst
}

proc law::law_error {params corner code} {
    set xs [control_points]
    set ys {}
    foreach v $xs { lappend ys [gain_db $params $corner $code $v] }
    return [line_error $xs $ys]
}

# middle gain above the chord through the outer two: the shape that three gains can see
proc law::bow {points} {
    lassign $points first middle last
    lassign $first x1 y1
    lassign $middle x2 y2
    lassign $last x3 y3
    return [expr {$y2 - ($y1 + ($y3 - $y1) * ($x2 - $x1) / ($x3 - $x1))}]
}
