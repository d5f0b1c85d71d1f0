# runs every tests/*_test.tcl and closes with the count
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set missed {}

proc check {name script expected {tolerance 0}} {
    upvar #0 passed passed failed failed missed missed
    if {[catch {uplevel #0 $script} result]} {
        set ok 0
        set result "error: $result"
    } elseif {$tolerance > 0} {
        set ok [expr {[string is double -strict $result] && abs($result - $expected) <= $tolerance}]
    } else {
        set ok [expr {$result eq $expected}]
    }
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        lappend missed $name
        puts "FAIL  $name: got $result, expected $expected"
    }
}

# a test that must end in an error whose message matches pattern
proc check_error {name script pattern} {
    upvar #0 passed passed failed failed missed missed
    if {[catch {uplevel #0 $script} result] && [string match $pattern $result]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        lappend missed $name
        puts "FAIL  $name: expected an error like '$pattern', got '$result'"
    }
}

foreach file [lsort [glob -directory $here *_test.tcl]] {
    source $file
}
puts "[llength $missed] missed: $missed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
