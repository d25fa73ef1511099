package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests known_deck.tcl]
set deck_scratch [file join $root build tests decks]

proc deck_case {name} { file join $::root tests cases $name }
proc deck_folder {name} { file join $::deck_scratch $name }
proc deck_log {name} { known_deck::read_file [file join [deck_folder $name] run.log] }
proc near {value expected tolerance} { expr {abs($value - $expected) <= $tolerance} }
proc db {ratio} { expr {20.0 * log10($ratio)} }

# ac: S11 and gains

proc ac_run {name fixture args} {
    known_deck::run $::root [deck_folder $name] benches/ac.sp [list ../spice/testbed.spice [deck_case $fixture]] {*}$args
}
# the fixtures' pole of 200 ohm and 1 pF
proc pole_db {frequency} { expr {-10.0 * log10(1.0 + pow(2.0 * acos(-1) * $frequency * 200.0 * 1e-12, 2))} }
proc reflection_db {ohms} { db [expr {abs(($ohms - 50.0) / ($ohms + 50.0))}] }

test deck-ac-match {a 50 ohm load reflects nothing, and a gain of 10 reads 20 dB everywhere} {
    set figures [ac_run ac_match deck_ac_load_50.spice]
    list [expr {[dict get $figures s11_worst_db] < -200}] \
        [near [dict get $figures gain_max_470_db] 20.0 1e-3] [near [dict get $figures gain_max_770_db] 20.0 1e-3] \
        [near [dict get $figures gain_min_770_db] 20.0 1e-3] [near [dict get $figures open_pins_error_db] 0.0 1e-6]
} {1 1 1 1 1}
test deck-ac-load-100 {a 100 ohm load reflects a third} {
    near [dict get [ac_run ac_100 deck_ac_load_100.spice] s11_worst_db] [db [expr {1.0 / 3.0}]] 1e-3
} 1
# fixture a: gain 10 - 0.5 percent + (code - 4) dB, load 50 + 0.5 (100 - percent) + 2 code ohm
test deck-ac-worst-a {worst gains and match found at the first code or step} {
    set figures [ac_run ac_worst_a deck_ac_worst_a.spice]
    list [near [dict get $figures gain_max_470_db] [expr {-14.0 + [pole_db 470e6]}] 1e-3] \
        [near [dict get $figures gain_max_770_db] [expr {-14.0 + [pole_db 770e6]}] 1e-3] \
        [near [dict get $figures gain_min_770_db] [expr {-27.0 + [pole_db 770e6]}] 1e-3] \
        [near [dict get $figures s11_worst_db] [reflection_db 114.0] 1e-3] \
        [near [dict get $figures open_pins_error_db] [db 1.1] 1e-3]
} {1 1 1 1 1}
# fixture b: gain -40 + 0.5 percent - (code - 4) dB, load 50 + 0.4 percent + 3 (7 - code) ohm
test deck-ac-worst-b {worst gains and match found at the last code or step} {
    set figures [ac_run ac_worst_b deck_ac_worst_b.spice]
    list [near [dict get $figures gain_max_470_db] [expr {-23.0 + [pole_db 470e6]}] 1e-3] \
        [near [dict get $figures gain_max_770_db] [expr {-23.0 + [pole_db 770e6]}] 1e-3] \
        [near [dict get $figures gain_min_770_db] [expr {14.0 + [pole_db 770e6]}] 1e-3] \
        [near [dict get $figures s11_worst_db] [reflection_db 111.0] 1e-3] \
        [near [dict get $figures open_pins_error_db] [db [expr {1.0 / 0.9}]] 1e-3]
} {1 1 1 1 1}
test deck-ac-s11-steps {the S11 sweep holds VSS, 0.40 to 0.95 VDD and VDD, 31 points each} {
    ac_run ac_sweep deck_ac_worst_a.spice
    set steps {}
    set counts {}
    foreach line [split [known_deck::read_file [file join [deck_folder ac_sweep] benches s11_sweep.txt]] \n] {
        if {[regexp {^\s*frequency\s+s11_v(\d+)\s*$} $line -> step]} {
            lappend steps $step
            lappend counts 0
        } elseif {[regexp {^\s*\d} $line]} {
            lset counts end [expr {[lindex $counts end] + 1}]
        }
    }
    list $steps [lsort -unique $counts]
} {{0 40 45 50 55 60 65 70 75 80 85 90 95 100} 31}
test deck-ac-no-step {with no step at VCTRL_MIN nor from VCTRL_MAX up, no gain figure is printed} {
    set figures [ac_run ac_no_step deck_ac_worst_a.spice -edit {{foreach step 0 40 45 50 55 60 65 70 75 80 85 90 95 100} {foreach step 45 50}}]
    set log [deck_log ac_no_step]
    list [lsort [dict keys [dict filter $figures key gain_m*]]] [dict exists $figures s11_worst_db] \
        [regexp {no step at VCTRL_MIN was simulated} $log] [regexp {no step from VCTRL_MAX to VDD was simulated} $log]
} {{} 1 1 1}
test deck-ac-no-code {with no code simulated, no worst figure is printed} {
    set figures [ac_run ac_no_code deck_ac_worst_a.spice -edit {{foreach trim_code 0 4 7} {foreach trim_code}}]
    list [lsort [dict keys $figures]] [regexp {no VCTRL step was simulated, so s11_worst_db is not printed} [deck_log ac_no_code]]
} {open_pins_error_db 1}

