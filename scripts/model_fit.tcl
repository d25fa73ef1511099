# fits of the real-number model's block equations to block simulations

source [file join [file dirname [file normalize [info script]]] law.tcl]

namespace eval model_fit {}

proc model_fit::fail {message} {
    return -code error -errorcode {MODEL INPUT} $message
}

proc model_fit::check_numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$what holds '$value'"
        }
    }
}

# least-squares line y = offset + slope x, the law calculation's own fit
proc model_fit::line {xs ys} {
    check_numbers [concat $xs $ys] "line fit"
    if {[catch {law::line_fit $xs $ys} result]} { fail $result }
    lassign $result offset slope
    if {![string is double -strict $slope] || [string match -nocase *n* $slope]} { fail "line fit over one x value" }
    return $result
}

proc model_fit::logistic {x} {
    if {$x > 40} { return 1.0 }
    if {$x < -40} { return [expr {exp($x)}] }
    return [expr {1.0 / (1.0 + exp(-$x))}]
}

proc model_fit::logit {share} {
    return [expr {log($share / (1.0 - $share))}]
}

# switch point and width of s = logistic((x - vr) / w), from the points with
# low < s < high: by default 0.01 to 0.99, where a pair's share is well above the
# mirrors' leakage
proc model_fit::pair {xs shares {low 0.01} {high 0.99}} {
    check_numbers [concat $xs $shares] "pair fit"
    set fx {}
    set fy {}
    foreach x $xs share $shares {
        if {$share > $low && $share < $high} {
            lappend fx $x
            lappend fy [logit $share]
        }
    }
    if {[llength $fx] < 3} { fail "pair fit: [llength $fx] points inside its transition" }
    lassign [line $fx $fy] offset slope
    if {$slope <= 0.0} { fail "pair fit: the share does not rise with the control" }
    return [list [expr {-$offset / $slope}] [expr {1.0 / $slope}]]
}

# the head: two pairs in cascade pass g = s((x - a) / wa) s((x - b) / wb). The
# search runs in logit space, where the tail 1 - g (the current left in cell 0)
# weighs as much as the turn-on, down to 0.2 % of the tail, above the leakage
proc model_fit::head_error {xs targets first first_width second second_width} {
    set sum 0.0
    foreach x $xs target $targets {
        set g [expr {[logistic [expr {($x - $first) / $first_width}]] * [logistic [expr {($x - $second) / $second_width}]]}]
        if {$g <= 0.0 || $g >= 1.0} { return 1e300 }
        set sum [expr {$sum + pow([logit $g] - $target, 2)}]
    }
    return $sum
}

proc model_fit::head {xs shares} {
    check_numbers [concat $xs $shares] "head fit"
    set fx {}
    set targets {}
    foreach x $xs share $shares {
        if {$share > 0.01 && $share < 0.998} {
            lappend fx $x
            lappend targets [logit $share]
        }
    }
    if {[llength $fx] < 5} { fail "head fit: [llength $fx] points inside its transition" }
    lassign [pair $xs $shares] centre width
    set point [list [expr {$centre - 0.5 * $width}] [expr {0.7 * $width}] [expr {$centre + 0.5 * $width}] [expr {0.7 * $width}]]
    set steps [list [expr {0.25 * $width}] [expr {0.1 * $width}] [expr {0.25 * $width}] [expr {0.1 * $width}]]
    set best [head_error $fx $targets {*}$point]
    for {set round 0} {$round < 1000} {incr round} {
        set moved 0
        foreach index {0 1 2 3} {
            foreach sign {1 -1} {
                set trial $point
                lset trial $index [expr {[lindex $point $index] + $sign * [lindex $steps $index]}]
                if {[lindex $trial 1] <= 0.0 || [lindex $trial 3] <= 0.0} { continue }
                set error [head_error $fx $targets {*}$trial]
                if {$error < $best} {
                    set best $error
                    set point $trial
                    set moved 1
                }
            }
        }
        if {!$moved} {
            set steps [lmap step $steps {expr {$step / 2.0}}]
            if {[lindex $steps 1] < 1e-7} { break }
        }
    }
    lassign $point first first_width second second_width
    if {$first > $second} { set point [list $second $second_width $first $first_width] }
    return $point
}

# the boost adds b (1 - s((x - vr) / w)) to an offset c that stands for the
# mirrors' spread: b and c by least squares for each vr and w on a grid
proc model_fit::boost {xs excess} {
    check_numbers [concat $xs $excess] "boost fit"
    if {[llength $xs] < 5 || [llength $excess] != [llength $xs]} { fail "boost fit needs five or more points" }
    set best 1e300
    set result {}
    for {set i 0} {$i <= 100} {incr i} {
        set vr [expr {0.36 + 0.002 * $i}]
        for {set j 1} {$j <= 40} {incr j} {
            set w [expr {0.002 * $j}]
            set us {}
            foreach x $xs { lappend us [expr {1.0 - [logistic [expr {($x - $vr) / $w}]]}] }
            lassign [line $us $excess] offset slope
            set error 0.0
            foreach u $us y $excess { set error [expr {$error + pow($y - $offset - $slope * $u, 2)}] }
            if {$error < $best} {
                set best $error
                set result [list $slope $vr $w $offset]
            }
        }
    }
    if {[lindex $result 0] <= 0.0} { fail "boost fit: no boost current" }
    return $result
}

