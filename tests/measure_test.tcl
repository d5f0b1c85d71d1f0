# tests of the measurement procedures
source [file join [file dirname $here] scripts measure.tcl]
set cases [file join $here cases]

proc record {name} {
    return [measure::columns [measure::read_columns [file join $::cases $name] 1]]
}

# settling: 1 V steps with tau 10 ns and 5 ns reach 1 mV after 6.91 tau
check settle_rise_tau10 {
    lassign [record step_rise.txt] t v
    expr {[measure::settle_time $t $v 100e-9 1e-3] * 1e9}
} 69.08 0.3
check settle_fall_tau5 {
    lassign [record step_fall.txt] t v
    expr {[measure::settle_time $t $v 100e-9 1e-3] * 1e9}
} 34.54 0.3
check settle_wider_band {
    lassign [record step_rise.txt] t v
    expr {[measure::settle_time $t $v 100e-9 10e-3] * 1e9}
} 46.05 0.3
check_error settle_step_after_record {
    lassign [record step_rise.txt] t v
    measure::settle_time $t $v 1e-6 1e-3
} "*outside the record*"
check_error settle_unsettled {
    lassign [record step_rise.txt] t v
    measure::settle_time [lrange $t 0 450] [lrange $v 0 450] 100e-9 1e-3
} "not settled*"
check_error read_garbled {measure::read_columns [file join $cases garbled.txt] 1} "*expected 2 columns*"
check_error read_missing {measure::read_columns [file join $cases no_such_record.txt] 1} "no record*"
check_error read_wrong_width {measure::read_columns [file join $cases step_rise.txt] 2} "*expected 4 columns*"

# INL: one point off a straight line by d leaves d (1 - h) at that point, h its leverage
# The dark point (swing 0.01) lies under 2% of full scale, so nine points from 0.1 to 0.9 count.
proc bump_case {at offset} {
    set charges {0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}
    set swings {}
    foreach q $charges {
        lappend swings [expr {$q == $at ? 0.98 * $q + 0.01 + $offset : 0.98 * $q + 0.01}]
    }
    return [list $charges $swings]
}
proc bump_expected {at offset} {
    set h [expr {1.0 / 9 + ($at - 0.5) ** 2 / 0.6}]
    return [expr {100.0 * abs($offset) * (1 - $h)}]
}
check inl_straight_line {
    lassign [bump_case 0.3 0.0] q s
    lindex [measure::inl $q $s 1.0 0.02 0.95] 0
} 0.0 1e-9
check inl_positive_bump {
    lassign [bump_case 0.3 0.004] q s
    lindex [measure::inl $q $s 1.0 0.02 0.95] 0
} [bump_expected 0.3 0.004] 1e-6
check inl_negative_bump {
    lassign [bump_case 0.3 -0.004] q s
    lindex [measure::inl $q $s 1.0 0.02 0.95] 0
} [bump_expected 0.3 -0.004] 1e-6
check inl_bump_low_end {
    lassign [bump_case 0.2 0.004] q s
    lindex [measure::inl $q $s 1.0 0.02 0.95] 0
} [bump_expected 0.2 0.004] 1e-6
check inl_bump_high_end {
    lassign [bump_case 0.8 0.004] q s
    lindex [measure::inl $q $s 1.0 0.02 0.95] 0
} [bump_expected 0.8 0.004] 1e-6
check inl_bump_reversed_order {
    lassign [bump_case 0.2 0.004] q s
    lindex [measure::inl [lreverse $q] [lreverse $s] 1.0 0.02 0.95] 0
} [bump_expected 0.2 0.004] 1e-6
check inl_worst_of_two_bumps {
    lassign [bump_case 0.2 0.002] q s
    lset s 7 [expr {[lindex $s 7] - 0.006}]
    set forward [lindex [measure::inl $q $s 1.0 0.02 0.95] 0]
    set backward [lindex [measure::inl [lreverse $q] [lreverse $s] 1.0 0.02 0.95] 0]
    expr {abs($forward - $backward) < 1e-9 && $forward > 0.4}
} 1
check inl_slope {
    lassign [bump_case 0.3 0.0] q s
    lindex [measure::inl $q $s 1.0 0.02 0.95] 1
} 0.98 1e-9
check inl_ignores_points_outside_range {
    lassign [bump_case 0.3 0.0] q s
    lappend q 1.0
    lappend s 0.99
    lindex [measure::inl $q $s 1.0 0.02 0.95] 2
} 9
check_error inl_too_few_points {measure::inl {0.0 0.5 1.0} {0.0 0.5 1.0} 1.0 0.02 0.95} "fewer than three*"

