# tests of the coupling measurement on hand-written extracted cells (tests/cases/couplings_*.spice)
source [file join [file dirname $here] scripts couplings.tcl]
set cases [file join $here cases]

proc coupling_ff {name aggressor {victims {gate_rst gate_sig}}} {
    set text [measure::read_text [file join $::cases $name]]
    set result {}
    foreach farads [couplings::coupling $text weicds_core $aggressor $victims] {
        lappend result [format %.4f [expr {$farads * 1e15}]]
    }
    return $result
}

# two capacitors between pre and gate_rst, in both orders; an rc piece of gate_sig counts
check couplings_pre {coupling_ff couplings_core.spice pre} {1.5000 2.5000}
# the victims asked in the other order give the values in that order
check couplings_pre_swapped {coupling_ff couplings_core.spice pre {gate_sig gate_rst}} {2.5000 1.5000}
# the inner net of the followers' instance, asked by its schematic name and by its flat name
check couplings_load_bias {coupling_ff couplings_core.spice load_bias} {3.0000 1.2000}
check couplings_load_bias_flat {coupling_ff couplings_core.spice xsf_load_bias} {3.0000 1.2000}
check couplings_equal {coupling_ff couplings_core.spice pd_a_b} {0.8000 0.8000}
check couplings_one_sided {coupling_ff couplings_core.spice vbn_quiet} {0.3000 0.0000}
# pre_b and gate_rst_n, and the other cell's picofarads, stay out of every sum
check couplings_near_names {coupling_ff couplings_core.spice pre_b} {7.0000 0.0000}

check couplings_report {
    couplings::report [measure::read_text [file join $cases couplings_core.spice]] weicds_core \
        {gate_rst gate_sig} {pre load_bias}
} "coupling pre: gate_rst 1.500 fF, gate_sig 2.500 fF, difference 1.000 fF
coupling load_bias: gate_rst 3.000 fF, gate_sig 1.200 fF, difference 1.800 fF"
check couplings_figures {
    couplings::report [measure::read_text [file join $cases couplings_core.spice]] weicds_core \
        {gate_rst gate_sig} {load_bias} 1
} "coupling load_bias: gate_rst 3.000 fF, gate_sig 1.200 fF, difference 1.800 fF
load_bias_to_gate_rst_ff = 3.0000
load_bias_to_gate_sig_ff = 1.2000
load_bias_difference_ff = 1.8000"
check couplings_total {
    expr {[couplings::total [measure::read_text [file join $cases couplings_core.spice]] weicds_core gate_rst] * 1e15}
} 52.6 1e-9

# a net that is not there, or carries no wiring, fails; so do a garbled line and a short one
check_error couplings_missing_aggressor {coupling_ff couplings_core.spice sel_a} "no net sel_a in weicds_core"
check_error couplings_missing_victim {coupling_ff couplings_core.spice pre {gate_rst gate_xx}} "no net gate_xx*"
check_error couplings_unwired {coupling_ff couplings_core.spice ghost} "no wiring on ghost*"
check_error couplings_same_net {coupling_ff couplings_core.spice gate_rst} "*three nets*"
check_error couplings_one_victim {coupling_ff couplings_core.spice pre {gate_rst}} "*two victims*"
check_error couplings_garbled_value {coupling_ff couplings_garbled.spice pre} "garbled capacitor line*6.6e-15x*"
check_error couplings_short_line {coupling_ff couplings_short.spice pre} "garbled capacitor line*Cw1 gate_sig pre*"
check_error couplings_ambiguous {coupling_ff couplings_two_loads.spice load_bias} "net load_bias is ambiguous*"
check_error couplings_missing_cell {
    couplings::coupling [measure::read_text [file join $cases couplings_core.spice]] weicds_bank pre {gate_rst gate_sig}
} "no subcircuit weicds_bank*"

# the command that make pex runs: figures on stdout, and a missing net is a failed exit
check couplings_command {
    exec tclsh [file join [file dirname $here] scripts couplings.tcl] \
        [file join $cases couplings_core.spice] weicds_core gate_rst gate_sig pd_a_b
} "coupling pd_a_b: gate_rst 0.800 fF, gate_sig 0.800 fF, difference 0.000 fF"
check_error couplings_command_missing_net {
    exec tclsh [file join [file dirname $here] scripts couplings.tcl] \
        [file join $cases couplings_core.spice] weicds_core gate_rst gate_sig pre sel_a
} "*no net sel_a*"
