# tests of the sequencer flow's report readers
source [file join [file dirname $here] scripts seqflow.tcl]
set seqflow_cases [file join $here cases]

proc seqflow_case {name} {
    return [measure::read_text [file join $::seqflow_cases $name]]
}

# slack, as OpenSTA printed it at the slow corner
check seqflow_setup_slow {dict get [seqflow::slack_figures [seqflow_case seqflow_slack_slow.log]] setup} 15.1353 1e-4
check seqflow_hold_slow {dict get [seqflow::slack_figures [seqflow_case seqflow_slack_slow.log]] hold} 0.9188 1e-4
check seqflow_hold_negative {dict get [seqflow::slack_figures [seqflow_case seqflow_slack_negative.log]] hold} -0.0412 1e-4

# slack reports that must fail
check_error seqflow_unconstrained {seqflow::slack_figures [seqflow_case seqflow_slack_unconstrained.log]} \
    "check_setup: Warning: There are 2 input ports*"
check_error seqflow_slack_garbled {seqflow::slack_figures [seqflow_case seqflow_slack_garbled.log]} \
    "no single worst max slack*"
check_error seqflow_slack_unfinished {seqflow::slack_figures [seqflow_case seqflow_slack_unfinished.log]} \
    "*did not finish"
check_error seqflow_slack_missing {seqflow_case seqflow_slack_none.log} "no file at*"

# the routed block's ports against the macro's, with one line changed in the slow log
proc seqflow_ports {{replace {}} {with {}}} {
    set text [seqflow_case seqflow_slack_slow.log]
    if {$replace ne ""} {
        if {[string first $replace $text] < 0} {
            error "no '$replace' in the log"
        }
        set text [string map [list $replace $with] $text]
    }
    return [seqflow::check_ports $text]
}
check seqflow_ports_all {seqflow_ports} 44
check_error seqflow_port_missing {seqflow_ports "OUTPUT units_cd\n" ""} "no port units_cd in the routed block"
check_error seqflow_port_bit_missing {seqflow_ports "INPUT gain\[1\]\n" ""} "no port gain\\\[1\\\] in the routed block"
check_error seqflow_port_direction {seqflow_ports "OUTPUT range\[0\]" "INPUT range\[0\]"} "port range\\\[0\\\] is INPUT, expected OUTPUT"
check_error seqflow_port_extra {seqflow_ports "OUTPUT valid\n" "OUTPUT valid\nOUTPUT flag\n"} "port flag is not one of the macro's"
check_error seqflow_port_twice {seqflow_ports "OUTPUT valid\n" "OUTPUT valid\nOUTPUT valid\n"} "port valid listed twice"
check_error seqflow_port_garbled {seqflow_ports "OUTPUT unit_b" "OUTPUT: unit_b"} "port line not understood*"
check_error seqflow_ports_none {seqflow::check_ports [seqflow_case seqflow_slack_negative.log]} "no ports section*"

# DRC reports: a cell moved onto its routes, a clean route, and a broken one
check seqflow_drc_shorts {seqflow::drc_count [seqflow_case seqflow_drc_shorts.rpt]} 7
check seqflow_drc_clean {seqflow::drc_count ""} 0
check_error seqflow_drc_garbled {seqflow::drc_count [seqflow_case seqflow_drc_garbled.rpt]} \
    "DRC report line not understood*"
check_error seqflow_drc_missing {seqflow_case seqflow_drc_none.rpt} "no file at*"
