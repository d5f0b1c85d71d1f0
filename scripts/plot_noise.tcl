# from signoff sim signoff/weicds.toml noise --corner tt --out build/plots/noise.tt
source [file join [file dirname [info script]] plot_data.tcl]

if {$argc != 2} {
    error "usage: plot_noise.tcl PNG RUN"
}
lassign $argv png out

lassign [plots::run_folder $out noise] folder corner
set log [measure::read_text [file join $folder command.log]]
lassign [plots::noise_terms $log] terms total
set wiring [expr {[measure::printed $log noise_wiring_extracted] ? "extracted wiring" : "estimated wiring"}]

# first term at the top, the total below the last
set rows [expr {[llength $terms] + 1}]
set position $rows
set bars {}
foreach term $terms {
    lassign $term label value
    lappend bars [list [incr position -1] $value "\"$label\""]
}
set sum [list [list 0 $total "\"root-sum total\""]]

set data [plots::data_folder noise]
plots::write_table [file join $data terms.txt] [list $bars $sum]
plots::draw noise.gp $png [dict create \
    terms [file join $data terms.txt] \
    rows $rows \
    xmax [expr {40 * ceil($total * 1.15 / 40)}] \
    corner $corner \
    wiring $wiring]
puts [format "%s: noise bench at %s, estimate with %s, total %.2f uV" $png $corner $wiring $total]
