# routing DRC of the final database, after fill, for scripts/seqflow.tcl
foreach name {SEQFLOW_RESULTS SEQFLOW_DRC_REPORT} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}
set database $::env(SEQFLOW_RESULTS)/6_final.odb
if {![file readable $database]} {
    error "no file at $database"
}

read_db $database
file delete -force $::env(SEQFLOW_DRC_REPORT)
drt::check_drc -output_file $::env(SEQFLOW_DRC_REPORT)
if {![file exists $::env(SEQFLOW_DRC_REPORT)]} {
    error "check_drc wrote no report"
}
puts "== done"
