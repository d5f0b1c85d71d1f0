# tests of the supply-rejection measurements

# records
check psrr_phasors_read {
    lmap row [measure::read_phasors [file join $cases psrr_phasors.txt]] {
        format %.1e [measure::magnitude [lrange $row 1 2]]
    }
} {5.0e-03 1.0e-02}
check_error psrr_phasors_garbled {measure::read_phasors [file join $cases psrr_phasors_garbled.txt]} "*expected 3 columns*"
check_error psrr_phasors_missing {measure::read_phasors [file join $cases no_such_record.txt]} "no record*"
check_error psrr_phasors_two_vectors {measure::read_phasors [file join $cases step_rise.txt]} "*expected 3 columns*"

# long frame: at Cint 160.2177 fF one electron is 1 uV, so 1 uV per mV at a hold is 1 e- per mV
# 1 mV/V on a hold counts twice, 2 mV/V at vout through a read gain of 0.5 once: 6 e- per mV
set q_cint 160.2177e-15
check psrr_electrons_both {measure::ripple_electrons {0.001 0} {0 0.002} 0.5 $q_cint} 6.0 1e-9
check psrr_electrons_hold_twice {measure::ripple_electrons {0 -0.001} {0 0} 0.5 $q_cint} 2.0 1e-9
check psrr_electrons_read_gain {measure::ripple_electrons {0 0} {0.002 0} 1.0 $q_cint} 2.0 1e-9
check psrr_electrons_magnitude {measure::ripple_electrons {0.0006 0.0008} {0 0} 1.0 $q_cint} 2.0 1e-9
check_error psrr_electrons_no_gain {measure::ripple_electrons {0.001 0} {0 0} 0 $q_cint} "*positive read gain*"
check_error psrr_electrons_no_cint {measure::ripple_electrons {0.001 0} {0 0} 1.0 -1e-15} "*positive read gain*"

# the worst in a band, before and after the other values, with larger values outside the band
check psrr_band_worst_first {measure::band_worst {1e3 1e4 1e5 1e6 1e7} {9 3 1 2 8} 1e4 1e6} {1e4 3}
check psrr_band_worst_last {measure::band_worst {1e3 1e4 1e5 1e6 1e7} {9 1 2 3 8} 1e4 1e6} {1e6 3}
check_error psrr_band_empty {measure::band_worst {1e3 1e7} {1 2} 1e4 1e6} "no frequency lies*"
check_error psrr_band_unequal {measure::band_worst {1e3 1e4} {1} 1e3 1e6} "*equal lists*"

# each output sample takes the latest signal sample before it and the reset sample before that
check psrr_pixel_samples {measure::pixel_samples {1 11 21} {5 15 25} {8 18}} {{1 5 8} {11 15 18}}
check psrr_pixel_samples_unordered {measure::pixel_samples {21 1 11} {15 5 25} {18}} {{11 15 18}}
check_error psrr_pixel_samples_none {measure::pixel_samples {1} {5} {3}} "*no reset and signal sample*"

# linear systems
check psrr_solve {lmap x [measure::solve {{2 1} {1 3}} {3 5}] {format %.6f $x}} {0.800000 1.400000}
check psrr_solve_pivot {lmap x [measure::solve {{0 1} {1 0}} {2 3}] {format %.6f $x}} {3.000000 2.000000}
check_error psrr_solve_singular {measure::solve {{1 2} {2 4}} {1 2}} "*singular*"

