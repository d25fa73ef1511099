#!/usr/bin/env tclsh
# model bench: block simulations at the corner give the model's parameters, the
# model runs in Icarus, and the whole LNA's transistors are run at the same points.
# Runs inside signoff with SIGNOFF_* set.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts noise_figure.tcl]

namespace eval model_bench {
    variable sweep_first 0.36
    variable sweep_step 0.01
    variable sweep_count 49
    variable full_ua 100.0
    variable held_ua {1.0 0.1}
    variable cell_currents {0.5 2 5 12 25 50 80 110}
    variable partners {1 0 1 2}
    variable compression_amplitudes {0.1 0.2 0.3 0.4 0.5 0.6 0.65 0.7 0.75 0.8 0.9 1.0}
    variable law_steps {40 42.5 45 47.5 50 52.5 55 57.5 60 62.5 65 67.5 70 72.5 75 77.5 80}
    variable codes {0 4 7}
    variable noise_fit_percent 45
    variable model_sources {noon_params.sv steering.sv gain_cell.sv ladder.sv buffer.sv noon_ladder_model.sv model_points.sv}
}

proc model_bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        model_fit::fail "model bench: $name is not set"
    }
    return $::env($name)
}

proc model_bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model_bench::run_deck {folder name text} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set messages [file join $folder $name.err]
    write_file $deck $text
    if {[catch {exec ngspice -b $deck > $log 2> $messages} message]} {
        model_fit::fail "model bench: ngspice failed on $deck: $message"
    }
    set text ""
    foreach path [list $messages $log] {
        set channel [open $path r]
        set part [read $channel]
        close $channel
        if {[regexp -line {^\s*[Ee]rror\y.*$} $part line]} { model_fit::fail "model bench: ngspice reported '$line' in $path" }
        append text $part
    }
    return $text
}

# the lines "key = v1 v2 ..." of a log, each a list of numbers
proc model_bench::records {text key count} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp "^$key = (.*)\$" $line -> values]} {
            set values [string trim $values]
            if {[llength $values] != $count} { model_fit::fail "model bench: '$line' has [llength $values] values, expected $count" }
            model_fit::check_numbers $values "model bench line '$line'"
            lappend result $values
        }
    }
    if {[llength $result] == 0} { model_fit::fail "model bench: no '$key' line" }
    return $result
}

proc model_bench::preamble {title header netlist} {
    return "$title\n.include $header\n.include $netlist\n.include [file join $::root spice fixtures.spice]\n.include [file join $::root spice mixer_input.spice]\n"
}

# the gain cells with their currents forced, amid the LNA's own termination, input
# coil, cascode bias and buffer (spice/lna_blocks.spice) and the mixer input; the
# steering's reference sets VBN, and its outputs run into a source
proc model_bench::forced_cells {} {
    set text "vvss vss 0 0\n.include [file join $::root spice noon_ladder.spice]\n.include [file join $::root spice lna_blocks.spice]\n"
    append text {
vdd vdd 0 {vdd}
vfixture vfix 0 1.8
xmixer outp outn vfix 0 mixer_input
xtail itail vdd tail_source
vctl vctrl 0 {0.8 * vdd}
xtrim trim2 trim1 trim0 vdd trim_drivers code=4
xsteer vctrl trim2 trim1 trim0 itail vbn sink sink sink sink vdd 0 steering
vsink sink 0 0.6
.param ib0 = 0 ib1 = 0 ib2 = 0 ib3 = 0
iib0 vdd ib0 {ib0 * 1u}
iib1 vdd ib1 {ib1 * 1u}
iib2 vdd ib2 {ib2 * 1u}
iib3 vdd ib3 {ib3 * 1u}
xcells t0 t1 t2 t3 ib0 ib1 ib2 ib3 vcas out vdd 0 gain_cells
}
    return $text
}

# echo of a complex ratio as "key = fields re im"
proc model_bench::complex_echo {key fields expression} {
    return "let ratio = $expression\nlet ratio_re = real(ratio)\nlet ratio_im = imag(ratio)\necho \"$key = $fields \$&ratio_re \$&ratio_im\"\n"
}

