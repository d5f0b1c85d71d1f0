# supply-rejection runs read for the record and the datasheet plot
source [file join [file dirname [info script]] plot_data.tcl]

namespace eval psrr {}

# one run of the psrr bench as a dict: corner, source, curve {supply {kHz value ...}}, and the
# printed summary figures
proc psrr::run {out} {
    lassign [plots::run_folder $out psrr] folder corner
    set log [measure::read_text [file join $folder command.log]]
    set result [dict create corner $corner source [plots::core_source [file join $folder cells.spice]]]
    foreach supply {vdda vddl} {
        set points {}
        dict for {name value} [plots::printed_matching $log "${supply}_e_per_mv_*k"] {
            if {![regexp "^${supply}_e_per_mv_(\\d+)k\$" $name -> khz]} {
                error "$name is not a frequency line"
            }
            lappend points [list $khz $value]
        }
        if {[llength $points] < 2} {
            error "$out: the $supply curve has fewer than two frequencies"
        }
        dict set result curve $supply [lsort -integer -index 0 $points]
        foreach figure {e_per_mv worst_khz ac_e_per_mv hold_e_per_mv read_e_per_mv to_6meg_e_per_mv} {
            dict set result ${supply}_$figure [measure::printed $log ${supply}_$figure]
        }
    }
    foreach figure {check_reset_e_per_mv check_signal_e_per_mv check_read_e_per_mv check_transient_e_per_mv
            check_ac_e_per_mv check_misfit_pct psrr_cint_ff psrr_read_gain} {
        dict set result $figure [measure::printed $log $figure]
    }
    return $result
}

# the runs of several corners, which must have simulated the same core
proc psrr::runs {outs} {
    set runs [lmap out $outs {psrr::run $out}]
    set sources [lsort -unique [lmap run $runs {dict get $run source}]]
    if {[llength $sources] != 1} {
        error "the runs simulated different cores: $sources"
    }
    return $runs
}
