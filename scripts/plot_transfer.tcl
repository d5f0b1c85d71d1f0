# from signoff sim signoff/weicds.toml BENCH --corner C --out build/plots/BENCH.C, for the inl bench
# at x1, x2 or x4 (inl, inl_x2, inl_x4)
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
    set benches [lmap bench {inl inl_x2 inl_x4} {
        if {![file isdirectory [file join $out spec $bench]]} continue
        set bench
    }]
    if {[llength $benches] != 1} {
        error "expected one inl bench in $out, found [llength $benches]"
    }
    set bench [lindex $benches 0]
    lassign [plots::run_folder $out $bench] folder corner
    set range [dict get {inl x1 inl_x2 x2 inl_x4 x4} $bench]
    lappend sources [plots::core_source [file join $folder cells.spice]]
    set points [plots::inl_points [measure::read_columns [file join $folder inl_record.txt] 5] $reads]
    lappend transfer $points
    lappend deviations [plots::inl_deviations $points 1.0 0.02 0.95]
    set inl [measure::printed [measure::read_text [file join $folder post.log]] inl_pct]
    lappend titles [format {"%s %s, INL %.3f%%"} $range $corner $inl]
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
