# worst slack of the routed sequencer at one corner, for scripts/seqflow.tcl
foreach name {SEQFLOW_RESULTS SEQFLOW_SDC SEQFLOW_LIBERTY SEQFLOW_CORNER} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}
set results $::env(SEQFLOW_RESULTS)
foreach file [list $results/6_final.odb $results/6_final.spef $::env(SEQFLOW_SDC) $::env(SEQFLOW_LIBERTY)] {
    if {![file readable $file]} {
        error "no file at $file"
    }
}

# one corner in the session
read_liberty $::env(SEQFLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(SEQFLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

puts "corner $::env(SEQFLOW_CORNER)"
# signal ports only, because the supply pins are the flow's own
puts "== ports"
foreach term [[ord::get_db_block] getBTerms] {
    if {[$term getSigType] eq "SIGNAL"} {
        puts "[$term getIoType] [$term getName]"
    }
}
puts "== annotation"
report_parasitic_annotation -report_unannotated
puts "== check_setup"
check_setup -verbose
puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== paths"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_checks -path_delay max -digits 3 -to [get_ports pre]
puts "== done"
