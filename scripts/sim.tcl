# make sim: the channel over one 1200-slot frame at any process, temperature and supply
# usage: tclsh scripts/sim.tcl CORNER TEMP VDD VDDL
source [file join [file dirname [info script]] measure.tcl]

if {$argc != 4} {
    error "usage: sim.tcl CORNER TEMP VDD VDDL"
}
lassign $argv corner temp vdd vddl
if {$corner ni {tt ss ff sf fs}} {
    error "CORNER is one of tt ss ff sf fs, not $corner"
}
foreach value [list $temp $vdd $vddl] {
    if {![string is double -strict $value]} {
        error "TEMP, VDD and VDDL take numbers, not $value"
    }
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) sky130A]]} {
    error "PDK_ROOT must hold sky130A"
}
set root [file normalize [file join [file dirname [info script]] ..]]
set kit [file join $env(PDK_ROOT) sky130A]

# the bench with the project's includes read in, as signoff reads a deck
proc inline {path} {
    global root
    set text [string map [list {$ROOT} $root] [measure::read_text $path]]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name] && ![string match /* $name]} {
            lappend lines [inline [file join [file dirname $path] $name]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

set folder [file join $root build sim ${corner}_${temp}_${vdd}]
file mkdir $folder
set body [inline [file join $root benches sim.sp]]
set body [regsub {^[^\n]*\n} $body ""]
set body [regsub {\n\.end\s*$} $body ""]

set deck [file join $folder sim.sp]
set handle [open $deck w]
puts $handle "* weicds make sim, $corner $temp C $vdd V"
puts $handle ".lib $kit/libs.tech/combined/sky130.lib.spice $corner"
puts $handle ".include $kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
puts $handle ".temp $temp"
puts $handle ".param vdd=$vdd vddl=$vddl"
puts $handle $body
puts $handle ".end"
close $handle

set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
close $handle

cd $folder
set log [file join $folder sim.log]
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    error "ngspice failed, see $log: $message"
}
set text [measure::read_text $log]
if {[regexp -line {^(Error|ERROR).*$} $text line]} {
    error "ngspice reported: $line (see $log)"
}
set found 0
foreach name {pixel_v valid_us ready_us ctia_peak_v idda_ma} {
    set matches [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $text]
    if {[llength $matches] > 0} {
        puts "$name = [lindex $matches end]"
        incr found
    }
}
if {$found != 5} {
    error "the run printed $found of its 5 figures, see $log"
}
