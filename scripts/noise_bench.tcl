# weicds noise estimate: .noise of each phase, CDS weighting and kT/C terms
# ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
# estimate. Switches that are on in a phase are replaced by resistors of their
# on-resistance, because the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise; the
# kT/C that each switch leaves when it opens is added as its own term.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] ranges.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        error "$name is not set: run this through signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]

# CTIA range from the gain code, x1 without one
set code [ranges::gain_code $argv]
lassign [ranges::ctia_range $code] units unit_b units_cd

# product timing: 1200-slot frames at 6 MHz, read in slot 0
set slot [expr {1.0 / 6e6}]
set frame_len 1200
set read_slot 0
set cds_interval [expr {($frame_len - 6) * $slot}]

# sweep starts and the lowest frequency counted
# The CTIA deck sets its DC level with a 1 GH inductor at x1, which resonates with Cint near
# 13 Hz and closes the loop below it, so its density is the circuit's only from about a decade
# above that. The inductor grows as Cint shrinks, so the resonance stays there at every range.
# Below the start the CTIA's share is bounded with the CDS weight. The read path has no such
# element and is swept from 0.1 Hz. Its 1/f noise is extrapolated down to 1 mHz, about a
# quarter hour of reading, because nothing in the channel removes the amplifier's slow drift.
set ctia_start 100.0
set feedback_henry [expr {4e9 / (1 + [llength $units])}]
set read_start 0.1
set lowest 1e-3

# one ngspice run; a log with an error or without the wanted lines fails the bench
proc simulate {name body} {
    global folder env
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* weicds noise, $name"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle $body
    puts $handle ".end"
    close $handle
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $name: $message"
    }
    set text [measure::read_text $log]
    if {[regexp -line {^(Error|ERROR).*$|Timestep too small|simulation\(s\) aborted} $text line]} {
        error "ngspice reported on $name: $line"
    }
    return $text
}

# reference with its estimated mirror load, started from a nodeset
set bias {
vvss vss 0 0
vvdda vdda vss {vdd}
xb vdda vss vss vdda vbn vbp weicds_bias
.nodeset v(xb.ncore)=1.0
cbn vbn vss 1.9p
cbp vbp vdda 3.6p
}

# on-resistance of the sampling path and of a select switch at the dark hold level
# The decks take them as plain resistors, because the kit gives a fully-on nfet_g5v0d10v5
# negative thermal noise. The sampling path's noise is the kT/C of its hold capacitor, so its
# resistor stays silent, but sel is on through the output sample, so the select switches'
# thermal noise is counted, as its own term.
set netlist [measure::read_text $env(SIGNOFF_NETLIST)]
set switches ""
if {![regexp -nocase -line {^\.subckt\s+weicds_tgate\s} $netlist]} {
    set switches ".include [file normalize cells/weicds_bank.spice]"
}
# the bank's own sampling resistor, so that the deck follows its size
set bank_text [measure::read_text [file normalize cells/weicds_bank.spice]]
if {![regexp -line {^xrs\s+ctia_out\s+sample\s+vss\s+(sky130_fd_pr__res_high_po\s+w=\S+\s+l=\S+)\s*$} \
        $bank_text -> sample_resistor]} {
    error "cells/weicds_bank.spice has no sampling resistor xrs from ctia_out to sample"
}
set hold_level 0.42

