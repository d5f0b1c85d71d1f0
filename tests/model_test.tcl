# tests of the model bench's procedures
source [file join [file dirname $here] scripts model.tcl]
source [file join [file dirname $here] scripts deck.tcl]

# first-order tails: a rise with tau 40 ns to 2.0 V and a fall with tau 15 ns to 1.0 V
proc tail_points {final size tau first spacing} {
    set points {}
    foreach k {0 1 2} {
        lappend points [expr {$final + $size * exp(-($first + $k * $spacing) / $tau)}]
    }
    return $points
}
check tail_rise_tau {
    expr {[lindex [measure::exponential_tail {*}[tail_points 2.0 -0.5 40e-9 100e-9 50e-9] 50e-9] 0] * 1e9}
} 40.0 1e-6
check tail_rise_final {
    lindex [measure::exponential_tail {*}[tail_points 2.0 -0.5 40e-9 100e-9 50e-9] 50e-9] 1
} 2.0 1e-9
check tail_fall_tau {
    expr {[lindex [measure::exponential_tail {*}[tail_points 1.0 0.3 15e-9 30e-9 10e-9] 10e-9] 0] * 1e9}
} 15.0 1e-6
check tail_fall_final {
    lindex [measure::exponential_tail {*}[tail_points 1.0 0.3 15e-9 30e-9 10e-9] 10e-9] 1
} 1.0 1e-9
check_error tail_growing {measure::exponential_tail 1.0 1.1 1.3 1e-9} "not a settling tail*"
check_error tail_flat {measure::exponential_tail 1.0 1.0 1.0 1e-9} "not a settling tail*"
check_error tail_garbled {measure::exponential_tail 1.0 1.x1 1.3 1e-9} "*takes numbers*"
check_error tail_nan {measure::exponential_tail 1.0 nan 1.3 1e-9} "*takes numbers*"
check_error tail_no_spacing {measure::exponential_tail 1.0 1.1 1.15 0} "*positive spacing*"

# a bus's time constant: a 0.5 V step with tau 12 ns settles to 1 mV in 12 ln(500) ns
proc bus_step {size tau} {
    set times {}
    set values {}
    for {set k 0} {$k <= 330} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        lappend values [expr {1.5 + $size * (1 - exp(-$t / $tau))}]
    }
    return [list $times $values]
}
check bus_tau_rise {
    lassign [bus_step 0.5 12e-9] t v
    expr {[model::bus_tau $t $v 0.0] * 1e9}
} 12.0 0.3
check bus_tau_fall {
    lassign [bus_step -0.8 30e-9] t v
    expr {[model::bus_tau $t $v 0.0] * 1e9}
} 30.0 0.6
check_error bus_tau_no_step {
    lassign [bus_step 0.001 12e-9] t v
    model::bus_tau $t $v 0.0
} "*too small*"

# the read plan: levels of each frame, and banks that alternate from A
check read_plan_levels {
    set plan [model::read_plan 0.4 0.2 0.8]
    list [lindex $plan 3] [lindex $plan 4] [lindex $plan 7] [lindex $plan 8]
} {{B 0.4 0.4} {A 0.4 0.6000000000000001} {B 0.4 1.2000000000000002} {A 1.2000000000000002 1.2000000000000002}}
check read_plan_banks {
    set banks {}
    foreach frame [model::read_plan 0.4 0.2 0.8] {
        lappend banks [lindex $frame 0]
    }
    set banks
} {A B A B A B A B A B}
check read_plan_reads {
    set plan [model::read_plan 0.4 0.2 0.8]
    set levels {}
    foreach {name index} $model::reads {
        lappend levels $name [lindex $plan $index]
    }
    set levels
} {dark_a {A 0.4 0.4} dark_b {B 0.4 0.4} low_a {A 0.4 0.6000000000000001} low_b {B 0.4 0.6000000000000001} high_a {A 0.4 1.2000000000000002} high_b {B 0.4 1.2000000000000002} reset_a {A 1.2000000000000002 1.2000000000000002}}
check_error read_plan_garbled {model::read_plan 0.4 half 0.8} "*takes numbers*"
check_error read_plan_swapped {model::read_plan 0.4 0.8 0.2} "*0 < low < high*"
check_error read_plan_negative {model::read_plan 0.4 -0.2 0.8} "*0 < low < high*"

