# weicds supply rejection: ripple on vdda and vddl against a dark pixel, referred to the input
# The product frame's reset and signal samples lie 199 us apart, so CDS cancels no ripple above a
# few kHz there and CI's short frames cannot stand for it. The channel is held in each phase
# by static controls and the .ac transfers from each supply to a sampling hold capacitor and to
# vout while a pixel is read give the long frame's worst pixel. A transient of short frames at
# one frequency checks those transfers pixel by pixel against the same prediction.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        error "$name is not set: run this through signoff"
    }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set netlist [measure::read_text $env(SIGNOFF_NETLIST)]
set cells [deck::netlist_cells $netlist]
foreach cell {weicds_bias weicds_ctia weicds_core weicds_diffamp weicds_ls} {
    if {$cell ni $cells} {
        error "the netlist holds no $cell"
    }
}

# the hold nodes are flat in the extracted core
if {[regexp -nocase -line {^\S+\s+xbank_ra\s} $netlist]} {
    set bank xdut.xcore.xbank_
} else {
    set bank xdut.xcore.xbank.
}

# the long frame's band and the short frames' check
set band_low 10e3
set band_high 1e6
set sweep "dec 10 10k 6.4meg"
set check_frequency 1.13e6
set check_amplitude 10e-3
set check_reads 10

proc start {name body} {
    global folder cells
    return [deck::start $name [deck::write $folder $name "weicds supply rejection" $cells $body]]
}

# channel with static controls
# The 1 GH inductors give the integrator and the floating hold and gate nodes their DC level and
# are open from a few hundred hertz up. A control held high sits on vddl, as a logic output would.
set channel [deck::inline [file join $root cells weicds.spice] $root $cells]
proc phase {high ties} {
    global channel
    set lines [list $channel {
vvss vss 0 0
vvdda vdda vss dc {vdd} ac 1
vvddl vddl vss dc {vddl} ac 0
vrefc refc_src vss 0.4
rrefc refc_src vref_ctia 1k
vrefo refo_src vss 2.0
rrefo refo_src vref_out 100
cpd pix vss 0.2p
ipix vss pix dc 0 ac 0
xdut vdda vddl vss pix vref_ctia vref_out vout rst r1 s1 r2 s2 pre sel_a sel_b pd_a weicds
cload vout vss 2p
lfb xdut.ctia_out pix 1e9
.nodeset v(xdut.xbias.ncore)=1.0}]
    foreach control {rst r1 s1 r2 s2 pre sel_a sel_b pd_a} {
        lappend lines "vc_$control $control [expr {$control in $high ? "vddl" : "vss"}] 0"
    }
    set index 0
    foreach {node level} $ties {
        lappend lines "ltie[incr index] $node $level 1e9"
    }
    return [join $lines \n]
}

