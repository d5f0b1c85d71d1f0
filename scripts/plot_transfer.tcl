# from signoff sim signoff/weicds.toml inl --corner C --out build/plots/inl_C, for C in tt, ss_cold and ff_hot
source [file join [file dirname [info script]] plot_data.tcl]

if {$argc < 2} {
    error "usage: plot_transfer.tcl PNG RUN..."
}
set runs [lassign $argv png]

# the inl bench reads dark and thirteen charges, one a frame
set reads 14
set transfer {}
set deviations {}
set titles {}
set sources {}
foreach out $runs {
    lassign [plots::run_folder $out inl] folder corner
    lappend sources [plots::core_source [file join $folder cells.spice]]
    set points [plots::inl_points [measure::read_columns [file join $folder inl_record.txt] 5] $reads]
    lappend transfer $points
    lappend deviations [plots::inl_deviations $points 1.0 0.02 0.95]
    set inl [measure::printed [measure::read_text [file join $folder post.log]] inl_pct]
    lappend titles [format {"%s, INL %.3f%%"} $corner $inl]
}
if {[llength [lsort -unique $sources]] != 1} {
    error "the runs simulated different cores: $sources"
}

set data [plots::data_folder transfer]
plots::write_table [file join $data transfer.txt] $transfer
plots::write_table [file join $data deviations.txt] $deviations
plots::draw transfer.gp $png [dict create \
    transfer [file join $data transfer.txt] \
    deviations [file join $data deviations.txt] \
    titles [join $titles] \
    runs [llength $runs] \
    source [lindex $sources 0]]
puts "$png: inl bench at [join $titles {, }], [lindex $sources 0]"