# noise: white noise through one pole, S0 / (1 + (f/fc)^2)
proc one_pole {fc} {
    set freqs {}
    set density {}
    for {set i 0} {$i <= 2400} {incr i} {
        set f [expr {10.0 ** ($i / 200.0)}]
        lappend freqs $f
        lappend density [expr {1e-16 / (1 + ($f / $fc) ** 2)}]
    }
    return [list $freqs $density]
}
set pi [expr {acos(-1)}]
check sample_variance_one_pole {
    lassign [one_pole 1e6] f s
    expr {[measure::sample_variance $f $s] / (1e-16 * $pi / 2 * 1e6)}
} 1.0 0.01
check cds_variance_long_interval {
    lassign [one_pole 1e6] f s
    expr {[measure::cds_variance $f $s 199e-6] / (1e-16 * $pi * 1e6)}
} 1.0 0.01
check cds_variance_short_interval {
    lassign [one_pole 1e6] f s
    expr {[measure::cds_variance $f $s 100e-9] / (1e-16 * $pi * 1e6 * (1 - exp(-2 * $pi * 1e6 * 100e-9)))}
} 1.0 0.01
check_error cds_variance_falling_grid {measure::cds_variance {1 10 5} {1 1 1} 1e-6} "frequencies must rise"

# kT/C: 2 pF at 300 K is 45.5 uV rms; a switch that opens after the sample adds nothing
check ktc_hold_capacitor {
    set terms [measure::ktc_terms {{sample 2e-12 1.0 1.0}} 2.0 300.0]
    expr {sqrt([lindex $terms 1]) * 1e6}
} 45.51 0.02
check ktc_after_sample_left_out {
    measure::ktc_terms {{r 2e-12 1.0 1.0} {sel 30e-15 3.0 1.0}} 2.0 300.0
} [measure::ktc_terms {{r 2e-12 1.0 1.0}} 2.0 300.0]
check ktc_cancelled_share {
    lindex [measure::ktc_terms {{rst 160e-15 0.5 0.0}} 2.0 300.0] 1
} 0.0 1e-30
check ktc_share_squared {
    expr {[lindex [measure::ktc_terms {{pre 30e-15 1.0 0.5}} 2.0 300.0] 1] / [lindex [measure::ktc_terms {{pre 30e-15 1.0 1.0}} 2.0 300.0] 1]}
} 0.25 1e-9
check_error ktc_no_capacitance {measure::ktc_terms {{pre {} 1.0 1.0}} 2.0 300.0} "*no capacitance*"

# read path split: at a gain of 0.5, 50 uV at vout with 30 uV of amplifier and 12 and 16 uV of
# switches leaves 4800 uV^2 for the followers (all at the CTIA output)
check read_terms_known_split {
    lassign [measure::read_terms 50e-6 30e-6 {12e-6 16e-6} 0.5] followers amplifier select
    format "%.0f %.0f %.0f" [expr {$followers * 1e12}] [expr {$amplifier * 1e12}] [expr {$select * 1e12}]
} "4800 3600 1600"
check read_terms_no_switches {
    lindex [measure::read_terms 50e-6 30e-6 {} 1.0] 0
} 1.6e-9 1e-15
check_error read_terms_swapped_runs {measure::read_terms 30e-6 50e-6 {12e-6} 1.0} "*less noise than*"
check_error read_terms_garbled {measure::read_terms 50e-6 nan {12e-6} 1.0} "*not a number*"
check_error read_terms_zero_gain {measure::read_terms 50e-6 30e-6 {12e-6} 0} "*gain is zero*"

