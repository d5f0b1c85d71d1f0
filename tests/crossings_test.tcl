# tests of the crossings table writer
source [file join [file dirname $here] scripts crossings_table.tcl]
set crossing_cases [file join $here cases crossings]

proc crossing_log {corner bench} {
    return [crossings::read_log [file join $::crossing_cases $corner $bench.log] $bench $corner]
}

# figures are copied as printed, each from its own corner
check crossing_figure_ss_cold {dict get [crossing_log ss_cold startup] figures start_us} 1.6353
check crossing_figure_ff_hot {dict get [crossing_log ff_hot startup] figures start_us} 2.4
check crossing_command {dict get [crossing_log ss_cold startup] command} \
    "signoff sim benches/crossings.toml startup --corner ss_cold --out build/crossings/ss_cold/startup"

# states
check crossing_state_met {crossings::state [crossing_log ss_cold startup]} ok
check crossing_state_missed {crossings::state [crossing_log ff_hot startup]} failed
check crossing_state_crash {crossings::state [crossing_log ss_cold settle]} crashed
check crossing_state_error_with_figures {crossings::state [crossing_log ff_hot powerdown]} crashed

# bad logs
check_error crossing_garbled {crossing_log ff_hot settle} "*figure not understood*"
check_error crossing_unfinished {crossing_log ff_hot ls} "*did not finish*"
check_error crossing_no_log {crossing_log ss_cold ls} "no log*"
check_error crossing_other_corner {
    crossings::read_log [file join $crossing_cases ff_hot startup.log] startup ss_cold
} "*the log of another run*"

# the document: cells and failures in both corner orders
proc crossing_document {corners} {
    return [crossings::document $::crossing_cases crossings_table.tcl $corners {startup settle ls} {} "1 s"]
}
check crossing_rows_in_order {
    lassign [crossing_document {ss_cold ff_hot}] text count
    regexp -line {^\| start_us \|.*$} $text row
    set row
} "| start_us | 1.6353 | 2.4 |"
check crossing_rows_swapped {
    lassign [crossing_document {ff_hot ss_cold}] text count
    regexp -line {^\| start_us \|.*$} $text row
    set row
} "| start_us | 2.4 | 1.6353 |"
check crossing_failure_count {lindex [crossing_document {ss_cold ff_hot}] 1} 5
check crossing_cells_shown {
    lassign [crossing_document {ss_cold ff_hot}] text count
    list [regexp -line {^\| delay_rise_ns} $text] [regexp -line {^\| \(none\) \| no log \| unreadable \|$} $text] \
        [regexp -line {^\| \(none\) \| crashed \| unreadable \|$} $text]
} {0 1 1}
