# from signoff sim signoff/weicds.toml psrr --corner C --out build/psrr/C, for C in tt, ss_cold and ff_hot
source [file join [file dirname [info script]] psrr_runs.tcl]

if {$argc < 2} {
    error "usage: plot_psrr.tcl PNG RUN..."
}
set runs [psrr::runs [lassign $argv png]]

set blocks {}
set titles {}
set vddl 0.0
foreach run $runs {
    lappend blocks [dict get $run curve vdda]
    lappend titles [format {"vdda, %s"} [dict get $run corner]]
    set vddl [expr {max($vddl, [dict get $run vddl_to_6meg_e_per_mv])}]
}
set data [plots::data_folder psrr]
plots::write_table [file join $data curves.txt] $blocks
plots::draw psrr.gp $png [dict create \
    curves [file join $data curves.txt] \
    titles [join $titles] \
    runs [llength $runs] \
    vddl $vddl \
    source [dict get [lindex $runs 0] source]]
puts "$png: psrr bench at [join [lmap run $runs {dict get $run corner}] {, }], [dict get [lindex $runs 0] source]"