# edges, values and integrals on records with known answers
proc square_wave {} {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        # high from 50 to 150 ns and from 250 to 350 ns, with 10 ns edges
        set phase [expr {fmod($t * 1e9, 200.0)}]
        if {$phase < 50} {
            set v 0.0
        } elseif {$phase < 60} {
            set v [expr {1.8 * ($phase - 50) / 10}]
        } elseif {$phase < 140} {
            set v 1.8
        } elseif {$phase < 150} {
            set v [expr {1.8 * (150 - $phase) / 10}]
        } else {
            set v 0.0
        }
        lappend values $v
    }
    return [list $times $values]
}
check falling_edges_square {
    lassign [square_wave] t v
    set edges [measure::falling_edges $t $v 0.9]
    format "%.1f %.1f" [expr {[lindex $edges 0] * 1e9}] [expr {[lindex $edges 1] * 1e9}]
} "145.0 345.0"
check falling_edges_not_rising {
    lassign [square_wave] t v
    llength [measure::falling_edges $t $v 0.9]
} 2
check value_at_ramp {
    measure::value_at {0 1e-9 2e-9} {0.0 1.0 3.0} 1.5e-9
} 2.0 1e-12
check_error value_at_outside {measure::value_at {0 1e-9} {0.0 1.0} 2e-9} "*outside the record*"
check integral_square_pulse {
    lassign [square_wave] t v
    expr {[measure::integral $t $v 0 200e-9] * 1e9}
} 162.0 1e-6
check integral_part_interval {
    expr {[measure::integral {0 1 2} {0.0 2.0 2.0} 0.5 1.5] }
} 1.75 1e-12
check_error integral_backwards {measure::integral {0 1} {0 1} 1 0} "*runs backwards*"

# the read's phase list: sel opens after the output sample, so it adds no term
check read_phases_terms {
    lassign [measure::read_phases 1200 0 160e-15 2e-12 70e-15 0.966] phases sample
    set names {}
    foreach {name variance} [measure::ktc_terms $phases $sample 300.0] {
        lappend names $name
    }
    set names
} {rst r_sample s_sample pre_rst pre_sig}
check read_phases_sample_slot {
    lindex [measure::read_phases 1200 5 160e-15 2e-12 70e-15 0.966] 1
} 1208
check read_phases_sel_after_sample {
    lassign [measure::read_phases 10 9 160e-15 2e-12 70e-15 0.966] phases sample
    set late 1
    foreach phase $phases {
        lassign $phase name - opens
        if {[string match sel_* $name] && $opens <= $sample} {
            set late 0
        }
    }
    set late
} 1
check read_phases_pre_share {
    lassign [measure::read_phases 1200 0 160e-15 2e-12 70e-15 0.966] phases sample
    set terms [measure::ktc_terms $phases $sample 300.0]
    expr {sqrt([dict get $terms pre_sig]) * 1e6}
} [expr {0.034 * sqrt(1.380649e-23 * 300 / 70e-15) * 1e6}] 0.01

# log values and columns
check printed_first_value {
    measure::printed "x = 1\nnoise_e = 198.8\nnoise_e = 3" noise_e
} 198.8 1e-9
check_error printed_missing {measure::printed "noise = 1" noise_e} "no noise_e*"
check_error printed_garbled {measure::printed "noise_e = none" noise_e} "no noise_e*"
check columns_split {
    measure::columns {{0 1.0 0 5.0} {1 2.0 1 6.0}}
} {{0 1} {1.0 2.0} {5.0 6.0}}
check_error read_text_missing {measure::read_text [file join $cases no_such_log.txt]} "no file at*"

# noise under a sweep's start: 1/f from 1e-12 V^2/Hz at 1 Hz down to 1 mHz is 1e-12 ln(1000)
check flicker_below_three_decades {
    expr {[measure::flicker_below 1.0 1e-12 1e-3] / 1e-12}
} [expr {log(1000.0)}] 1e-9
check flicker_below_scales_with_start {
    expr {[measure::flicker_below 10.0 1e-12 1e-3] / [measure::flicker_below 1.0 1e-12 1e-4]}
} 10.0 1e-9
check_error flicker_below_low_above_start {measure::flicker_below 1e-3 1e-12 1.0} "*0 < low < start*"
check_error flicker_below_negative_density {measure::flicker_below 1.0 -1e-12 1e-3} "*at least 0*"
check_error flicker_below_garbled {measure::flicker_below 1.0 nan? 1e-3} "*needs numbers*"