# The CTIA's series range switches are on-resistances too. One of them is measured with pix's
# level on both sides and its gate on the range gate rail of a CTIA in reset, and a second copy
# gives the capacitance from its gate to its channel.
set ctia_lines [ranges::subckt_lines $netlist weicds_ctia]
set range_size [lindex [dict get [ranges::series_switches $ctia_lines] b] 2]
set bottom_sizes [dict get [ranges::bottom_gates $ctia_lines] b]
set out_level 0.45
set pix_level 0.4
set gate_hertz 1e6
set switch_text [simulate switches "$bias
$switches
vsa sa vss [expr {$hold_level + 1e-3}]
vsb sb vss $hold_level
xsel sa vdda vss sb vdda vss weicds_tgate
vpa pa vss [expr {$hold_level + 1e-3}]
vpb pb vss $hold_level
xrs pa pm vss $sample_resistor
xsample pm vdda vss pb vdda vss weicds_tgate
vref ref vss 0.4
rref ref vref_ctia 1k
xrail vdda vss vbn vbp pix vref_ctia vdda $unit_b $units_cd out weicds_ctia
erail rail vss xrail.gate_rail vss 1
vra ra vss [expr {$pix_level + 1e-3}]
vrb rb vss $pix_level
xrange ra rail rb vss sky130_fd_pr__nfet_g5v0d10v5 $range_size
vgate gate rail dc 0 ac 1
vga ga vss $pix_level
vgb gb vss $pix_level
xgate ga gate gb vss sky130_fd_pr__nfet_g5v0d10v5 $range_size
vta ta vss [expr {$out_level + 1e-3}]
vtb tb vss $out_level
xbottom_n ta vdda tb vss sky130_fd_pr__nfet_g5v0d10v5 [dict get $bottom_sizes n]
xbottom_p ta vss tb vdda sky130_fd_pr__pfet_g5v0d10v5 [dict get $bottom_sizes p]
.control
op
let bottom_current = i(vtb)
let select_ohm = 1e-3 / abs(i(vsb))
let sample_ohm = 1e-3 / abs(i(vpb))
let range_current = i(vrb)
let gate_rail_v = v(rail)
print select_ohm sample_ohm range_current gate_rail_v bottom_current
ac lin 1 $gate_hertz $gate_hertz
let gate_current = imag(i(vgate))
print gate_current
.endc"]
set select_ohm [measure::printed $switch_text select_ohm]
set sample_ohm [measure::printed $switch_text sample_ohm]
set range_ohm [ranges::switch_ohm 1e-3 [measure::printed $switch_text range_current]]
set range_farads [ranges::gate_farads [measure::printed $switch_text gate_current] $gate_hertz]
set gate_rail [measure::printed $switch_text gate_rail_v]
set bottom_ohm [ranges::switch_ohm 1e-3 [measure::printed $switch_text bottom_current]]

# CTIA integrating into a hold capacitor
# A copy of the CTIA takes each on series switch as its resistor, with the thermal noise that
# the real channel makes, and half its gate capacitance to each side, which carries the gate
# rail's noise onto pix. A second run holds those gate lines quiet, and the difference is the
# rail's share. Each on bottom-plate gate is its resistor too, with no gate capacitance, since out
# drives its channel. The park switches stay transistors, because their plates are off the
# summing node.
proc ctia_run {name quiet} {
    global bias ctia_lines units unit_b units_cd range_ohm range_farads feedback_henry sample_ohm
    global folder ctia_start bottom_ohm
    set copy [ranges::resistive_copy $ctia_lines weicds_ctia_noise $units $range_ohm $range_farads $quiet]
    set copy [ranges::bottom_copy $copy $units $bottom_ohm]
    return [simulate $name "$bias
$copy
vref ref vss 0.4
rref ref vref_ctia 1k
xctia vdda vss vbn vbp pix vref_ctia vss $unit_b $units_cd out weicds_ctia_noise
cpd pix vss 0.2p
iin vss pix dc 0 ac 1
lfb out pix $feedback_henry
ron out hold $sample_ohm noisy=0
[deck::hold_capacitor hold]
.control
ac lin 1 100k 100k
let cint_ff = 1e15 / (2 * pi * 100k * mag(v(out)))
print cint_ff
noise v(hold) iin dec 20 $ctia_start 10g
setplot noise1
wrdata [file join $folder ${name}_noise.txt] onoise_spectrum
.endc"]
}
set ctia_text [ctia_run ctia 0]
set cint [expr {[measure::printed $ctia_text cint_ff] * 1e-15}]
if {[llength $units] > 0} {
    ctia_run ctia_quiet 1
}

# buses, reference and the difference amplifier with its load
set amplifier "[deck::amplifier_load]\n"

# gate and bus wiring
# The extracted core is one flat cell with no node for a hold level, so the read deck takes
# the followers' schematic, the devices that LVS matched, and adds the extracted wiring of the
# gate lines and buses as it stands. Nets outside the read path are AC grounds in this phase.
set read_nets {gate_rst gate_sig bus_rst bus_sig}
if {[regexp -nocase -line {^\.subckt\s+weicds_sf\s} $netlist]} {
    set followers ""
    set wiring "cwr gate_rst vss 15f\ncwg gate_sig vss 15f"
    set wiring_source 0
} else {
    set followers ".include [file normalize cells/weicds_sf.spice]"
    set wiring {}
    set index 0
    foreach capacitor [measure::wiring_capacitors $netlist weicds_core $read_nets] {
        lassign $capacitor first second farads
        foreach node {first second} {
            if {[lsearch -exact [concat $read_nets vdda vss] [set $node]] < 0} {
                set $node vss
            }
        }
        lappend wiring "cwire[incr index] $first $second $farads"
    }
    set wiring [join $wiring \n]
    set wiring_source 1
}

# read path: followers with their gates on the hold levels, then the amplifier
set read_path "
$followers
vhr hr vss $hold_level
rsr hr gate_rst $select_ohm
vhs hs vss dc $hold_level ac 1
rss hs gate_sig $select_ohm
xsf vdda vss vbn gate_rst gate_sig bus_rst bus_sig vss vdda weicds_sf
$wiring
${amplifier}vct ct vss dc 0 ac 1
[deck::hold_capacitor ct]
"
set read_text [simulate read "$bias$read_path
.control
ac lin 1 1meg 1meg
let read_gain = mag(v(vout)) / mag(v(hs))
let gate_ff = 1e15 * mag(i(vhs)) / (2 * pi * 1meg)
let hold_ff = 1e15 * mag(i(vct)) / (2 * pi * 1meg)
print read_gain gate_ff hold_ff
noise v(vout) vhs dec 20 $read_start 10g 1
print onoise_total onoise_total_rsr onoise_total_rss
setplot noise1
wrdata [file join $folder read_noise.txt] onoise_spectrum
.endc"]

# the amplifier alone, its buses driven through the followers' output resistance with no noise
set amp_text [simulate amplifier "$bias
vbr br vss 1.6
rbr br bus_rst 500 noisy=0
vbs bs vss dc 1.6 ac 1
rbs bs bus_sig 500 noisy=0
${amplifier}.control
noise v(vout) vbs dec 20 $read_start 10g
print onoise_total
setplot noise1
wrdata [file join $folder amplifier_noise.txt] onoise_spectrum
.endc"]

# hold and gate capacitances, the gate with its wiring
set hold [expr {[measure::printed $read_text hold_ff] * 1e-15}]
set gate [expr {[measure::printed $read_text gate_ff] * 1e-15}]
set sharing [expr {$hold / ($hold + $gate)}]
set read_gain [expr {[measure::printed $read_text read_gain] * $sharing}]

# CTIA, CDS-weighted, from its noise density at the hold capacitor
proc ctia_variance {record} {
    global folder cds_interval ctia_start
    lassign [measure::columns [measure::read_columns [file join $folder $record] 1]] freqs spectrum
    measure::check_start [lindex $freqs 0] $ctia_start
    set density {}
    foreach value $spectrum {
        lappend density [expr {$value ** 2}]
    }
    set below [measure::cds_below [lindex $freqs 0] [lindex $density 0] $cds_interval]
    return [list [measure::cds_variance $freqs $density $cds_interval] $below]
}
lassign [ctia_variance ctia_noise.txt] ctia_var ctia_below
set rail_var 0.0
if {[llength $units] > 0} {
    set rail_var [ranges::share $ctia_var [lindex [ctia_variance ctia_quiet_noise.txt] 0]]
    set ctia_var [expr {$ctia_var - $rail_var}]
}

# kT/C of each switch that opens before the output sample
lassign [measure::read_phases $frame_len $read_slot $cint $hold $gate $sharing] phases sample
set terms [measure::ktc_terms $phases $sample $kelvin]

# output-side terms, referred back to the CTIA output by the read path's gain
set select_out {}
foreach name {onoise_total_rsr onoise_total_rss} {
    lappend select_out [measure::printed $read_text $name]
}
lassign [measure::read_terms [measure::printed $read_text onoise_total] \
    [measure::printed $amp_text onoise_total] $select_out $read_gain] follower_var amp_var select_var

# read path under its sweep, as 1/f from the density at the start
proc below_start {record} {
    global read_start lowest read_gain
    lassign [lindex [measure::read_columns [file join $::folder $record] 1] 0] start value
    measure::check_start $start $read_start
    return [expr {[measure::flicker_below $start [expr {$value ** 2}] $lowest] / $read_gain ** 2}]
}
set read_below [below_start read_noise.txt]
set amp_below [below_start amplifier_noise.txt]

# each term in uV at the CTIA output, where 1 uV is one electron at 160 fF
proc line {name variance} {
    puts [format "%s = %.2f" $name [expr {1e6 * sqrt($variance)}]]
}
set total [expr {$ctia_var + $rail_var + $ctia_below}]
line noise_ctia_uv $ctia_var
line noise_ctia_rail_uv $rail_var
line noise_ctia_below_uv $ctia_below
foreach {name variance} $terms {
    line noise_ktc_${name}_uv $variance
    set total [expr {$total + $variance}]
}
foreach phase $phases {
    lassign $phase name - opens
    if {$opens >= $sample} {
        puts "noise_ktc_${name}_uv = 0"
    }
}
line noise_followers_uv $follower_var
line noise_select_uv $select_var
line noise_diffamp_uv $amp_var
line noise_read_below_uv $read_below
line noise_diffamp_below_uv $amp_below
set total [expr {$total + $follower_var + $select_var + $amp_var + $read_below}]
line noise_total_uv $total

puts [format "noise_cint_ff = %.2f" [expr {$cint * 1e15}]]
puts [format "noise_sharing = %.4f" $sharing]
puts [format "noise_gate_ff = %.1f" [expr {$gate * 1e15}]]
puts "noise_wiring_extracted = $wiring_source"
puts [format "noise_sample_ohm = %.0f" $sample_ohm]
puts [format "noise_select_ohm = %.0f" $select_ohm]
puts "noise_gain_code = $code"
puts [format "noise_gate_rail_v = %.3f" $gate_rail]
puts [format "noise_range_ohm = %.0f" $range_ohm]
puts [format "noise_range_gate_ff = %.3f" [expr {$range_farads * 1e15}]]
puts [format "noise_bottom_ohm = %.0f" $bottom_ohm]
puts [format "noise_e = %.1f" [expr {sqrt($total) * $cint / 1.602177e-19}]]

# full scale is 1.0 V at the CTIA output at every range (250,000 e- at x4)
puts [format "dynamic_range_db = %.2f" [expr {20 * log10(1.0 / sqrt($total))}]]