proc model_bench::set_currents {currents} {
    set text ""
    foreach current $currents index {0 1 2 3} {
        append text "alterparam ib$index = $current\n"
    }
    return $text
}

# steering: IB0 to IB3 into the cells' replicas against VCTRL at every code
proc model_bench::steering_deck {header netlist supply} {
    variable sweep_first
    variable sweep_step
    variable sweep_count
    set text [preamble "model bench: steering against VCTRL" $header $netlist]
    append text {
.param code = 4
vdd vdd 0 {vdd}
xtail itail vdd tail_source
vctl vctrl 0 0.9
xtrim trim2 trim1 trim0 vdd trim_drivers code={code}
xsteer vctrl trim2 trim1 trim0 itail vbn ib0s ib1s ib2s ib3s vdd 0 steering
vm0 ib0s ib0 0
vm1 ib1s ib1 0
vm2 ib2s ib2 0
vm3 ib3s ib3 0
xcells t0 t1 t2 t3 ib0 ib1 ib2 ib3 vcas out vdd 0 gain_cells
xbias vbn out vcas vdd 0 cascode_bias
cbuf out 0 1p
.control
set num_threads=1
}
    # the other codes move pair 2 alone, so they sweep its transition only, in double steps
    foreach code {4 0 1 2 3 5 6 7} {
        if {$code == 4} {
            set first $sweep_first
            set last [expr {$sweep_first + $sweep_step * ($sweep_count - 1)}]
            set step $sweep_step
        } else {
            lassign [list 0.46 0.66 [expr {2 * $sweep_step}]] first last step
        }
        set first [expr {$first * $supply}]
        set last [expr {$last * $supply}]
        set step [expr {$step * $supply}]
        append text "alterparam code = $code\nreset\n"
        append text [format "dc vctl %.6f %.6f %.6f\n" $first [expr {$last + 0.5 * $step}] $step]
        append text "let k = 0\nwhile k < length(v(vctrl))\n"
        append text "  let f = v(vctrl)\[k\] / $supply\n  let a = i(vm0)\[k\] * 1e6\n  let b = i(vm1)\[k\] * 1e6\n  let c = i(vm2)\[k\] * 1e6\n  let d = i(vm3)\[k\] * 1e6\n"
        append text "  echo \"steering = $code \$&f \$&a \$&b \$&c \$&d\"\n  let k = k + 1\nend\ndestroy all\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# cells: each cell's gain from its tap to OUT against its replica current, the
# rest of the tail in its neighbour, and the buffer's gain from OUT
proc model_bench::cells_deck {header netlist} {
    variable cell_currents
    variable partners
    variable full_ua
    set text [preamble "model bench: cell gain against current" $header $netlist]
    append text [forced_cells]
    append text {
.param drive0 = 0 drive1 = 0 drive2 = 0 drive3 = 0
vdrive0 d0 0 dc 0 ac {drive0}
vdrive1 d1 0 dc 0 ac {drive1}
vdrive2 d2 0 dc 0 ac {drive2}
vdrive3 d3 0 dc 0 ac {drive3}
cdrive0 d0 t0 1n
cdrive1 d1 t1 1n
cdrive2 d2 t2 1n
cdrive3 d3 t3 1n
.control
set num_threads=1
}
    foreach cell {0 1 2 3} {
        foreach index {0 1 2 3} {
            append text "alterparam drive$index = [expr {$index == $cell ? 1 : 0}]\n"
        }
        # with the cell off, the tail in cell 3, or in cell 2 for cell 3
        set points [concat 0 $cell_currents]
        foreach current $points {
            set currents {0 0 0 0}
            lset currents $cell $current
            if {$current == 0} {
                lset currents [expr {$cell == 3 ? 2 : 3}] $full_ua
            } else {
                lset currents [lindex $partners $cell] [expr {max(0.0, $full_ua - $current)}]
            }
            append text [set_currents $currents]
            append text "reset\nac lin 1 770e6 770e6\n"
            append text [complex_echo cell "$cell $current" "v(out) / v(t$cell)"]
            append text [complex_echo buffer "$cell $current" "(v(outp) - v(outn)) / v(out)"]
            append text "destroy all\n"
        }
    }
    # hold-offs: 1 uA in cell 0, or 0.1 uA in cell 1, whose hold-off takes 0.2 uA at
    # most, while the tail moves between the engaging cell 3 and the blocking cell
    variable held_ua
    foreach {cell blocking amounts} {0 1 {50 60 65 70 72 74 76 78 80 85 90} 1 2 {1 2 3 4 5 6 7 8 10 12 16}} {
        foreach index {0 1 2 3} {
            append text "alterparam drive$index = [expr {$index == $cell ? 1 : 0}]\n"
        }
        foreach amount $amounts {
            set currents {0 0 0 0}
            lset currents $cell [lindex $held_ua $cell]
            lset currents $blocking $amount
            lset currents 3 [expr {$full_ua - $amount}]
            append text [set_currents $currents]
            append text "reset\nac lin 1 770e6 770e6\n"
            append text [complex_echo hold "$cell $amount" "v(out) / v(t$cell)"]
            append text "destroy all\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# front: each tap over RFIN with the tail in its own cell, where that tap carries
# the gain; with the tail in cell 0 the output swings most and couples back into
# the later taps. RFIN over the source EMF with the tail in cell 0
proc model_bench::front_deck {header netlist} {
    variable full_ua
    set text [preamble "model bench: ladder taps" $header $netlist]
    append text [forced_cells]
    append text {
vsource source 0 dc 0 ac 1
rsource source rfin 50
xladder rfin t0 t1 t2 t3 0 ladder
.control
set num_threads=1
}
    foreach tap {0 1 2 3} {
        set currents {0 0 0 0}
        lset currents $tap $full_ua
        append text [set_currents $currents]
        append text "reset\nac lin 1 770e6 770e6\n"
        append text [complex_echo tap $tap "v(t$tap) / v(rfin)"]
        if {$tap == 0} {
            append text [complex_echo emf "" "v(rfin) / v(source)"]
        }
        append text "destroy all\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# compression: cell 0 driven at T0 with the tail in cell 3, as at VCTRL_MAX; the
# fundamental at OUT over the last 24 of 40 periods
proc model_bench::compression_deck {header netlist} {
    variable compression_amplitudes
    variable full_ua
    set text [preamble "model bench: cell 0 compression at T0" $header $netlist]
    append text [forced_cells]
    append text {
.param amplitude = 0.01
vdrive0 d0 0 dc 0 sin(0 {amplitude} 770e6)
cdrive0 d0 t0 1n
cdrive1 t1 0 1n
cdrive2 t2 0 1n
cdrive3 t3 0 1n
.control
set num_threads=1
let period = 1 / 770e6
let step = period / 32
let stop = 40 * period
let first = 16 * 32
let last = 40 * 32 - 1
}
    append text [set_currents [list 0 0 0 $full_ua]]
    foreach amplitude $compression_amplitudes {
        append text "alterparam amplitude = $amplitude\nreset\n"
        append text {tran $&step $&stop 0 $&step
linearize v(out)
let window = v(out)[$&first, $&last]
let times = time[$&first, $&last]
let c = 2 * mean(window * cos(2 * pi * 770e6 * times))
let s = 2 * mean(window * sin(2 * pi * 770e6 * times))
}
        append text "let gr = s / $amplitude\nlet gi = c / $amplitude\n"
        append text "echo \"compression = $amplitude \$&gr \$&gi\"\ndestroy all\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# the whole LNA on transistors: gain at the 17 steps at each code, noise at the
# fit point and at VCTRL_MIN
proc model_bench::lna_deck {header netlist folder} {
    variable law_steps
    variable codes
    variable noise_fit_percent
    set text "model bench: the whole LNA\n.include $header\n.include $netlist\n.include [file join $::root spice testbed_schematic.spice]\n"
    append text {
.param percent = 50
.param code = 4
.param trim_ohms = 1k
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
.control
set num_threads=1
}
    foreach code $codes {
        append text "alterparam code = $code\n"
        foreach step $law_steps {
            append text "alterparam percent = $step\nreset\nac lin 1 770e6 770e6\n"
            append text "let gain = db((v(outp) - v(outn)) / v(rfin))\necho \"lna_gain = $code $step \$&gain\"\ndestroy all\n"
        }
    }
    append text "alterparam code = 4\necho \"source_ohms = 50\"\n"
    foreach {step name} [list $noise_fit_percent fit 40 min] {
        append text "alterparam percent = $step\nreset\n"
        append text "noise v(outp,outn) vsource lin 1 770e6 770e6 1\nsetplot noise1\nlet density = mean(onoise_spectrum)^2\n"
        append text "echo \"noise_out_$name = \$&density\"\n"
        if {$name eq "fit"} { append text "print all > [file join $folder noise_fit.txt]\n" }
        append text "ac lin 1 770e6 770e6\nlet gain = abs((v(outp) - v(outn)) / v(source))\necho \"source_gain_$name = \$&gain\"\ndestroy all\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# the p1db bench's own procedure on the same netlists
proc model_bench::p1db_deck {header netlist} {
    set channel [open [file join $::root benches p1db.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set text "model bench: input P1dB of the whole LNA\n.include $header\n.include $netlist\n"
    foreach line [lrange $lines 1 end] {
        if {[string match {.include ../spice/testbed_schematic.spice} $line]} {
            set line ".include [file join $::root spice testbed_schematic.spice]"
        }
        append text "$line\n"
    }
    return $text
}

proc model_bench::single {text key} {
    set values [records $text $key 1]
    if {[llength $values] != 1} { model_fit::fail "model bench: '$key' printed [llength $values] times" }
    return [lindex $values 0 0]
}

proc model_bench::magnitude {re im} {
    return [expr {hypot($re, $im)}]
}

# gain of cell k at a current, from the fitted parameters
proc model_bench::cell_gain {parameters cell current} {
    set scale [dict get $parameters cell${cell}_scale]
    set phase [expr {[dict get $parameters cell${cell}_phase_deg] * acos(-1) / 180.0}]
    set on {0.0 0.0}
    if {$current > 0} {
        set on [model_fit::cell_shape $current [dict get $parameters cell${cell}_ispec_ua] \
            [dict get $parameters cell${cell}_feed_ua] [dict get $parameters cell${cell}_pole_ua] \
            [dict get $parameters cell${cell}_soften_per_ua]]
    }
    lassign $on hr hi
    return [list [expr {[dict get $parameters cell${cell}_off_re] + $scale * (cos($phase) * $hr - sin($phase) * $hi)}] \
                 [expr {[dict get $parameters cell${cell}_off_im] + $scale * (cos($phase) * $hi + sin($phase) * $hr)}]]
}

# largest less smallest gain in dB of the cells at one current
proc model_bench::cell_gain_spread {parameters cells current} {
    if {[llength $cells] < 2} { model_fit::fail "model bench: a gain spread needs two cells or more, not '$cells'" }
    set gains {}
    foreach cell $cells {
        set size [magnitude {*}[cell_gain $parameters $cell $current]]
        model_fit::check_numbers $size "model bench: gain of cell $cell"
        if {$size <= 0.0} { model_fit::fail "model bench: cell $cell has no gain at $current uA" }
        lappend gains [expr {20.0 * log10($size)}]
    }
    return [expr {[tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]}]
}

proc model_bench::fit_steering {rows parameters} {
    variable sweep_count
    set by_code [dict create]
    foreach row $rows {
        dict lappend by_code [lindex $row 0] [lrange $row 1 end]
    }
    if {[dict size $by_code] != 8} { model_fit::fail "model bench: steering sweep covers [dict size $by_code] codes" }

    # the tail that the mirrors deliver once the boost is off, and a floor of 5 % of
    # it below which a pair's split is the mirrors' leakage
    set totals {}
    foreach point [dict get $by_code 4] {
        lassign $point x i0 i1 i2 i3
        if {$x >= 0.55} { lappend totals [expr {$i0 + $i1 + $i2 + $i3}] }
    }
    set full [mean $totals]
    set floor [expr {0.05 * $full}]

    # pairs 2 and 3 are fitted on the side where the earlier cell's current runs out,
    # which sets the gain through the earlier, larger tap and the hold-off of cell 1
    set tail {0.3 0.995}
    set vr2 {}
    set widths2 {}
    foreach code {0 1 2 3 4 5 6 7} {
        set points [dict get $by_code $code]
        set expected [expr {$code == 4 ? $sweep_count : 11}]
        if {[llength $points] != $expected} { model_fit::fail "model bench: code $code has [llength $points] steering points, expected $expected" }
        set xs {}; set second {}
        foreach point $points {
            lassign $point x i0 i1 i2 i3
            if {$i1 + $i2 + $i3 < $floor} { continue }
            lappend xs $x
            lappend second [expr {($i2 + $i3) / ($i1 + $i2 + $i3)}]
        }
        lassign [model_fit::pair $xs $second {*}$tail] vr width
        lappend vr2 $vr
        lappend widths2 $width
    }
    lassign [model_fit::line {0 1 2 3 4 5 6 7} $vr2] offset slope
    dict set parameters pair2_vr_code4 [expr {$offset + 4 * $slope}]
    dict set parameters pair2_trim_step $slope
    dict set parameters pair2_w [mean $widths2]

    # pair 3, the head and the boost at code 4, against the tail that reaches cell 3 at the top
    set points [dict get $by_code 4]
    set xs {}; set third {}
    foreach point $points {
        lassign $point x i0 i1 i2 i3
        if {$i2 + $i3 < $floor} { continue }
        lappend xs $x
        lappend third [expr {$i3 / ($i2 + $i3)}]
    }
    lassign [model_fit::pair $xs $third {*}$tail] vr width
    dict set parameters pair3_vr $vr
    dict set parameters pair3_w $width
    dict set parameters steering_full_ua $full

    # the boost first, from the current above the tail; then the head's pass share from
    # cell 0's fraction of the local total, which the mirrors' spread does not disturb
    set xs {}; set excess {}; set low {}; set low_excess {}
    foreach point $points {
        lassign $point x i0 i1 i2 i3
        set value [expr {($i0 + $i1 + $i2 + $i3) / $full - 1.0}]
        lappend xs $x
        lappend excess $value
        if {$x <= 0.56} {
            lappend low $x
            lappend low_excess $value
        }
    }
    lassign [model_fit::boost $low $low_excess] boost vr width offset
    dict set parameters boost $boost
    dict set parameters boost_vr $vr
    dict set parameters boost_w $width
    set head {}
    foreach point $points {
        lassign $point x i0 i1 i2 i3
        set kick [expr {$boost * (1.0 - [model_fit::logistic [expr {($x - $vr) / $width}]])}]
        lappend head [expr {(1.0 + $kick) * (1.0 - $i0 / ($i0 + $i1 + $i2 + $i3))}]
    }
    lassign [model_fit::head $xs $head] first first_width second second_width
    dict set parameters head_a_vr $first
    dict set parameters head_a_w $first_width
    dict set parameters head_b_vr $second
    dict set parameters head_b_w $second_width
    return [list $parameters [dict get $by_code 4]]
}

proc model_bench::mean {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

proc model_bench::fit_cells {rows buffers parameters} {
    foreach cell {0 1 2 3} {
        set currents {}
        set gains {}
        set off {}
        foreach row $rows {
            lassign $row index current re im
            if {$index != $cell} { continue }
            if {$current == 0} {
                set off [list $re $im]
                continue
            }
            lappend currents $current
            lappend gains [list $re $im]
        }
        if {$off eq ""} { model_fit::fail "model bench: cell $cell has no point with the cell off" }
        lassign $off off_re off_im
        set ons {}
        foreach gain $gains {
            lassign $gain re im
            lappend ons [list [expr {$re - $off_re}] [expr {$im - $off_im}]]
        }
        lassign [model_fit::cell $currents $ons] scale phase ispec feed pole soften residual
        dict set parameters cell${cell}_scale $scale
        dict set parameters cell${cell}_phase_deg $phase
        dict set parameters cell${cell}_ispec_ua $ispec
        dict set parameters cell${cell}_feed_ua $feed
        dict set parameters cell${cell}_pole_ua $pole
        dict set parameters cell${cell}_soften_per_ua $soften
        dict set parameters cell${cell}_off_re $off_re
        dict set parameters cell${cell}_off_im $off_im
    }
    # the buffer where cell 0 carries most, as near VCTRL_MIN
    set buffer {}
    foreach row $buffers {
        lassign $row index current re im
        if {$index == 0 && ($buffer eq "" || $current > [lindex $buffer 0])} { set buffer [list $current $re $im] }
    }
    if {$buffer eq ""} { model_fit::fail "model bench: no buffer gain" }
    dict set parameters buffer_re [lindex $buffer 1]
    dict set parameters buffer_im [lindex $buffer 2]
    return $parameters
}

# the current left in a cell whose gain is the given magnitude, by bisection on the
# fitted cell. Where the hold-off takes half the cell's held current, between two points
# of the sweep, engage IB3 - block IBx - sink = half of it / gain gives a first sink; the
# share taken at every point then gives the sink within 10 uA of it and the softness of
# the knee, by least squares on a grid
proc model_bench::fit_holdoffs {rows parameters} {
    variable full_ua
    variable held_ua
    foreach cell {0 1} {
        set held [lindex $held_ua $cell]
        set engage [dict get $parameters holdoff${cell}_engage]
        set block [dict get $parameters holdoff${cell}_block]
        set gain [dict get $parameters holdoff${cell}_gain]
        set points {}
        set first {}
        foreach row $rows {
            lassign $row index amount re im
            if {$index != $cell} { continue }
            set target [magnitude $re $im]
            set low 0.0
            set high $held
            for {set step 0} {$step < 40} {incr step} {
                set middle [expr {0.5 * ($low + $high)}]
                if {[magnitude {*}[cell_gain $parameters $cell $middle]] < $target} { set low $middle } else { set high $middle }
            }
            set taken [expr {1.0 - 0.5 * ($low + $high) / $held}]
            if {[llength $points] > 0 && $first eq ""} {
                lassign [lindex $points end] last_amount last_taken
                if {($last_taken - 0.5) * ($taken - 0.5) <= 0.0 && $last_taken != $taken} {
                    set crossing [expr {$last_amount + ($amount - $last_amount) * (0.5 - $last_taken) / ($taken - $last_taken)}]
                    set first [expr {$engage * ($full_ua - $crossing) - $block * $crossing - 0.5 * $held / $gain}]
                }
            }
            lappend points [list $amount $taken]
        }
        if {$first eq ""} { model_fit::fail "model bench: the hold-off of cell $cell does not cross half its current in the sweep" }
        set best {}
        set centre [expr {0.05 * round($first / 0.05)}]
        foreach knee {0.1 0.2 0.3 0.5 0.7 1.0 1.5 2.0 3.0} {
            for {set i -200} {$i <= 200} {incr i} {
                set sink [expr {$centre + 0.05 * $i}]
                set error 0.0
                foreach point $points {
                    lassign $point amount taken
                    set net [expr {$engage * ($full_ua - $amount) - $block * $amount - $sink}]
                    set hold [expr {$gain * [softplus $net $knee]}]
                    set error [expr {$error + pow(min(1.0, $hold / $held) - $taken, 2)}]
                }
                if {$best eq "" || $error < [lindex $best 0]} { set best [list $error $sink $knee $i] }
            }
        }
        if {abs([lindex $best 3]) == 200} {
            model_fit::fail "model bench: the sink of cell $cell's hold-off fits 10 uA from its first value, [format %.2f [lindex $best 1]] uA"
        }
        dict set parameters holdoff${cell}_sink_ua [lindex $best 1]
        dict set parameters holdoff${cell}_knee_ua [lindex $best 2]
    }
    return $parameters
}

proc model_bench::softplus {net knee} {
    set x [expr {$net / $knee}]
    if {$x > 30.0} { return $net }
    return [expr {$knee * log(1.0 + exp($x))}]
}

# noise: the shares of F - 1 at the fit point split into the front (referred to the
# EMF), the cells (in proportion to the sum of the cells' gains) and the output
proc model_bench::fit_noise {text folder parameters steering} {
    variable noise_fit_percent
    set source [noise_figure::source_noise [single $text source_gain_fit] 50.0]
    lassign [noise_figure::read_plot [file join $folder noise_fit.txt]] total devices
    set shares [noise_figure::block_shares $devices $source]
    noise_figure::check_shares $shares [expr {[single $text noise_out_fit] / $source}]
    set front 0.0; set cells 0.0; set output 0.0
    dict for {block share} $shares {
        switch -- $block {
            termination - ladder - coil { set front [expr {$front + $share}] }
            loads - buffer - rest { set output [expr {$output + $share}] }
            default { set cells [expr {$cells + $share}] }
        }
    }
    set fraction [expr {$noise_fit_percent / 100.0}]
    set point {}
    foreach row $steering {
        if {abs([lindex $row 0] - $fraction) < 1e-4} { set point $row }
    }
    if {$point eq ""} { model_fit::fail "model bench: no steering point at $fraction VDD" }
    set sum 0.0
    foreach cell {0 1 2 3} current [lrange $point 1 4] {
        set sum [expr {$sum + [magnitude {*}[cell_gain $parameters $cell $current]]}]
    }
    set buffer2 [expr {pow([dict get $parameters buffer_re], 2) + pow([dict get $parameters buffer_im], 2)}]
    dict set parameters noise_front $front
    dict set parameters noise_cells [expr {$cells * $source / ($buffer2 * $sum)}]
    dict set parameters noise_out [expr {$output * $source}]
    return $parameters
}

# the largest difference between the model and the transistors over 17 steps at
# each code, each point's difference, and the code-4 table of both gains
proc model_bench::compare {transistor model code_count} {
    set worst 0.0
    set errors {}
    set table ""
    set count 0
    foreach row $transistor {
        lassign $row code percent gain
        set key [format %.3f [expr {$percent / 100.0}]]
        if {![dict exists $model $code $key]} { model_fit::fail "model bench: the model has no gain at code $code, $key VDD" }
        set model_gain [dict get $model $code $key]
        set error [expr {abs($model_gain - $gain)}]
        lappend errors "gain_error_code${code}_v[string map {. p} $percent]" $error
        if {$error > $worst} { set worst $error }
        if {$code == 4} { append table [format "%s %.3f %.3f\n" $key $gain $model_gain] }
        incr count
    }
    if {$count != 17 * $code_count} { model_fit::fail "model bench: $count transistor gains, expected [expr {17 * $code_count}]" }
    return [list $worst $errors $table]
}

proc model_bench::write_parameters {path parameters} {
    set channel [open $path w]
    puts $channel "# model parameters written by scripts/model_bench.tcl from block simulations at $::env(SIGNOFF_CORNER)"
    dict for {name value} $parameters {
        puts $channel [format "%s %.8g" $name $value]
    }
    close $channel
}

proc model_bench::run_model {folder parameters_file} {
    variable model_sources
    variable codes
    set sources {}
    foreach name $model_sources { lappend sources [file join $::root model $name] }
    set binary [file join $folder model.vvp]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
        model_fit::fail "model bench: iverilog failed: $message"
    }
    if {[catch {exec vvp -n $binary +params=$parameters_file +codes=[join $codes ""] 2>@1} output]} {
        model_fit::fail "model bench: the model failed: $output"
    }
    write_file [file join $folder model.log] $output
    return $output
}

proc model_bench::main {} {
    variable full_ua
    variable codes
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set supply [environment SIGNOFF_VDD]

    # the hold-offs' device ratios in gain_cells: a copy of IB3 against a copy of IB1
    # (cell 0) or IB2 (cell 1), into a hold device 16 times the net current (cell 0) or
    # 0.42/8 against the 1/0.15 diode (cell 1; doc/notes/cells-holdoff-cliff.md); their
    # sinks and knees are fitted below
    set parameters [dict create vdd $supply \
        holdoff0_engage 0.25 holdoff0_block 0.025 holdoff0_gain 16.0 \
        holdoff1_engage 0.25 holdoff1_block 2.5 holdoff1_gain 0.007875]
    set steering_log [run_deck $folder steering [steering_deck $header $netlist $supply]]
    lassign [fit_steering [records $steering_log steering 6] $parameters] parameters steering
    set cells_log [run_deck $folder cells [cells_deck $header $netlist]]
    set parameters [fit_cells [records $cells_log cell 4] [records $cells_log buffer 4] $parameters]
    set parameters [fit_holdoffs [records $cells_log hold 4] $parameters]

    set front [run_deck $folder front [front_deck $header $netlist]]
    foreach row [records $front tap 3] {
        lassign $row tap re im
        dict set parameters tap${tap}_re $re
        dict set parameters tap${tap}_im $im
    }
    lassign [lindex [records $front emf 2] 0] re im
    dict set parameters rfin_over_emf_re $re
    dict set parameters rfin_over_emf_im $im

    set index 0
    foreach row [records [run_deck $folder compression [compression_deck $header $netlist]] compression 3] {
        lassign $row amplitude re im
        dict set parameters compression_amp$index $amplitude
        dict set parameters compression_re$index $re
        dict set parameters compression_im$index $im
        incr index
    }

    set lna [run_deck $folder lna [lna_deck $header $netlist $folder]]
    set parameters [fit_noise $lna $folder $parameters $steering]
    set parameters_file [file join $folder params.txt]
    write_parameters $parameters_file $parameters

    # the model at the same points
    set output [run_model $folder $parameters_file]
    set model [dict create]
    foreach row [records $output model_gain 3] {
        lassign $row code fraction gain
        dict set model $code [format %.3f $fraction] $gain
    }
    lassign [compare [records $lna lna_gain 3] $model [llength $codes]] worst errors table
    foreach {name error} $errors { puts [format "%s = %.3f" $name $error] }
    set table "# vctrl_fraction transistor_gain_db model_gain_db, code 4, 770 MHz ($::env(SIGNOFF_CORNER), schematic and model)\n$table"
    write_file [file join $folder model_gain.txt] $table

    # noise figure at VCTRL_MIN and P1dB at VCTRL_MAX, model beside transistors
    set nf [expr {10.0 * log10([noise_figure::factor [single $lna noise_out_min] [single $lna source_gain_min] 50.0])}]
    set p1db_log [run_deck $folder p1db [p1db_deck $header $netlist]]
    set p1db [single $p1db_log p1db_dbm]

    set spread [cell_gain_spread $parameters {1 2 3} $full_ua]
    puts [format "model_nf_db = %.3f" [single $output model_nf_db]]
    puts [format "transistor_nf_db = %.3f" $nf]
    puts [format "model_p1db_dbm = %.2f" [single $output model_p1db_dbm]]
    puts [format "transistor_p1db_dbm = %.2f" $p1db]
    puts [format "trim_step_vdd = %.5f" [dict get $parameters pair2_trim_step]]
    puts [format "cell_gain_spread_db = %.3f" $spread]
    puts [format "gain_error_db = %.3f" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::main} message]} {
        puts stderr $message
        exit 1
    }
}