# under the CDS weight: 1e-12 V^2/Hz at 100 Hz as 1/f, T = 199 us, against a fine integral
proc flicker_cds {start density interval} {
    set freqs {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set f [expr {$start * 10.0 ** (($i - 4000) / 400.0)}]
        lappend freqs $f
        lappend values [expr {$density * $start / $f}]
    }
    return [measure::cds_variance $freqs $values $interval]
}
check cds_below_known {
    expr {[measure::cds_below 100.0 1e-12 199e-6] / (1e-12 * 100.0 * (2 * acos(-1) * 199e-6 * 100.0) ** 2 / 2)}
} 1.0 1e-9
check cds_below_bounds_the_integral {
    set bound [measure::cds_below 100.0 1e-12 199e-6]
    set exact [flicker_cds 100.0 1e-12 199e-6]
    expr {$bound >= $exact && $bound < 1.01 * $exact}
} 1
check cds_below_cubic_in_start {
    expr {[measure::cds_below 200.0 1e-12 199e-6] / [measure::cds_below 100.0 1e-12 199e-6]}
} 8.0 1e-9
check_error cds_below_no_interval {measure::cds_below 100.0 1e-12 0} "*above 0*"
check_error cds_below_garbled {measure::cds_below 100.0 {} 199e-6} "*needs numbers*"

# a record must start where its sweep was asked to
check check_start_match {measure::check_start 0.1 0.1} ""
check_error check_start_late {measure::check_start 1000.0 0.1} "*not at 0.1 Hz*"
check_error check_start_garbled {measure::check_start x 0.1} "no start frequency*"

# extracted wiring: gate_rst carries 15 + 60 fF, gate_sig 25 + 20 fF; the other cell's 1 pF
# on gate_rst must not count
proc wiring_on {net nets} {
    set text [measure::read_text [file join $::cases extracted_core.spice]]
    set total 0.0
    foreach capacitor [measure::wiring_capacitors $text weicds_core $nets] {
        lassign $capacitor first second farads
        if {$first eq $net || $second eq $net} {
            set total [expr {$total + $farads}]
        }
    }
    return [expr {$total * 1e15}]
}
check wiring_gate_rst {wiring_on gate_rst {gate_rst gate_sig}} 75.0 0.01
check wiring_gate_sig {wiring_on gate_sig {gate_rst gate_sig}} 45.0 0.01
check wiring_nets_swapped {wiring_on gate_rst {gate_sig gate_rst}} 75.0 0.01
check wiring_count {
    llength [measure::wiring_capacitors [measure::read_text [file join $cases extracted_core.spice]] \
        weicds_core {gate_rst gate_sig}]
} 4
check spice_value_suffix {expr {[measure::spice_value 2.2p] * 1e12}} 2.2 1e-9
check spice_value_plain {expr {[measure::spice_value 1.5e-14] * 1e15}} 15.0 1e-9
check_error spice_value_garbled {measure::spice_value sixty} "not a value*"
check_error wiring_garbled {
    measure::wiring_capacitors [measure::read_text [file join $cases extracted_garbled.spice]] \
        weicds_core {gate_rst}
} "not a value*"
check_error wiring_missing_net {
    measure::wiring_capacitors [measure::read_text [file join $cases extracted_core.spice]] \
        weicds_core {gate_rst bus_sig}
} "no wiring on bus_sig*"
check_error wiring_missing_cell {
    measure::wiring_capacitors [measure::read_text [file join $cases extracted_core.spice]] \
        weicds_sf {gate_rst}
} "no subcircuit weicds_sf*"
check_error wiring_missing_file {measure::read_text [file join $cases no_such_netlist.spice]} "no file*"
