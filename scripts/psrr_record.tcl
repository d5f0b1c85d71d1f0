# writes runs/psrr.md from signoff sim signoff/weicds.toml psrr --corner C --out build/psrr/C
source [file join [file dirname [info script]] psrr_runs.tcl]

if {$argc < 2} {
    error "usage: psrr_record.tcl RECORD RUN..."
}
set runs [psrr::runs [lassign $argv record]]
set corners [lmap run $runs {dict get $run corner}]

set lines {}
lappend lines "Written by `make psrr-record` from `signoff sim signoff/weicds.toml psrr --corner CORNER` at\
each corner below. Do not edit." ""
lappend lines "# Supply rejection" ""
lappend lines "Each figure is the worst change of a dark pixel of the 1200-slot frame for 1 mV of sine\
ripple on the supply, referred to the input in electrons. The curve comes from .ac runs of the whole\
channel ([dict get [lindex $runs 0] source]) held in its sampling and read phases, with the reset and\
signal samples and the read taking the ripple at any phase, so that their shares add. Short frames\
under 10 mV at 683 kHz on vdda, in three timings, separate the shares at the reset sample, the\
signal sample and the read, switch injection included. What their sum exceeds the .ac figure by at\
683 kHz is added to the whole vdda curve, as if it were flat. vddl gets no transient." ""
lappend lines "| Figure | [join $corners { | }] |" "|---[string repeat |--- [llength $corners]]|"
foreach {label key format} {
    "vdda, worst from 10 kHz to 1 MHz (e-/mV)" vdda_e_per_mv %.3g
    "at (kHz)" vdda_worst_khz %.0f
    ".ac alone, worst from 10 kHz to 1 MHz (e-/mV)" vdda_ac_e_per_mv %.3g
    ".ac, the sampled CTIA output at the worst (e-/mV)" vdda_hold_e_per_mv %.3g
    ".ac, the read path at the worst (e-/mV)" vdda_read_e_per_mv %.3g
    "vdda, worst to 6.3 MHz (e-/mV)" vdda_to_6meg_e_per_mv %.3g
    "vddl, worst from 10 kHz to 1 MHz (e-/mV)" vddl_e_per_mv %.3g
    "short frames, reset sample share at 683 kHz (e-/mV)" check_reset_e_per_mv %.3g
    "short frames, signal sample share (e-/mV)" check_signal_e_per_mv %.3g
    "short frames, read share (e-/mV)" check_read_e_per_mv %.3g
    "short frames, sum (e-/mV)" check_transient_e_per_mv %.3g
    ".ac at 683 kHz (e-/mV)" check_ac_e_per_mv %.3g
    "short frames, worst misfit (%)" check_misfit_pct %.1f
    "Cint (fF)" psrr_cint_ff %.2f
} {
    lappend lines "| $label | [join [lmap run $runs {format $format [dict get $run $key]}] { | }] |"
}
lappend lines "" "## The curves (e- per mV)" ""
lappend lines "| Frequency (kHz) | [join [lmap corner $corners {format "vdda %s" $corner}] { | }] |\
[join [lmap corner $corners {format "vddl %s" $corner}] { | }] |"
lappend lines "|---[string repeat |--- [expr {2 * [llength $corners]}]]|"
set first [dict get [lindex $runs 0] curve vdda]
for {set index 0} {$index < [llength $first]} {incr index} {
    set khz [lindex $first $index 0]
    set row [list $khz]
    foreach supply {vdda vddl} {
        foreach run $runs {
            set point [lindex [dict get $run curve $supply] $index]
            if {[lindex $point 0] != $khz} {
                error "the runs' curves differ in frequency at $khz kHz"
            }
            lappend row [format %.3g [lindex $point 1]]
        }
    }
    lappend lines "| [join $row { | }] |"
}
set handle [open $record w]
puts $handle [join $lines \n]
close $handle
puts "$record: psrr at [join $corners {, }]"