# pixels of 1 MHz ripple, 10 mV: reset sample every 1.7 us, signal 0.7 us and read 1.5 us later,
# banks alternating at dark levels 2.000 and 2.001 V
proc psrr_pixels {count} {
    set pixels {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {1e-6 + 1.7e-6 * $k}]
        lappend pixels [list $t [expr {$t + 0.7e-6}] [expr {$t + 1.5e-6}]]
    }
    return $pixels
}
proc psrr_levels {pixels w_re w_im {first 2.000} {second 2.001}} {
    set values {}
    set k 0
    foreach pixel $pixels {
        set t [lindex $pixel 0]
        set dark [expr {$k % 2 ? $second : $first}]
        lappend values [expr {$dark + 0.01 * ($w_re * sin(2 * acos(-1) * 1e6 * $t) + $w_im * cos(2 * acos(-1) * 1e6 * $t))}]
        incr k
    }
    return $values
}
proc psrr_banks {count} {
    set banks {}
    for {set k 0} {$k < $count} {incr k} {
        lappend banks [expr {$k % 2 ? "B" : "A"}]
    }
    return $banks
}
check psrr_fit_ripple {
    set pixels [psrr_pixels 8]
    set fit [measure::fit_ripple $pixels [psrr_levels $pixels 0.003 -0.002] [psrr_banks 8] 1e6 0.01]
    concat [lmap x [lrange $fit 0 3] {format %.6g $x}] [expr {[lindex $fit 4] < 1e-6}]
} {0.003 -0.002 7e-07 1.5e-06 1}
# the dark levels of the two banks the other way round leave the same ripple
check psrr_fit_banks_swapped {
    set pixels [psrr_pixels 8]
    lmap x [lrange [measure::fit_ripple $pixels [psrr_levels $pixels 0.003 -0.002 2.001 2.000] [psrr_banks 8] 1e6 0.01] 0 1] {format %.6g $x}
} {0.003 -0.002}
# one pixel 10 uV off against a fitted size of 10 mV x 0.005 shows as a misfit
check psrr_fit_misfit {
    set pixels [psrr_pixels 8]
    set values [psrr_levels $pixels 0.004 0.003]
    lset values 3 [expr {[lindex $values 3] + 1e-5}]
    expr {[lindex [measure::fit_ripple $pixels $values [psrr_banks 8] 1e6 0.01] 4] > 5}
} 1
check_error psrr_fit_delays {
    set pixels [psrr_pixels 8]
    lset pixels 2 1 [expr {[lindex $pixels 2 1] + 1e-7}]
    measure::fit_ripple $pixels [psrr_levels $pixels 0.003 0] [psrr_banks 8] 1e6 0.01
} "*delays differ*"
check_error psrr_fit_one_bank {
    set pixels [psrr_pixels 8]
    measure::fit_ripple $pixels [psrr_levels $pixels 0.003 0] [lrepeat 8 A] 1e6 0.01
} "*two banks*"
check_error psrr_fit_no_ripple {
    set pixels [psrr_pixels 8]
    measure::fit_ripple $pixels [psrr_levels $pixels 0 0] [psrr_banks 8] 1e6 0.01
} "*no trace*"

# three fits made from known shares give the shares back, in any order of the fits
proc psrr_fit_of {shares signal_delay out_delay} {
    lassign $shares reset signal out
    set w [expr {2 * acos(-1) * 1e6}]
    set re [expr {[lindex $reset 0] + [lindex $signal 0] * cos($w * $signal_delay) - [lindex $signal 1] * sin($w * $signal_delay) \
        + [lindex $out 0] * cos($w * $out_delay) - [lindex $out 1] * sin($w * $out_delay)}]
    set im [expr {[lindex $reset 1] + [lindex $signal 0] * sin($w * $signal_delay) + [lindex $signal 1] * cos($w * $signal_delay) \
        + [lindex $out 0] * sin($w * $out_delay) + [lindex $out 1] * cos($w * $out_delay)}]
    return [list $re $im $signal_delay $out_delay 0]
}
set psrr_shares {{0.002 0.001} {-0.0015 0.0005} {0.0004 -0.0008}}
set psrr_fits [list [psrr_fit_of $psrr_shares 0.67e-6 1.5e-6] [psrr_fit_of $psrr_shares 0.67e-6 2.0e-6] \
    [psrr_fit_of $psrr_shares 1.0e-6 1.5e-6]]
proc psrr_rounded {shares} {
    return [lmap share $shares {lmap x $share {format %.6f $x}}]
}
check psrr_separate {psrr_rounded [measure::separate_instants 1e6 $psrr_fits]} [psrr_rounded $psrr_shares]
check psrr_separate_reversed {psrr_rounded [measure::separate_instants 1e6 [lreverse $psrr_fits]]} [psrr_rounded $psrr_shares]
check_error psrr_separate_same_delays {
    measure::separate_instants 1e6 [list [lindex $psrr_fits 0] [lindex $psrr_fits 0] [lindex $psrr_fits 2]]
} "*singular*"
check_error psrr_separate_two {measure::separate_instants 1e6 [lrange $psrr_fits 0 1]} "*three fits*"

# a run of the bench as the record and the plot read it, its lines out of frequency order
source [file join [file dirname $here] scripts psrr_runs.tcl]
check psrr_run_curve {dict get [psrr::run [file join $cases psrr_run]] curve vdda} {{13 3.25} {100 4.5} {1000 6}}
check psrr_run_summary {dict get [psrr::run [file join $cases psrr_run]] vdda_read_e_per_mv} 1
check_error psrr_run_missing_figure {psrr::run [file join $cases psrr_short]} "no vdda_read_e_per_mv in the log"
check_error psrr_run_no_folder {psrr::run [file join $cases no_such_run]} "expected one corner of psrr*"
