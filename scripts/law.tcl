# gain law of the steered ladder: stacked logistic pair splits into cells with an EKV gm

namespace eval law {
    variable k_over_q 8.617333e-5

    # design point, fractions of VDD unless noted. Each pair is {switch point,
    # control gain, cell fed by its reference side}; the control side of the
    # last pair feeds cell 3. A control gain below 1 widens the pair's transition
    # by the attenuator in front of it.
    variable design [dict create \
        pairs {{0.424 1.0 0} {0.440 1.0 0} {0.545 0.64 1} {0.664 0.64 2}} \
        trimmed_pair 2 \
        trim_step 0.0031 \
        boost 0.09 \
        boost_vr 0.460 \
        steps_db {16.3 22.2 19.0} \
        cell_n 1.52 \
        total_ma 15.0 \
        ispec_ma {7.0 3.5 3.5 3.5}]

    # corners of the specification: vdd, temperature, relative mobility of the
    # cells and the natural transition width of a steering pair in VDD, fitted
    # to the steering bench at that corner
    variable corners [dict create \
        tt      {vdd 1.80 temp  25 mobility 1.00 width 0.0224} \
        ss_cold {vdd 1.62 temp -30 mobility 1.12 width 0.0223} \
        ss_hot  {vdd 1.62 temp  85 mobility 0.72 width 0.0304} \
        ff_hot  {vdd 1.98 temp  85 mobility 0.86 width 0.0229}]
}

proc law::logistic {x} {
    if {$x > 40} { return 1.0 }
    if {$x < -40} { return [expr {exp($x)}] }
    return [expr {1.0 / (1.0 + exp(-$x))}]
}

# switch points after the trim code acts on the trimmed pair
proc law::switch_points {params code} {
    set points {}
    set index 0
    foreach pair [dict get $params pairs] {
        set vr [lindex $pair 0]
        if {$index == [dict get $params trimmed_pair]} {
            set vr [expr {$vr + [dict get $params trim_step] * ($code - 4)}]
        }
        if {[dict exists $params vr_offset]} {
            set vr [expr {$vr + [lindex [dict get $params vr_offset] $index]}]
        }
        lappend points $vr
        incr index
    }
    return $points
}

proc law::width {params corner} {
    return [dict get $corner width]
}

# share of the tail in each cell at control voltage v (fraction of VDD)
proc law::split {params corner code v} {
    set w [width $params $corner]
    set shares {0.0 0.0 0.0 0.0}
    set rest 1.0
    foreach pair [dict get $params pairs] vr [switch_points $params $code] {
        lassign $pair unused gain cell
        set s [logistic [expr {($v - $vr) * $gain / $w}]]
        lset shares $cell [expr {[lindex $shares $cell] + $rest * (1.0 - $s)}]
        set rest [expr {$rest * $s}]
    }
    lset shares 3 [expr {[lindex $shares 3] + $rest}]
    set head [expr {[dict get $params boost] * (1.0 - [logistic [expr {($v - [dict get $params boost_vr]) / $w}]])}]
    lset shares 0 [expr {[lindex $shares 0] + $head}]
    return $shares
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

# cell currents in mA at control voltage v
proc law::currents {params corner code v} {
    set currents {}
    foreach fraction [split $params $corner $code $v] {
        lappend currents [expr {[dict get $params total_ma] * $fraction}]
    }
    return $currents
}

# gain in dB, up to a constant, at control voltage v
proc law::gain_db {params corner code v} {
    set tap 1.0
    set sum 0.0
    set offsets [expr {[dict exists $params cell_offset_db] ? [dict get $params cell_offset_db] : {0 0 0 0}}]
    foreach current [currents $params $corner $code $v] cell {0 1 2 3} offset $offsets {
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

# a list of {x y} points as the two lists {xs ys}
proc law::columns {points} {
    set xs {}
    set ys {}
    foreach point $points {
        lappend xs [lindex $point 0]
        lappend ys [lindex $point 1]
    }
    return [list $xs $ys]
}

# least-squares line through (x, y), as {offset slope}
proc law::line_fit {xs ys} {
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
    return [list $offset $slope]
}

# largest deviation from the least-squares line through (x, y)
proc law::line_error {xs ys} {
    lassign [line_fit $xs $ys] offset slope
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