# p1db: a cubic y = 2 x + a3 x^3 with nothing loading RFIN, so RFIN is the EMF; the
# fundamental's gain is 2 + 0.75 a3 A^2 with A^2 = 0.4 10^(P / 10), and the deck's point
# lies 1 dB from the gain at -25 dBm

proc p1db_run {name fixture} {
    known_deck::run $::root [deck_folder $name] benches/p1db.sp [list ../spice/testbed_schematic.spice [deck_case $fixture]]
}
proc cubic_point {a3 direction} {
    set ratio [expr {pow(10.0, $direction / 20.0)}]
    set reference [expr {2.0 + 0.3 * $a3 * pow(10.0, -2.5)}]
    expr {10.0 * log10(($ratio * $reference - 2.0) / (0.3 * $a3))}
}
test deck-p1db-compressor {a compressor reaches its 1 dB point} {
    set point [dict get [p1db_run p1db_compressor deck_p1db_compressor.spice] p1db_dbm]
    list [near $point [cubic_point -2.5 -1.0] 0.05] [format %.1f [cubic_point -2.5 -1.0]]
} {1 -5.3}
test deck-p1db-expander {an expander whose gain rises by 1 dB is caught too} {
    set point [dict get [p1db_run p1db_expander deck_p1db_expander.spice] p1db_dbm]
    list [near $point [cubic_point 1.5 1.0] 0.05] [format %.1f [cubic_point 1.5 1.0]]
} {1 -2.6}
# the transient's steps do not fall on the 32 points a period that the deck resamples,
# which reads every gain about 0.035 dB low and moves nothing between powers
test deck-p1db-linear {a linear stage behind a 45 degree high pass prints the top of the sweep and its gain} {
    set figures [p1db_run p1db_linear deck_p1db_linear.spice]
    set corner [expr {2.0 * acos(-1) * 770e6 * 50.0 * 4.1341e-12}]
    list [dict get $figures p1db_dbm] [dict get $figures p1db_not_reached_below_dbm] \
        [near [dict get $figures gain_db_at_5dbm] [db [expr {2.0 * $corner / sqrt(1.0 + $corner ** 2)}]] 0.05] \
        [format %.2f [db [expr {2.0 * $corner / sqrt(1.0 + $corner ** 2)}]]]
} {5 5 1 3.01}

# stability: a pi pad, 150 ohm at RFIN, a series resistor, 300 ohm at OUTP, OUTN at
# ground; port 1 is 50 ohm, port 2 100 ohm

