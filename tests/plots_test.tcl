# tests of the datasheet plots' readers
source [file join [file dirname $here] scripts plot_data.tcl]
set cases [file join $here cases]

proc plots_typed_inl {} {
    return [measure::read_columns [file join $::cases plots_inl_record.txt] 5]
}

# inl record: reads at 1.5, 4.5, 7.5 and 10.5 us after 0, 1e5, 2e5 and 4e5 electrons
check plots_inl_charges {
    set charges {}
    foreach point [plots::inl_points [plots_typed_inl] 4] {
        lappend charges [format %.0f [lindex $point 0]]
    }
    set charges
} {0 100000 200000 400000}
check plots_inl_outputs {
    set outputs {}
    foreach point [plots::inl_points [plots_typed_inl] 4] {
        lappend outputs [format %.3f [lindex $point 1]]
    }
    set outputs
} {2.000 1.900 1.800 1.600}
check_error plots_inl_too_few_reads {plots::inl_points [plots_typed_inl] 5} "expected 5 reads, found 4"
check_error plots_inl_not_dark {
    set rows [plots_typed_inl]
    lset rows 1 9 -1e-8
    plots::inl_points $rows 4
} "the first read is not dark*"
check_error plots_inl_garbled {measure::read_columns [file join $cases plots_inl_garbled.txt] 5} "*expected 10 columns*"
check_error plots_inl_missing {measure::read_columns [file join $cases plots_no_such_record.txt] 5} "no record*"

# deviations: a bump of +0.01 V of swing at the middle of five reads leaves 0.8% there and
# -0.2% at each other read; vout falls with light, so the bump is a lower vout
proc plots_bumped {} {
    return {{0 2.0} {1 1.9} {2 1.8} {3 1.69} {4 1.6} {5 1.5}}
}
check plots_deviation_bump {
    set result {}
    foreach point [plots::inl_deviations [plots_bumped] 1.0 0.02 0.95] {
        lappend result [format %.3f [lindex $point 1]]
    }
    set result
} {-0.200 -0.200 0.800 -0.200 -0.200}
check plots_deviation_full_scale {
    lindex [plots::inl_deviations [plots_bumped] 2.0 0.02 0.95] 2 1
} 0.4 1e-9
check plots_deviation_dark_left_out {
    lindex [plots::inl_deviations [plots_bumped] 1.0 0.02 0.95] 0 0
} 1
check_error plots_deviation_few_points {plots::inl_deviations {{0 2.0} {1 1.9} {2 1.8}} 1.0 0.02 0.95} "fewer than three*"

# settling error: 1 V steps at 100 ns with tau 10 ns and 5 ns fall to 1/e after one tau
proc plots_step_error {name step at} {
    lassign [measure::columns [measure::read_columns [file join $::cases $name] 1]] t v
    foreach point [plots::settle_error $t $v $step 380e-9] {
        if {abs([lindex $point 0] - $at) < 1e-6} {
            return [lindex $point 1]
        }
    }
    error "no point at $at ns"
}
check plots_settle_rise_tau {plots_step_error step_rise.txt 100e-9 10.0} [expr {exp(-1)}] 1e-3
check plots_settle_fall_tau {plots_step_error step_fall.txt 100e-9 5.0} [expr {exp(-1)}] 1e-3
check plots_settle_at_step {plots_step_error step_rise.txt 100e-9 0.0} 1.0 1e-3
check_error plots_settle_outside {plots_step_error step_rise.txt 200e-9 0.0} "*outside the record*"

# noise terms: ten nonzero terms whose root-sum is the printed 170.82 uV
check plots_noise_terms {
    lassign [plots::noise_terms [measure::read_text [file join $cases plots_noise_log.txt]]] terms total
    list [llength $terms] [lindex $terms 0 1] [lindex $terms end 0] $total
} {10 108.89 {read path 1/f, 1 mHz to 0.1 Hz} 170.82}
check_error plots_noise_wrong_total {
    plots::noise_terms [measure::read_text [file join $cases plots_noise_wrong_total.txt]]
} "the terms add up to 175.*"
check_error plots_noise_garbled {
    plots::noise_terms [measure::read_text [file join $cases plots_noise_garbled.txt]]
} "noise_diffamp_uv is not a number*"
check_error plots_noise_unknown_term {
    plots::noise_terms "[measure::read_text [file join $cases plots_noise_log.txt]]noise_bond_uv = 3.0\n"
} "*does not know: noise_bond_uv"
check_error plots_noise_missing {measure::read_text [file join $cases plots_no_such_log.txt]} "no file at*"

# wake: release at t1 less 4.4178 us, and the first read 0.18 mV above the sixth
check plots_wake_release {
    expr {[lindex [plots::wake_reads [measure::read_text [file join $cases plots_wake_log.txt]]] 0] * 1e6}
} 1.0833 1e-4
check plots_wake_first_error {
    lassign [plots::wake_reads [measure::read_text [file join $cases plots_wake_log.txt]]] - reads
    expr {1e3 * ([lindex $reads 0 1] - [lindex $reads 5 1])}
} 0.18 1e-6
check_error plots_wake_short {
    plots::wake_reads [measure::read_text [file join $cases plots_wake_short.txt]]
} "no v4 in the log"

# run folders and what they simulated
check plots_run_folder {
    lindex [plots::run_folder [file join $cases plots_run] noise] 1
} tt
check_error plots_run_missing {plots::run_folder [file join $cases plots_run] inl} "expected one corner of inl*found 0"
check plots_core_extracted {plots::core_source [file join $cases plots_cells_extracted.spice]} "extracted core"
check plots_core_schematic {plots::core_source [file join $cases plots_cells_schematic.spice]} schematic
check_error plots_core_absent {plots::core_source [file join $cases plots_noise_log.txt]} "no weicds_core in*"
check plots_thin {
    set kept {}
    foreach row [plots::thin {{0 a} {0.3 b} {0.6 c} {1.2 d} {1.3 e} {2.5 f}} 0.5] {
        lappend kept [lindex $row 1]
    }
    set kept
} {a c d f}
