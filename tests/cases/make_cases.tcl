# writes the records that the measurement tests read: tclsh tests/cases/make_cases.tcl
set here [file dirname [info script]]

# rising step at 100 ns of 1 V, tau 10 ns, on top of 1.6 V
set handle [open [file join $here step_rise.txt] w]
for {set i 0} {$i <= 2000} {incr i} {
    set t [expr {$i * 0.25e-9}]
    set v [expr {$t < 100e-9 ? 1.6 : 2.6 - exp(-($t - 100e-9) / 10e-9)}]
    puts $handle [format "%.6e %.9e" $t $v]
}
close $handle

# falling step of 1 V at 100 ns, tau 5 ns
set handle [open [file join $here step_fall.txt] w]
for {set i 0} {$i <= 2000} {incr i} {
    set t [expr {$i * 0.25e-9}]
    set v [expr {$t < 100e-9 ? 2.6 : 1.6 + exp(-($t - 100e-9) / 5e-9)}]
    puts $handle [format "%.6e %.9e" $t $v]
}
close $handle

# a record whose third line lost its value
set handle [open [file join $here garbled.txt] w]
puts $handle "0.0 1.0\n1e-9 1.0\n2e-9\n3e-9 1.0"
close $handle
