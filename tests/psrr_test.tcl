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

# a 1 MHz ripple of 10 mV is +10 mV at 0.25 us and -10 mV at 0.75 us: a hold that takes 1% of it
# reads +0.1 and -0.1 mV, so the pixel moves by read gain x 0.2 mV; swapped samples flip the sign
check psrr_change_samples {measure::ripple_change 1e6 0.01 {0.01 0} {0 0} 0.9 0.25e-6 0.75e-6 2e-6} 1.8e-4 1e-12
check psrr_change_swapped {measure::ripple_change 1e6 0.01 {0.01 0} {0 0} 0.9 0.75e-6 0.25e-6 2e-6} -1.8e-4 1e-12
check psrr_change_same_phase {measure::ripple_change 1e6 0.01 {0.01 0} {0 0} 0.9 0.25e-6 1.25e-6 2e-6} 0.0 1e-12
# at vout, 2% in phase at the sine's peak, and 2% leading by 90 degrees at its zero crossing
check psrr_change_output {measure::ripple_change 1e6 0.01 {0 0} {0.02 0} 0.9 0 0.5e-6 3.25e-6} 2e-4 1e-12
check psrr_change_output_lead {measure::ripple_change 1e6 0.01 {0 0} {0 0.02} 0.9 0 0.5e-6 3e-6} 2e-4 1e-12

# transient against prediction: the worst difference over the largest prediction, either order
check psrr_error_first {measure::prediction_error {1.0 -2.0 0.5} {1.2 -2.0 0.4}} 10.0 1e-9
check psrr_error_last {measure::prediction_error {0.5 -2.0 1.0} {0.4 -2.0 1.2}} 10.0 1e-9
check_error psrr_error_zero {measure::prediction_error {1.0} {0.0}} "*prediction is zero*"
check_error psrr_error_unequal {measure::prediction_error {1.0 2.0} {1.0}} "*equal lists*"

# a run of the bench as the record and the plot read it, its lines out of frequency order
source [file join [file dirname $here] scripts psrr_runs.tcl]
check psrr_run_curve {dict get [psrr::run [file join $cases psrr_run]] curve vdda} {{13 3.25} {100 4.5} {1000 6}}
check psrr_run_summary {dict get [psrr::run [file join $cases psrr_run]] vdda_read_e_per_mv} 1
check_error psrr_run_missing_figure {psrr::run [file join $cases psrr_short]} "no vdda_read_e_per_mv in the log"
check_error psrr_run_no_folder {psrr::run [file join $cases no_such_run]} "expected one corner of psrr*"
