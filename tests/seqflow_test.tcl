# tests of the sequencer flow's report readers
source [file join [file dirname $here] scripts seqflow.tcl]
set seqflow_cases [file join $here cases]

proc seqflow_case {name} {
    return [measure::read_text [file join $::seqflow_cases $name]]
}

# slack, as OpenSTA printed it at the slow corner
check seqflow_setup_slow {dict get [seqflow::slack_figures [seqflow_case seqflow_slack_slow.log]] setup} 15.1184 1e-4
check seqflow_hold_slow {dict get [seqflow::slack_figures [seqflow_case seqflow_slack_slow.log]] hold} 0.3258 1e-4
check seqflow_hold_negative {dict get [seqflow::slack_figures [seqflow_case seqflow_slack_negative.log]] hold} -0.0412 1e-4

# slack reports that must fail
check_error seqflow_unconstrained {seqflow::slack_figures [seqflow_case seqflow_slack_unconstrained.log]} \
    "check_setup: Warning: There are 2 input ports*"
check_error seqflow_slack_garbled {seqflow::slack_figures [seqflow_case seqflow_slack_garbled.log]} \
    "no single worst max slack*"
check_error seqflow_slack_unfinished {seqflow::slack_figures [seqflow_case seqflow_slack_unfinished.log]} \
    "*did not finish"
check_error seqflow_slack_missing {seqflow_case seqflow_slack_none.log} "no file at*"

# DRC reports: a cell moved onto its routes, a clean route, and a broken one
check seqflow_drc_shorts {seqflow::drc_count [seqflow_case seqflow_drc_shorts.rpt]} 7
check seqflow_drc_clean {seqflow::drc_count ""} 0
check_error seqflow_drc_garbled {seqflow::drc_count [seqflow_case seqflow_drc_garbled.rpt]} \
    "DRC report line not understood*"
check_error seqflow_drc_missing {seqflow_case seqflow_drc_none.rpt} "no file at*"
