# make sim: the channel over one 1200-slot frame at any process, temperature and supply, and the
# frame bench beside it for the dark level and conversion gain at the same conditions
# usage: tclsh scripts/sim.tcl CORNER TEMP VDD VDDL
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]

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
set folder [file join $root build sim ${corner}_${temp}_${vdd}]
file mkdir $folder

set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
close $handle

# the sequencer, linked into the run's folder for the decks
set built [file join $root build rtl weicds_seq.vvp]
if {![file exists $built]} {
    error "no sequencer at $built: run make build"
}
file delete [file join $folder weicds_seq.vvp]
file link -symbolic [file join $folder weicds_seq.vvp] $built

# one bench as a plain deck at these conditions, started in the background
proc start {name} {
    global root folder kit corner temp vdd vddl
    set body [deck::local_sequencer [deck::inline [file join $root benches $name.sp] $root] $root]
    set body [regsub {^[^\n]*\n} $body ""]
    set body [regsub {\n\.end\s*$} $body ""]
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* weicds make sim, $name, $corner $temp C $vdd V"
    puts $handle ".lib $kit/libs.tech/combined/sky130.lib.spice $corner"
    puts $handle ".include $kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    puts $handle ".temp $temp"
    puts $handle ".param vdd=$vdd vddl=$vddl"
    puts $handle $body
    puts $handle ".end"
    close $handle
    return [deck::start $name $deck]
}

set product [start sim]
set frame [start frame]
set frame_text [deck::finish $frame]
set text [deck::finish $product]

# the pixel's signal against the frame bench's dark pixel of the same bank, in electrons at the
# frame bench's conversion gain
foreach name {pixel_v valid_us ready_us ctia_peak_v idda_ma} {
    set figure($name) [measure::printed $text $name]
}
set dark [measure::printed $frame_text v_dark_a]
set gain [measure::printed $frame_text gain_uv_per_e]
set signal [expr {$dark - $figure(pixel_v)}]

puts "conditions: $corner, $temp C, vdda $vdd V, vddl $vddl V; schematic netlists of every block"
puts [format "pixel_v = %.5f V (output at the end of valid, 5e5 electrons in a 1200-slot frame)" $figure(pixel_v)]
puts [format "dark_v = %.5f V (dark pixel of bank A, frame bench)" $dark]
puts [format "signal_mv = %.2f mV" [expr {$signal * 1e3}]]
puts [format "gain_uv_per_e = %.4f uV/e- (frame bench)" $gain]
puts [format "signal_e = %.0f e- at that gain" [expr {$signal / ($gain * 1e-6)}]]
puts [format "valid_us = %.3f us (end of the first valid pulse)" $figure(valid_us)]
puts [format "ready_us = %.3f us" $figure(ready_us)]
puts [format "ctia_peak_v = %.4f V" $figure(ctia_peak_v)]
puts [format "idda_ma = %.4f mA (vdda, 5 to 150 us)" $figure(idda_ma)]
puts [format "power_mw = %.3f mW (vdda only)" [expr {$figure(idda_ma) * $vdd}]]
