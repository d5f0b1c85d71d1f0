# from signoff sim signoff/weicds.toml wake --corner tt --out build/plots/wake.tt
source [file join [file dirname [info script]] plot_data.tcl]

if {$argc != 2} {
    error "usage: plot_wakeup.tcl PNG RUN"
}
lassign $argv png out

lassign [plots::run_folder $out wake] folder corner
lassign [plots::wake_reads [measure::read_text [file join $folder run.log]]] release reads wake first_error
set source [plots::core_source [file join $folder cells.spice]]
lassign [measure::columns [measure::read_columns [file join $folder wake_record.txt] 2]] times vout valid

# times in us from the release of power-down, 5 ns apart at least
set trace {}
foreach t $times v $vout d $valid {
    lappend trace [list [expr {1e6 * ($t - $release)}] $v $d]
}
set trace [plots::thin $trace 0.005]
set samples {}
foreach read $reads {
    lassign $read t v
    lappend samples [list [expr {1e6 * ($t - $release)}] $v]
}

set data [plots::data_folder wakeup]
plots::write_table [file join $data trace.txt] [list $trace]
plots::write_table [file join $data samples.txt] [list [lrange $samples 0 0] [lrange $samples 1 end]]
plots::draw wakeup.gp $png [dict create \
    trace [file join $data trace.txt] \
    samples [file join $data samples.txt] \
    first_read [lindex $samples 0 0] \
    note [format "first pixel %.2f us after release,\\n%.2f mV from the sixth, taken as settled" [lindex $samples 0 0] $first_error] \
    corner $corner \
    source $source]
puts [format "%s: wake bench at %s, %s, first pixel %.3f us after release and %.2f mV from the sixth, wake-up %.3f us" \
    $png $corner $source [lindex $samples 0 0] $first_error $wake]
