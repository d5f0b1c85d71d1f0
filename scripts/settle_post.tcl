# bus settling times from the settle bench's record, within 1 mV, in ns
source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set log [measure::read_text [file join $folder run.log]]
foreach name {t_signal_rise t_signal_fall t_reset_rise t_reset_fall} {
    set edges($name) [measure::printed $log $name]
}

set rows [measure::read_columns [file join $folder settle_buses.txt] 2]

# each step is judged up to the next control edge, 0.38 us on
proc window {rows column from to} {
    set times {}
    set values {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $from - 5e-9 && $t <= $to} {
            lappend times $t
            lappend values [lindex $row $column]
        }
    }
    return [list $times $values]
}

foreach {figure name column} {
    signal_rise_ns t_signal_rise 3
    signal_fall_ns t_signal_fall 3
    reset_rise_ns t_reset_rise 1
    reset_fall_ns t_reset_fall 1
} {
    set start $edges($name)
    lassign [window $rows $column $start [expr {$start + 0.38e-6}]] times values
    puts [format "%s = %.3f" $figure [expr {1e9 * [measure::settle_time $times $values $start 1e-3]}]]
}