# bank A sampling while the CTIA integrates
set sampling [start sampling "[phase r1 [list ${bank}sa xdut.ctia_out ${bank}rb xdut.ctia_out \
    ${bank}sb xdut.ctia_out xdut.xcore.gate_rst xdut.ctia_out xdut.xcore.gate_sig xdut.ctia_out]]
.control
ac $sweep
wrdata [file join $folder vdda_hold.txt] v(${bank}ra)
ac lin 1 $check_frequency $check_frequency
wrdata [file join $folder check_hold.txt] v(${bank}ra)
alter @vvdda\[acmag\]=0
alter @vvddl\[acmag\]=1
ac $sweep
wrdata [file join $folder vddl_hold.txt] v(${bank}ra)
alter @vvddl\[acmag\]=0
alter @ipix\[acmag\]=1
ac lin 1 100k 100k
let cint_ff = 1e15 / (2 * pi * 100k * mag(v(xdut.ctia_out)))
print cint_ff
.endc"]

# bank A read while bank B samples
# The signal hold's tie carries a step source for the read gain. Bank B's signal hold, with its
# switches open, gives a hold's own capacitance, and bank A's reset hold the same with its
# follower gate on it, for the charge sharing.
set read [start read "[phase {sel_a r2} [list ${bank}ra xdut.ctia_out ${bank}sa step_tie]]
vstep step_tie xdut.ctia_out dc 0
ihold_a vss ${bank}ra dc 0 ac 0
ihold_b vss ${bank}sb dc 0 ac 0
ltie_sb ${bank}sb xdut.ctia_out 1e9
.control
ac $sweep
wrdata [file join $folder vdda_out.txt] v(vout)
ac lin 1 $check_frequency $check_frequency
wrdata [file join $folder check_out.txt] v(vout)
alter @vvdda\[acmag\]=0
alter @vvddl\[acmag\]=1
ac $sweep
wrdata [file join $folder vddl_out.txt] v(vout)
alter @vvddl\[acmag\]=0
alter @ihold_a\[acmag\]=1
ac lin 1 1meg 1meg
let shared_ff = 1e15 / (2 * pi * 1meg * mag(v(${bank}ra)))
print shared_ff
alter @ihold_a\[acmag\]=0
alter @ihold_b\[acmag\]=1
ac lin 1 1meg 1meg
let hold_ff = 1e15 / (2 * pi * 1meg * mag(v(${bank}sb)))
print hold_ff
dc vstep -10m 10m 20m
let follower_gain = (v(vout)\[0\] - v(vout)\[1\]) / 20m
print follower_gain
.endc"]

# short frames, quiet and with the ripple on vdda
# At ngspice's default reltol of 1e-3 a dark pixel wanders by up to 0.2 mV from frame to frame,
# as much as the ripple moves it, so these runs take 1e-5, which holds it within 10 uV.
deck::sequencer $root $folder
set frames [deck::local_sequencer [deck::inline [file join $root benches channel.inc] $root $cells] $root]
set quiet_supply "vvdda vdda vss {vdd}"
if {[string first $quiet_supply $frames] < 0} {
    error "benches/channel.inc has no line '$quiet_supply'"
}
proc frames {supply} {
    global frames quiet_supply check_reads folder
    set record [file join $folder [lindex $supply 0].txt]
    return ".param frame_len=10 read_slot=0
[string map [list $quiet_supply [lindex $supply 1]] $frames]
vclk clk_src vss pulse(0 {vddl} 0 1n 1n {slot/2 - 1n} {slot})
vpd pd_src vss pwl(0 {vddl} 100n {vddl} 101n 0)
.csparam tstop={t_frame0 + $check_reads*frame_len*slot + (read_slot + 4)*slot}
.option reltol=1e-5
.control
save v(vout) v(valid) v(r1) v(r2) v(s1) v(s2)
tran 1n \$&tstop
wrdata $record v(vout) v(valid) v(r1) v(r2) v(s1) v(s2)
.endc"
}
set quiet [start quiet [frames [list quiet $quiet_supply]]]
set rippled [start rippled [frames [list rippled "vvdda vdda vss sin({vdd} $check_amplitude $check_frequency 0 0 0)"]]]

set sampling_log [deck::finish $sampling]
set read_log [deck::finish $read]
set cint [expr {[measure::printed $sampling_log cint_ff] * 1e-15}]
set hold [expr {[measure::printed $read_log hold_ff] * 1e-15}]
set shared [expr {[measure::printed $read_log shared_ff] * 1e-15}]
set sharing [expr {$hold / $shared}]
set follower_gain [measure::printed $read_log follower_gain]
set read_gain [expr {$sharing * $follower_gain}]

# long frame, each supply
proc transfers {name} {
    global folder
    set hold [measure::read_phasors [file join $folder ${name}_hold.txt]]
    set out [measure::read_phasors [file join $folder ${name}_out.txt]]
    if {[llength $hold] != [llength $out]} {
        error "the $name sweeps of the two phases differ in length"
    }
    return [list $hold $out]
}
foreach supply {vdda vddl} {
    lassign [transfers $supply] holds outs
    set freqs {}
    set electrons {}
    foreach hold_row $holds out_row $outs {
        lassign $hold_row f hold_re hold_im
        lassign $out_row f_out out_re out_im
        if {abs($f - $f_out) > 1e-6 * $f} {
            error "the $supply sweeps of the two phases differ at $f Hz"
        }
        set value [measure::ripple_electrons [list $hold_re $hold_im] [list $out_re $out_im] $read_gain $cint]
        lappend freqs $f
        lappend electrons $value
        puts [format "%s_e_per_mv_%.0fk = %.4g" $supply [expr {$f / 1e3}] $value]
    }
    lassign [measure::band_worst $freqs $electrons $band_low $band_high] worst_f worst
    set index [lsearch -exact $freqs $worst_f]
    lassign [lindex $holds $index] - hold_re hold_im
    lassign [lindex $outs $index] - out_re out_im
    set ctia_part [measure::ripple_electrons [list $hold_re $hold_im] {0 0} $read_gain $cint]
    set read_part [measure::ripple_electrons {0 0} [list $out_re $out_im] $read_gain $cint]
    puts [format "%s_e_per_mv = %.4g" $supply $worst]
    puts [format "%s_worst_khz = %.1f" $supply [expr {$worst_f / 1e3}]]
    puts [format "%s_hold_e_per_mv = %.4g" $supply $ctia_part]
    puts [format "%s_read_e_per_mv = %.4g" $supply $read_part]
    puts [format "%s_to_6meg_e_per_mv = %.4g" $supply [lindex [measure::band_worst $freqs $electrons 0 6.4e6] 1]]
}

# short frames against the prediction from the same transfers
set check_hold [lrange [lindex [measure::read_phasors [file join $folder check_hold.txt]] 0] 1 2]
set check_out [lrange [lindex [measure::read_phasors [file join $folder check_out.txt]] 0] 1 2]
deck::finish $quiet
deck::finish $rippled
proc reads {name} {
    global folder
    lassign [measure::columns [measure::read_columns [file join $folder $name.txt] 6]] \
        times vout valid r1 r2 s1 s2
    set out_edges [measure::falling_edges $times $valid 0.9]
    set reset_edges [lsort -real [concat [measure::falling_edges $times $r1 0.9] [measure::falling_edges $times $r2 0.9]]]
    set signal_edges [lsort -real [concat [measure::falling_edges $times $s1 0.9] [measure::falling_edges $times $s2 0.9]]]
    set values [lmap t $out_edges {measure::value_at $times $vout $t}]
    return [list [measure::pixel_samples $reset_edges $signal_edges $out_edges] $values]
}
lassign [reads quiet] quiet_pixels quiet_values
lassign [reads rippled] pixels rippled_values
if {[llength $pixels] != $check_reads || [llength $quiet_pixels] != $check_reads} {
    error "expected $check_reads reads in each short-frame run, got [llength $quiet_pixels] and [llength $pixels]"
}
set measured {}
set predicted {}
foreach pixel $pixels quiet_value $quiet_values rippled_value $rippled_values {
    lassign $pixel t_reset t_signal t_out
    lappend measured [expr {$rippled_value - $quiet_value}]
    lappend predicted [measure::ripple_change $check_frequency $check_amplitude $check_hold $check_out \
        $read_gain $t_reset $t_signal $t_out]
}
set largest [tcl::mathfunc::max {*}[lmap value $measured {expr {abs($value)}}]]
set largest_predicted [tcl::mathfunc::max {*}[lmap value $predicted {expr {abs($value)}}]]
set index 0
foreach m $measured p $predicted {
    incr index
    puts [format "check_change_%d_mv = %.4f" $index [expr {$m * 1e3}]]
    puts [format "check_predicted_%d_mv = %.4f" $index [expr {$p * 1e3}]]
}
puts [format "check_worst_mv = %.4f" [expr {$largest * 1e3}]]
puts [format "check_predicted_worst_mv = %.4f" [expr {$largest_predicted * 1e3}]]
puts [format "check_error_pct = %.1f" [measure::prediction_error $measured $predicted]]

puts [format "psrr_cint_ff = %.2f" [expr {$cint * 1e15}]]
puts [format "psrr_sharing = %.4f" $sharing]
puts [format "psrr_read_gain = %.4f" $read_gain]