# the cell's gain from its tap to OUT at 770 MHz. With g = I / (0.5 + sqrt(0.25 + I / ispec))
# the EKV interpolation of both devices' gm, the input device's gm and its gate-drain
# feedforward reach OUT through the cascode's source pole:
#   A = c g (j feed - g) / (g + j pole)
# where c = scale exp(j phase) is found by weighted least squares for each point of a
# grid in (ispec, feed, pole), weights 1 / |A|^2 so that small currents count as much
proc model_fit::cell_shape {current ispec feed pole {soften 0.0}} {
    set g [expr {$current / (0.5 + sqrt(0.25 + $current / $ispec)) / (1.0 + $soften * $current)}]
    set denominator [expr {$g * $g + $pole * $pole}]
    return [list [expr {$g * ($feed * $pole - $g * $g) / $denominator}] [expr {$g * $g * ($feed + $pole) / $denominator}]]
}

proc model_fit::cell_error {currents gains ispec feed pole {soften 0.0}} {
    set nr 0.0; set ni 0.0; set d 0.0
    set shapes {}
    foreach current $currents gain $gains {
        lassign [cell_shape $current $ispec $feed $pole $soften] hr hi
        lassign $gain ar ai
        set weight [expr {1.0 / ($ar * $ar + $ai * $ai)}]
        set nr [expr {$nr + $weight * ($hr * $ar + $hi * $ai)}]
        set ni [expr {$ni + $weight * ($hr * $ai - $hi * $ar)}]
        set d [expr {$d + $weight * ($hr * $hr + $hi * $hi)}]
        lappend shapes [list $hr $hi $weight]
    }
    set cr [expr {$nr / $d}]
    set ci [expr {$ni / $d}]
    set error 0.0
    foreach shape $shapes gain $gains {
        lassign $shape hr hi weight
        lassign $gain ar ai
        set er [expr {$ar - ($cr * $hr - $ci * $hi)}]
        set ei [expr {$ai - ($cr * $hi + $ci * $hr)}]
        set error [expr {$error + $weight * ($er * $er + $ei * $ei)}]
    }
    return [list $error $cr $ci]
}

proc model_fit::cell {currents gains} {
    if {[llength $currents] < 5 || [llength $gains] != [llength $currents]} {
        fail "cell fit needs five or more points, got [llength $currents] and [llength $gains]"
    }
    check_numbers [concat $currents {*}$gains] "cell fit"
    foreach current $currents gain $gains {
        if {$current <= 0.0} { fail "cell fit: current $current is not positive" }
        if {[llength $gain] != 2 || [lindex $gain 0] == 0.0 && [lindex $gain 1] == 0.0} { fail "cell fit: gain '$gain'" }
    }
    # coarse grid in decades, then halving steps in log space
    set best {}
    foreach ispec {3 10 30 100 300 1000 3000} {
        foreach feed {0.01 0.1 1 10 100} {
            foreach pole {0.1 1 10 100 1000} {
                set error [lindex [cell_error $currents $gains $ispec $feed $pole] 0]
                if {$best eq "" || $error < [lindex $best 0]} { set best [list $error [expr {log($ispec)}] [expr {log($feed)}] [expr {log($pole)}]] }
            }
        }
    }
    set point [concat [lrange $best 1 3] 0.0]
    set error [lindex $best 0]
    set step 1.0
    for {set round 0} {$round < 600 && $step > 1e-4} {incr round} {
        set moved 0
        foreach index {0 1 2 3} {
            foreach sign {1 -1} {
                set trial $point
                # the softening is searched in steps of 1/1000 uA^-1 times the log step
                set size [expr {$index == 3 ? 0.001 * $step : $step}]
                lset trial $index [expr {[lindex $point $index] + $sign * $size}]
                if {[lindex $trial 3] < 0.0} { continue }
                lassign $trial a b c soften
                set value [lindex [cell_error $currents $gains [expr {exp($a)}] [expr {exp($b)}] [expr {exp($c)}] $soften] 0]
                if {$value < $error} {
                    set error $value
                    set point $trial
                    set moved 1
                }
            }
        }
        if {!$moved} { set step [expr {$step / 2.0}] }
    }
    lassign $point a b c soften
    lassign [list [expr {exp($a)}] [expr {exp($b)}] [expr {exp($c)}]] ispec feed pole
    lassign [cell_error $currents $gains $ispec $feed $pole $soften] error cr ci
    return [list [expr {hypot($cr, $ci)}] [expr {atan2($ci, $cr) * 180.0 / acos(-1)}] $ispec $feed $pole $soften [expr {sqrt($error / [llength $currents])}]]
}
