# tests of the gain-range measurements

# the ranges bench's frames: x1, x4, x2 and back to x1, each charge at 80% of its range
set range_frames {
    {0 0} {0 0} {0 0} {0 0.8}
    {2 0} {2 0} {2 0} {2 0} {2 0} {2 0.8} {2 0} {2 0}
    {1 0} {1 0} {1 0} {1 0} {1 0.8}
    {0 0} {0 0} {0 0} {0 0}
}

# reads at a 1.9 V dark level, each charge 0.8 V below it unless set otherwise
proc range_reads {args} {
    set reads [lrepeat 21 1.9]
    foreach frame {3 9 16} {
        lset reads $frame 1.1
    }
    foreach {frame value} $args {
        lset reads $frame $value
    }
    return $reads
}

proc range_figure {name args} {
    global range_frames
    return [dict get [measure::range_figures $range_frames [range_reads {*}$args]] $name]
}

# gains and their ratios, a short x4 or a long x2
check ranges_gain_x1 {range_figure gain_x1_uv_per_e} 1.0 1e-9
check ranges_gain_x4 {range_figure gain_x4_uv_per_e} 4.0 1e-9
check ranges_gain_x2 {range_figure gain_x2_uv_per_e} 2.0 1e-9
check ranges_ratio_exact {range_figure ratio_x4_error_pct} 0.0 1e-9
check ranges_ratio_x4_short {range_figure ratio_x4_error_pct 9 1.12} -2.5 1e-9
check ranges_ratio_x2_long {range_figure ratio_x2_error_pct 16 1.08} 2.5 1e-9
# a larger x1 gain lowers both ratios
check ranges_ratio_x1_long {range_figure ratio_x2_error_pct 3 1.06} [expr {(0.8 / 0.84 - 1) * 100}] 1e-9

# the pixel after a change against its steady twin, the worse of two in both orders, with sign
check ranges_change_first {range_figure change_mv 4 1.9005 17 1.8998} 0.5 1e-9
check ranges_change_last {range_figure change_mv 4 1.9002 17 1.8993} -0.7 1e-9
check ranges_change_count {range_figure changes} 6
# a shift of the twin moves the figure the other way
check ranges_change_twin {range_figure change_mv 6 1.9004} -0.4 1e-9
# dark after bright at x4, not counted as a change
check ranges_bright {range_figure lag_bright_mv 11 1.8997 4 1.9001} -0.3 1e-9
check ranges_bright_not_change {range_figure change_mv 11 1.8990} 0.0 1e-9

# frames that the measurement can't read
check_error ranges_short_reads {measure::range_figures $range_frames [lrange [range_reads] 1 end]} "*one read a frame*"
check_error ranges_garbled_read {measure::range_figures $range_frames [lreplace [range_reads] 5 5 x]} "*garbled*"
check_error ranges_bad_code {measure::range_figures [lreplace $range_frames 0 0 {3 0}] [range_reads]} "*garbled*"
check_error ranges_no_x2 {measure::range_figures [lreplace $range_frames 16 16 {1 0}] [range_reads]} "*no charge at code 1*"
check_error ranges_charge_after_change {measure::range_figures [lreplace $range_frames 4 4 {2 0.8}] [range_reads]} "*no dark pixel at its code*"
check_error ranges_no_twin {measure::range_figures [lreplace $range_frames 19 20 {0 0.8} {0 0.8}] [range_reads]} "*no steady pixel*"

# dark shift split: 9 mV fixed and 1500 e- at 1, 2 and 4 uV/e-, in either order
proc split_rounded {gains shifts} {
    lmap value [measure::shift_split $gains $shifts] {format %.3f $value}
}
check ranges_split_known {split_rounded {1 2 4} {10.5 12.0 15.0}} {9.000 1500.000}
check ranges_split_order {split_rounded {4 1 2} {15.0 10.5 12.0}} {9.000 1500.000}
check ranges_split_no_charge {split_rounded {1 2 4} {9 9 9}} {9.000 0.000}
check_error ranges_split_one_gain {measure::shift_split {1 1} {2 3}} "*two different gains*"
check_error ranges_split_garbled {measure::shift_split {1 x} {2 3}} "*takes numbers*"
check_error ranges_split_unequal {measure::shift_split {1 2 4} {2 3}} "*one shift each*"