proc parallel {a b} { expr {$a * $b / ($a + $b)} }
proc pad_figures {series} {
    set load2 [parallel 300.0 100.0]
    set in1 [parallel 150.0 [expr {$series + $load2}]]
    set v1 [expr {$in1 / ($in1 + 50.0)}]
    set v2 [expr {$v1 * $load2 / ($series + $load2)}]
    set s11 [expr {2.0 * $v1 - 1.0}]
    set s21 [expr {2.0 * $v2 * sqrt(50.0 / 100.0)}]
    set load1 [parallel 150.0 50.0]
    set in2 [parallel 300.0 [expr {$series + $load1}]]
    set u2 [expr {$in2 / ($in2 + 100.0)}]
    set u1 [expr {$u2 * $load1 / ($series + $load1)}]
    set s22 [expr {2.0 * $u2 - 1.0}]
    set s12 [expr {2.0 * $u1 * sqrt(100.0 / 50.0)}]
    set delta [expr {$s11 * $s22 - $s12 * $s21}]
    list [expr {(1.0 - $s11 ** 2 - $s22 ** 2 + $delta ** 2) / (2.0 * abs($s12 * $s21))}] [expr {abs($delta)}]
}
proc pad_worst {series_of_percent} {
    set k_min {}
    set delta_max {}
    foreach percent {40 45 50 55 60 65 70 75 80} {
        lassign [pad_figures [expr $series_of_percent]] k delta
        if {$k_min eq "" || $k < $k_min} { set k_min $k }
        if {$delta_max eq "" || $delta > $delta_max} { set delta_max $delta }
    }
    list $k_min $delta_max
}
proc stability_run {name fixture args} {
    known_deck::run $::root [deck_folder $name] benches/stability.sp [list ../spice/testbed_schematic.spice [deck_case $fixture]] {*}$args
}
test deck-stability-pad-a {series 20 + percent ohm: the least K and largest |Delta| at 0.40 VDD} {
    set figures [stability_run stability_a deck_stability_pad_a.spice]
    lassign [pad_worst {20.0 + $percent}] k delta
    list [near [dict get $figures k_min] $k 1e-4] [near [dict get $figures delta_max] $delta 1e-5] \
        [near [dict get $figures k_min_v80] [lindex [pad_figures 100.0] 0] 1e-4] [format %.3f $k] [format %.4f $delta]
} {1 1 1 2.360 0.2391}
test deck-stability-pad-b {series 120 - percent ohm: the least K and largest |Delta| at 0.80 VDD} {
    set figures [stability_run stability_b deck_stability_pad_b.spice]
    lassign [pad_worst {120.0 - $percent}] k delta
    list [near [dict get $figures k_min] $k 1e-4] [near [dict get $figures delta_max] $delta 1e-5] [format %.3f $k] [format %.4f $delta]
} {1 1 1.871 0.3033}
# ngspice -b calls a deck that runs no analysis an error, so the copy runs an op
test deck-stability-no-step {with no VCTRL step, K and |Delta| are not printed} {
    set figures [stability_run stability_none deck_stability_pad_a.spice -edit [list {foreach step 40 45 50 55 60 65 70 75 80} "op\nforeach step"]]
    list [dict keys $figures] [regexp {no VCTRL step was simulated, so k_min and delta_max are not printed} [deck_log stability_none]]
} {{} 1}

# steering: shares, headroom and mirror errors of a known steering (deck_steering_cells.spice)

proc steering_run {name fixture} {
    known_deck::run $::root [deck_folder $name] benches/steering.sp {} \
        -cells [list [deck_case $fixture] [deck_case deck_steering_cells.spice]]
}
# a: headroom 0.3 + 0.5 x on pair 2 (least at 0.425, 0.5125 V; 0.5 V at 0.40 where pair 2 is
# off), 0.95 - 0.5 x on pair 3; mirrors 0 and 2 off by 3 % and 1 %, 3 by -2 %, 1 off by 50 % unused
test deck-steering-order-a {least headroom at the first point, worst mirror the first} {
    set figures [steering_run steering_a deck_steering_order_a.spice]
    list [near [dict get $figures top_pair_vds_min] 0.5125 1e-6] [near [dict get $figures mirror_ratio_error_max] 0.03 1e-6] \
        [dict get $figures ib0_frac_min] [dict get $figures vr2_monotonic]
} {1 1 1 1}
# b: headroom 0.9 - 0.5 x on pair 2, 0.85 - 0.5 x on pair 3 (least at 0.80, 0.45 V);
# mirror 3 off by -4 %, the others by 1 % and 2 %
test deck-steering-order-b {least headroom at the last point on pair 3, worst mirror the last} {
    set figures [steering_run steering_b deck_steering_order_b.spice]
    list [near [dict get $figures top_pair_vds_min] 0.45 1e-6] [near [dict get $figures mirror_ratio_error_max] 0.04 1e-6]
} {1 1}
test deck-steering-empty {with every output at 0.5 % of the tail, neither figure is printed} {
    set figures [steering_run steering_empty deck_steering_empty.spice]
    set log [deck_log steering_empty]
    list [dict exists $figures top_pair_vds_min] [dict exists $figures mirror_ratio_error_max] \
        [regexp {the top pair carried 1 % of the tail at no VCTRL point} $log] \
        [regexp {no mirror carried a tenth of the tail at any VCTRL point} $log] [dict get $figures ib0_frac_min]
} {0 0 1 1 0.005}