# a sequence's sources: sel of the bank read in the frame after, pre around the frame's start
check read_sources_sel {
    set text [model::read_sources [model::read_plan 0.4 0.2 0.8] [expr {1.0 / 6e6}] 0.38]
    regexp -line {^vsel_a sel_a_in vss pwl\(0 0 (\S+) } $text -> first
    format %.4f [expr {($first - 3e-6) * 6e6}]
} 11.0000
check read_sources_pre {
    set text [model::read_sources [model::read_plan 0.4 0.2 0.8] [expr {1.0 / 6e6}] 0.38]
    regexp -line {^vpre pre_in vss pwl\((.*)\)$} $text -> points
    lassign [lrange $points 2 end] wake - - - wake_end - - - first
    list [format %.4f [expr {$wake * 6e6}]] [format %.4f [expr {($wake_end - $wake) * 6e6}]] \
        [format %.4f [expr {($first - 3e-6) * 6e6}]]
} {3.0000 2.0000 9.5000}

# tails and the buses' window lie in the read of the high step on A: sel of frame 7 is at slot 71
check bus_window_start {
    format %.4f [expr {([lindex [model::bus_window [expr {1.0 / 6e6}]] 0] - 3e-6) * 6e6}]
} 71.0000
check read_measures_tail {
    set text [model::read_measures [model::read_plan 0.4 0.2 0.8] [expr {1.0 / 6e6}] xcore.xbank_sa]
    regexp -line {^meas tran tau_sample_ns_1 find v\(xcore.xbank_sa\) at=(\S+)$} $text -> at
    format %.4f [expr {($at - 3e-6) * 6e6}]
} 66.1200

# quadratic fits: y = 1.1 + 0.95 x - 0.004 x^2 over x from 0.4 to 1.4 of a sweep from 0 to 3 V,
# and the same bow with its sign swapped, doubled or on a line
proc sweep {c0 c1 c2} {
    set xs {}
    set ys {}
    for {set k 0} {$k <= 300} {incr k} {
        set x [expr {$k * 0.01}]
        set y [expr {$c0 + $c1 * $x + $c2 * $x * $x}]
        if {$y > 3.0} {
            set y 3.0
        }
        lappend xs $x
        lappend ys $y
    }
    return [list $xs $ys]
}
check quadratic_fit_square {
    lassign [sweep 1.1 0.95 -0.004] x y
    lindex [model::quadratic_fit $x $y 0.4 1.4] 2
} -0.004 1e-9
check quadratic_fit_square_positive {
    lassign [sweep 1.1 0.95 0.008] x y
    lindex [model::quadratic_fit $x $y 0.4 1.4] 2
} 0.008 1e-9
check quadratic_fit_line {
    lassign [sweep 1.1 0.95 0.0] x y
    lindex [model::quadratic_fit $x $y 0.4 1.4] 2
} 0.0 1e-9
check quadratic_fit_terms {
    lassign [sweep 1.1 0.95 -0.004] x y
    lassign [model::quadratic_fit $x $y 0.4 1.4] c0 c1
    list [format %.6f $c0] [format %.6f $c1]
} {1.100000 0.950000}
check quadratic_fit_order {
    lassign [sweep 1.1 0.95 -0.004] x y
    lindex [model::quadratic_fit [lreverse $x] [lreverse $y] 0.4 1.4] 2
} -0.004 1e-9
check_error quadratic_fit_few {
    lassign [sweep 1.1 0.95 -0.004] x y
    model::quadratic_fit $x $y 0.4 0.42
} "*at least five points*"
check_error quadratic_fit_garbled {model::quadratic_fit {0.4 0.5 0.x6 0.7 0.8} {1 2 3 4 5} 0.4 0.8} "*takes numbers*"
check_error quadratic_fit_unequal {model::quadratic_fit {0.4 0.5 0.6} {1 2} 0.4 0.8} "*equal lists"
check_error quadratic_fit_one_x {model::quadratic_fit {0.5 0.5 0.5 0.5 0.5} {1 2 3 4 5} 0.4 0.8} "*do not fix a quadratic"

# a quadratic through the origin: the CTIA's steps of a 160 fF Cint with a square term of
# -0.002/V, at 2e5 and 8e5 electrons, given in either order
proc ctia_steps {cint square} {
    set points {}
    foreach electrons {2e5 8e5} {
        set charge [expr {$electrons * 1.602177e-19}]
        set step [expr {$charge / $cint}]
        lappend points $charge [expr {$step + $square * $step * $step}]
    }
    return $points
}
check through_origin_cint {
    lassign [model::through_origin {*}[ctia_steps 160e-15 -0.002]] a b
    expr {1e15 / $a}
} 160.0 1e-9
check through_origin_square {
    lassign [model::through_origin {*}[ctia_steps 160e-15 -0.002]] a b
    expr {$b / ($a * $a)}
} -0.002 1e-12
check through_origin_order {
    lassign [ctia_steps 160e-15 0.003] x1 y1 x2 y2
    lassign [model::through_origin $x2 $y2 $x1 $y1] a b
    list [format %.6f [expr {1e15 / $a}]] [format %.6f [expr {$b / ($a * $a)}]]
} {160.000000 0.003000}
check_error through_origin_same {model::through_origin 1.0 2.0 1.0 2.0} "*two different points*"
check_error through_origin_zero {model::through_origin 0.0 0.0 1.0 2.0} "*two different points*"
check_error through_origin_garbled {model::through_origin 1.0 2.x 3.0 4.0} "*takes numbers*"

# worst error of each charge, as a magnitude, whichever bank comes first
check worst_by_charge_first {
    dict get [model::worst_by_charge {0 5e5 5e5 9e5 9e5} {1.5 -2.1 0.4 0.3 0.2}] 5e5
} 2.1 1e-12
check worst_by_charge_second {
    dict get [model::worst_by_charge {0 5e5 5e5 9e5 9e5} {1.5 0.4 -2.1 0.3 0.2}] 5e5
} 2.1 1e-12
check worst_by_charge_levels {
    set worst [model::worst_by_charge {0 5e5 5e5 9e5 9e5} {1.5 0.4 -2.1 -0.3 0.7}]
    list [dict get $worst 0] [dict get $worst 9e5]
} {1.5 0.7}
check_error worst_by_charge_unequal {model::worst_by_charge {0 5e5} {1.0}} "*equal lists*"
check_error worst_by_charge_empty {model::worst_by_charge {} {}} "*equal lists*"
check_error worst_by_charge_garbled {model::worst_by_charge {0 5e5} {1.0 nan}} "*takes numbers*"

# roots of the swing limits: a line, and a square term of either sign
check small_root_line {model::small_root 0.0 2.0 -3.0} 1.5 1e-12
check small_root_bent {model::small_root -0.01 1.0 -1.0} [expr {(1 - sqrt(1 - 0.04)) / 0.02}] 1e-12
check small_root_bent_up {model::small_root 0.01 1.0 -1.0} [expr {(-1 + sqrt(1 + 0.04)) / 0.02}] 1e-12
check_error small_root_none {model::small_root -1.0 1.0 -1.0} "no real root*"

# the model's reads: in order, and all of them
check model_reads {
    model::reads "read 0 0 2.008 0\nread 1 1 1.5159 0\nsome other line\nread 2 0 1.517 0" 3
} {{0 2.008 0} {1 1.5159 0} {0 1.517 0}}
check_error model_reads_short {model::reads "read 0 0 2.008 0\nread 1 1 1.5159 0" 3} "*2 reads, expected 3*"
check_error model_reads_order {model::reads "read 0 0 2.008 0\nread 2 1 1.5159 0\nread 1 0 1.5 0" 3} "*unreadable*"
check_error model_reads_garbled {model::reads "read 0 0 2.008 0\nread 1 1 1.5x59 0\nread 2 0 1.5 0" 3} "*unreadable read line*"

# inlined decks: leaf cells that the netlist holds are dropped, the rest read in
check deck_inline {
    set folder [file join $cases model_deck]
    set text [deck::inline [file join $folder top.sp] /project {weicds_leaf}]
    list [regexp {leaf body} $text] [regexp {middle body} $text] [regexp {/project/build} $text]
} {0 1 1}
check_error deck_inline_missing {
    deck::inline [file join $cases model_deck broken.sp] /project {}
} "*no_such.spice, which is not there"

# linear limits: a ramp of slope 2 from 0.4 V that halves its slope past 2.0 V leaves its line by
# 0.01 V a step, so 2.01 V is the last point within 0.01 V; a falling ramp of slope -0.5 from
# 0.8 V that halves its slope under 0.5 V gives 0.4975 V
proc ramp {slope start knee} {
    set xs {}
    set ys {}
    for {set k 0} {$k <= 200} {incr k} {
        set x [expr {$k * 0.01}]
        set y [expr {$start + $slope * $x}]
        if {($slope > 0 && $y > $knee) || ($slope < 0 && $y < $knee)} {
            set y [expr {$knee + 0.5 * ($y - $knee)}]
        }
        lappend xs $x
        lappend ys $y
    }
    return [list $xs $ys]
}
check linear_limit_top {
    lassign [ramp 2.0 0.4 2.0] x y
    measure::linear_limit $x $y 0.5 1.5 0.01
} 2.01 1e-9
check linear_limit_bottom {
    lassign [ramp -0.5 0.8 0.5] x y
    measure::linear_limit $x $y 0.6 0.75 0.004
} 0.4975 1e-9
check_error linear_limit_never {
    lassign [ramp 2.0 0.4 10.0] x y
    measure::linear_limit $x $y 0.5 1.5 0.01
} "*limit lies beyond it"
check_error linear_limit_no_window {
    lassign [ramp 2.0 0.4 2.0] x y
    measure::linear_limit $x $y 5.0 6.0 0.01
} "fewer than three points*"

# mean and sample variance: {1 2 3 4} has mean 2.5 and variance 5/3
check mean_variance_known {measure::mean_variance {1 2 3 4}} {2.5 1.6666666666666667}
check mean_variance_order {measure::mean_variance {4 1 3 2}} {2.5 1.6666666666666667}
check_error mean_variance_one {measure::mean_variance {1.0}} "*at least two*"
check_error mean_variance_garbled {measure::mean_variance {1.0 x2 3.0}} "*takes numbers*"

# temporal noise: banks 2 mV apart with no spread give none, and a spread of +-1 mV on each
# bank gives the variance of {-1 1 -1 1} mV, 4/3 mV2
check temporal_noise_offset_only {
    lindex [model::temporal_noise {{0 1.001} {1 0.999} {0 1.001} {1 0.999} {0 1.001} {1 0.999}}] 1
} 0.0 1e-15
check temporal_noise_spread {
    expr {[lindex [model::temporal_noise {{0 1.001} {1 0.998} {0 0.999} {1 1.000} {0 1.001} {1 0.998} {0 0.999} {1 1.000}}] 1] * 1e6}
} 1.3333333 1e-6
check temporal_noise_mean {
    lindex [model::temporal_noise {{0 1.001} {1 0.999} {0 1.003} {1 0.997}}] 0
} 1.0 1e-12
check_error temporal_noise_bank {model::temporal_noise {{0 1.0} {2 1.0} {0 1.0} {1 1.0} {1 1.0}}} "*bank '2'*"

# swing limits in electrons: 1 V of headroom on 160.2 fF is one million electrons; a follower of
# gain 1 and shift 1 V on a 0.5 sharing reaches a 2 V bus at a gate of 1 V, so a CTIA at 2 V,
# 1.6 V above its 0.4 V reset; a CTIA whose step bends by -0.1/V needs 1 V of charge (a million
# electrons) for 0.9 V of step
proc limit_parameters {} {
    return [dict create cint 160.2177e-15 ctia_reset_v 0.4 ctia_max_v 1.4 ctia_square 0.0 bus_max_v 2.0 \
        sf_shift_sig 1.0 sf_gain_sig 1.0 sf_square_sig 0.0 share_sig_a 0.5 share_sig_b 0.4]
}
check charge_limit_ctia {expr {[lindex [model::charge_limits [limit_parameters]] 0] / 1e6}} 1.0 1e-6
check charge_limit_follower {expr {[lindex [model::charge_limits [limit_parameters]] 1] / 1e6}} 1.6 1e-6
check charge_limit_ctia_bent {
    set parameters [dict replace [limit_parameters] ctia_square -0.1 ctia_max_v 1.3]
    expr {[lindex [model::charge_limits $parameters] 0] / 1e6}
} [expr {(1 - sqrt(1 - 0.36)) / 0.2}] 1e-6
check charge_limit_follower_bent {
    set parameters [dict replace [limit_parameters] sf_square_sig 0.25]
    expr {[lindex [model::charge_limits $parameters] 1] / 1e6}
} [expr {(-1 + sqrt(2.0)) / 0.5 / 0.5 - 0.4}] 1e-6
check_error charge_limit_missing {model::charge_limits [dict remove [limit_parameters] bus_max_v]} "no bus_max_v*"
check_error charge_limit_no_square {model::charge_limits [dict remove [limit_parameters] sf_square_sig]} "no sf_square_sig*"
check_error read_parameters_garbled {model::read_parameters [file join $cases model_deck top.sp]} "*unreadable line*"

# a record's window: the points from one time to another, both ends kept
check window_points {measure::window {0 1 2 3 4} {10 11 12 13 14} 1 3} {{1 2 3} {11 12 13}}
check_error window_empty {measure::window {0 1 2} {10 11 12} 5 6} "no point*"
check_error window_unequal {measure::window {0 1 2} {10 11} 0 2} "*equal lists"

# a deck's sequencer path, made relative; a deck without it fails
check local_sequencer {
    deck::local_sequencer "sim_args=\[\"/Project/build/rtl/weicds_seq.vvp\"\]" /Project
} "sim_args=\[\"weicds_seq.vvp\"\]"
check_error local_sequencer_missing {deck::local_sequencer "no cosim here" /Project} "*does not load the sequencer*"

# gain codes of the model bench's argument, and each range's full scale and suffix
check full_scales {lmap range {0 1 2} {model::full_scale $range}} {1e6 5e5 2.5e5}
check suffixes {lmap range {0 1 2} {model::suffix $range}} {{} _x2 _x4}
check_error full_scale_none {model::full_scale 3} "no range '3'*"

# the CTIA's figures at two ranges in one log: 160 fF at x1 and 40 fF at x4, each with its own
# reset level, square term and a 10 uV dark drift, steps at 20% and 80% of each full scale
proc ctia_log {} {
    set lines {}
    foreach {suffix cint square reset full} {"" 160e-15 -0.002 0.43 1e6 _x4 40e-15 -0.004 0.51 2.5e5} {
        lappend lines "in_reset_v$suffix = 0.4003" "dark_reset_v$suffix = $reset" \
            "dark_signal_v$suffix = [expr {$reset + 10e-6}]"
        foreach level {low high} fraction {0.2 0.8} {
            set step [expr {$fraction * $full * 1.602177e-19 / $cint}]
            lappend lines "${level}_reset_v$suffix = $reset" \
                "${level}_signal_v$suffix = [expr {$reset + 10e-6 + $step + $square * $step * $step}]"
        }
    }
    return [join $lines \n]
}
check ctia_parameters_x4 {
    set figures [model::ctia_parameters [ctia_log] _x4 5e4 2e5]
    list [format %.4f [expr {[dict get $figures cint] * 1e15}]] [format %.6f [dict get $figures ctia_square]] \
        [dict get $figures ctia_reset_v]
} {40.0000 -0.004000 0.51}
check ctia_parameters_x1 {
    set figures [model::ctia_parameters [ctia_log] "" 2e5 8e5]
    list [format %.4f [expr {[dict get $figures cint] * 1e15}]] [format %.6f [dict get $figures ctia_square]] \
        [dict get $figures ctia_reset_v]
} {160.0000 -0.002000 0.43}
check_error ctia_parameters_missing {model::ctia_parameters [ctia_log] _x2 1e5 4e5} "no in_reset_v_x2 in the log"
check_error ctia_parameters_garbled {
    model::ctia_parameters [string map {"high_signal_v_x4 = " "high_signal_v_x4 = x"} [ctia_log]] _x4 5e4 2e5
} "no high_signal_v_x4 in the log"
check_error ctia_parameters_falling {
    model::ctia_parameters [ctia_log] _x4 -5e4 -2e5
} "*do not rise with charge"

# logic lines and range lines of a channel run
check logic_level_high {model::logic_level 1.79 1.8} 1
check logic_level_low {model::logic_level 0.02 1.62} 0
check_error logic_level_between {model::logic_level 0.9 1.8} "*neither low nor high*"
check_error logic_level_garbled {model::logic_level 1.x8 1.8} "*takes numbers*"
check lines_ranges {list [model::lines_range 1 1] [model::lines_range 1 0] [model::lines_range 0 0]} {0 1 2}
check_error lines_range_cd_alone {model::lines_range 0 1} "no range has unit_b 0 and units_cd 1"

# range tags against the expected range
check range_errors_one {model::range_errors {2 2 1 2} 2} 1
check range_errors_x1 {model::range_errors {2 2 1 2} 0} 4
check range_errors_none {model::range_errors {1 1} 1} 0
check_error range_errors_empty {model::range_errors {} 2} "*at least one*"
check_error range_errors_garbled {model::range_errors {2 x 2} 2} "*range numbers*"
check_error range_errors_expected {model::range_errors {2 2} 4} "no range '4'*"

# the model's reads carry the range tag, and a read line without one fails
check model_reads_range {model::reads "read 0 0 2.008 2\nread 1 1 1.5159 2" 2} {{0 2.008 2} {1 1.5159 2}}
check_error model_reads_no_range {model::reads "read 0 0 2.008 2\nread 1 1 1.5159" 2} "*unreadable read line*"
check_error model_reads_bad_range {model::reads "read 0 0 2.008 x" 1} "*unreadable read line*"

# swing limits at x4 take the x4 Cint: a million electrons on 160 fF and 250,000 on 40 fF both
# give 1 V of step
check charge_limit_x4 {
    set parameters [dict merge [limit_parameters] {cint_x4 40.054425e-15 ctia_reset_v_x4 0.4 ctia_square_x4 0.0}]
    expr {[lindex [model::charge_limits $parameters 2] 0] / 1e6}
} 0.25 1e-6
check_error charge_limit_x4_missing {model::charge_limits [limit_parameters] 2} "no cint_x4*"

# The model with the sequencer: a dark pixel and two of 1e5 electrons at x1 and at x4. With the
# reset follower's gain at 0.9 against 0.97 the dark output shows the range's reset level,
# 2 - 1.07 x 0.07 x 0.94 x level, and each pixel falls by 1.07 x 0.97 x 0.94 of its step, less
# the 0.03% that the bus and output time constants leave at the sample.
set model_folder [file join [file dirname $here] build model_test]
file mkdir $model_folder
set model_image [file join $model_folder model.vvp]
model::build [file dirname $here] $model_image
set handle [open [file join $model_folder params.txt] w]
puts $handle "cint 160e-15\ncint_x4 40e-15\nctia_reset_v 0.43\nctia_reset_v_x4 0.50\nsf_gain_rst 0.9"
close $handle
set handle [open [file join $model_folder charges.txt] w]
puts $handle "0\n1e5\n1e5"
close $handle
proc model_reads {args} {
    global model_folder model_image
    set text [exec vvp -n $model_image +model_params=[file join $model_folder params.txt] \
        +charges=[file join $model_folder charges.txt] {*}$args]
    return [model::reads $text 3]
}
# the second pixel's swing as a fraction of the expected one
proc model_swing {reads cint} {
    set expected [expr {1.07 * 0.97 * 0.94 * 1e5 * 1.602177e-19 / $cint}]
    expr {([lindex $reads 0 1] - [lindex $reads 2 1]) / $expected}
}
check model_run_dark_x1 {lindex [model_reads +gain=0] 0 1} [expr {2.0 - 1.07 * 0.07 * 0.94 * 0.43}] 2e-5
check model_run_dark_x4 {lindex [model_reads +gain=2] 0 1} [expr {2.0 - 1.07 * 0.07 * 0.94 * 0.50}] 2e-5
check model_run_swing_x1 {model_swing [model_reads +gain=0] 160e-15} 1.0 1e-3
check model_run_swing_x2 {model_swing [model_reads +gain=1] 80e-15} 1.0 1e-3
check model_run_swing_x4 {model_swing [model_reads +gain=2] 40e-15} 1.0 1e-3
check model_run_tags {
    lmap gain {0 1 2 3} {lsort -unique [lmap read [model_reads +gain=$gain] {lindex $read 2}]}
} {0 1 2 2}
check_error model_run_gain_garbled {model_reads +gain=x} "*+gain takes a code from 0 to 3*"
check_error model_run_gain_high {model_reads +gain=4} "*+gain takes a code from 0 to 3*"
check_error model_run_unknown_range {
    set handle [open [file join $model_folder bad_params.txt] w]
    puts $handle "cint_x3 40e-15"
    close $handle
    exec vvp -n $model_image +model_params=[file join $model_folder bad_params.txt] \
        +charges=[file join $model_folder charges.txt]
} "*unknown parameter cint_x3*"
