# from signoff sim signoff/weicds.toml settle --corner ss_cold --out build/plots/settle.ss_cold
source [file join [file dirname [info script]] plot_data.tcl]

if {$argc != 2} {
    error "usage: plot_settling.tcl PNG RUN"
}
lassign $argv png out

lassign [plots::run_folder $out settle] folder corner
set log [measure::read_text [file join $folder run.log]]
set figures [measure::read_text [file join $folder post.log]]
set source [plots::core_source [file join $folder cells.spice]]
lassign [measure::columns [measure::read_columns [file join $folder settle_buses.txt] 2]] times reset signal

# buses over the read phases, from the first bank read to the end, 1 ns apart at least
set buses {}
foreach t $times r $reset s $signal {
    if {$t >= 2.0e-6} {
        lappend buses [list [expr {$t * 1e6}] $r $s]
    }
}
set buses [plots::thin $buses 0.001]

# each step's error up to the next control edge, as the settling measurement judges it
set errors {}
set titles {}
foreach {edge figure bus label} {
    t_signal_rise signal_rise_ns signal "signal rise"
    t_signal_fall signal_fall_ns signal "signal fall"
    t_reset_rise reset_rise_ns reset "reset rise"
    t_reset_fall reset_fall_ns reset "reset fall"
} {
    set step [measure::printed $log $edge]
    # errors under 1 uV are drawn at 1 uV, below the log axis
    set trace {}
    foreach point [plots::settle_error $times [set $bus] $step 0.38e-6] {
        lassign $point ns volts
        lappend trace [list $ns [expr {max($volts, 1e-6)}]]
    }
    lappend errors $trace
    lappend titles [format {"%s, %.1f ns"} $label [measure::printed $figures $figure]]
}

set data [plots::data_folder settling]
plots::write_table [file join $data buses.txt] [list $buses]
plots::write_table [file join $data errors.txt] $errors
plots::draw settling.gp $png [dict create \
    buses [file join $data buses.txt] \
    errors [file join $data errors.txt] \
    titles [join $titles] \
    corner $corner \
    source $source]
puts "$png: settle bench at $corner, $source, [join $titles {, }]"