# gain cells: margins, ratios and hold-off shares of known cells (deck_gain_cells_cells.spice)

proc gain_cells_run {name fixture} {
    known_deck::run $::root [deck_folder $name] benches/gain_cells.sp \
        [list ../spice/fixtures.spice [file join $::root spice fixtures.spice]] \
        -cells [list [deck_case $fixture] [deck_case deck_gain_cells_cells.spice]]
}
# a: margin 0.2 - 0.08 f in cell 3 (0.12 V at 0.80), 0.1 + 0.6 f in the others (0.15 V
# at least while carrying current); ratio 1.05 in cell 0; hold-off share 0.01 + 0.02 f in
# cell 0 (0.03 at 0.40), 0.02 + 0.01 f in cell 1 (0.025 at most)
test deck-gain-cells-order-a {least margin at the last point, worst ratio and hold-off share at the first} {
    set figures [gain_cells_run gain_cells_a deck_gain_cells_order_a.spice]
    list [near [dict get $figures vdsat_margin_min] 0.12 1e-6] [near [dict get $figures cell_ratio_worst] 1.05 1e-6] \
        [near [dict get $figures holdoff_share_max] 0.03 1e-6] [near [dict get $figures cell3_ratio_v80] 1.01 1e-6] \
        [near [dict get $figures holdoff1_share_v55] 0.025 1e-6]
} {1 1 1 1 1}
# b: margin 0.5 - 0.4 f in cell 0 (0.1 V at 0.40); ratio 0.94 in cell 3; hold-off share
# 0.01 + 0.05 f in cell 1 (0.035 at 0.55), 0.03 - 0.02 f in cell 0, which would read 0.03
# where cell 0 carries nothing
test deck-gain-cells-order-b {least margin at the first point, worst ratio and hold-off share later} {
    set figures [gain_cells_run gain_cells_b deck_gain_cells_order_b.spice]
    list [near [dict get $figures vdsat_margin_min] 0.1 1e-6] [near [dict get $figures cell_ratio_worst] 0.94 1e-6] \
        [near [dict get $figures holdoff_share_max] 0.035 1e-6]
} {1 1 1}
test deck-gain-cells-empty {with every output at 0.5 uA, no margin, ratio or hold-off figure is printed} {
    set figures [gain_cells_run gain_cells_empty deck_gain_cells_empty.spice]
    set log [deck_log gain_cells_empty]
    list [lsort [dict keys [dict filter $figures key vdsat* cell* holdoff*]]] \
        [regexp {no cell carried 1 % of the tail at any VCTRL point} $log] \
        [regexp {neither cell 0 nor cell 1 carried 1 % of the tail at any VCTRL point} $log]
} {{} 1 1}

# the harness itself
test deck-missing-include {a deck whose include is not supplied does not run} -body {
    known_deck::run $root [deck_folder missing] benches/ac.sp {}
} -returnCodes error -errorCode {KNOWN_DECK RUN} -match glob -result *
test deck-edit-absent {an edit of a text the deck lacks fails} -body {
    ac_run edit_absent deck_ac_load_50.spice -edit {{foreach step 1 2 3} {foreach step 4}}
} -returnCodes error -errorCode {KNOWN_DECK EDIT} -match glob -result *
