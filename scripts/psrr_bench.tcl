# weicds supply rejection: ripple on vdda and vddl against a dark pixel, referred to the input
# The product frame's reset and signal samples lie 199 us apart, so CDS cancels no ripple above a
# few kHz there and CI's short frames cannot stand for it. The channel is held in each phase
# by static controls, and the .ac transfers from each supply to a sampling hold capacitor and to
# vout while a pixel is read give the long frame's curve. Short frames under a ripple at one
# frequency, in three timings, separate what the ripple leaves at the reset sample, the signal
# sample and the read, switch injection included, which .ac cannot see. Their sum is the long
# frame's worst pixel at that frequency, and what it exceeds the .ac figure by is added across
# the curve.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] ranges.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        error "$name is not set: run this through signoff"
    }
}
set gain_code [ranges::gain_code $argv]
lassign [ranges::ctia_range $gain_code] - unit_b units_cd
set range_lines {}
foreach line {unit_b units_cd} {
    if {[set $line] eq "vdda"} {
        lappend range_lines $line
    }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
lassign [deck::channel_netlist $env(SIGNOFF_NETLIST)] netlist cells bank
set bank xdut.$bank

# the long frame's band, and the short frames: three timings {frame_len read_slot}, whose
# delays from the reset sample to the signal sample and to the read differ by 82 and 123 deg at
# 683 kHz, ten reads each, of which the first two still settle from the wake-up
# 683 kHz lies near the band's worst and moves 0.14 and 0.37 of a cycle from frame to frame at
# frame_len 10 and 12, clear of the half cycle by which the two banks' dark levels alternate.
set band_low 10e3
set band_high 1e6
set sweep "dec 10 10k 6.4meg"
set check_frequency 683e3
set check_amplitude 10e-3
set check_reads 10
set check_settling 2
set timings {{10 0} {10 3} {12 0}}

proc start {name body} {
    global folder cells
    return [deck::start $name [deck::write $folder $name "weicds supply rejection" $cells $body]]
}

# channel with static controls
# The 1 GH inductors give the integrator and the floating hold and gate nodes their DC level and
# are open from a few hundred hertz up. A control held high sits on vddl, as a logic output would.
set channel [deck::inline [file join $root cells weicds.spice] $root $cells]
proc phase {high ties} {
    global channel range_lines
    set high [concat $high $range_lines]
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
xdut vdda vddl vss pix vref_ctia vref_out vout rst r1 s1 r2 s2 pre sel_a sel_b pd_a unit_b units_cd
+ weicds
cload vout vss 2p
lfb xdut.ctia_out pix 1e9
.nodeset v(xdut.xbias.ncore)=1.0}]
    foreach control {rst r1 s1 r2 s2 pre sel_a sel_b pd_a unit_b units_cd} {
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

# short frames with the ripple on vdda
# At ngspice's default reltol of 1e-3 a dark pixel wanders by up to 0.2 mV from frame to frame,
# as much as the ripple moves it, so these runs take 1e-5, which holds it within 10 uV.
deck::sequencer $root $folder
set frames [deck::local_sequencer [deck::inline [file join $root benches channel.inc] $root $cells] $root]
set quiet_supply "vvdda vdda vss {vdd}"
if {[string first $quiet_supply $frames] < 0} {
    error "benches/channel.inc has no line '$quiet_supply'"
}
set rippled_supply "vvdda vdda vss sin({vdd} $check_amplitude $check_frequency 0 0 0)"
set runs {}
foreach timing $timings {
    lassign $timing frame_len read_slot
    set name frames_${frame_len}_$read_slot
    lappend runs [start $name ".param frame_len=$frame_len read_slot=$read_slot gain=$gain_code
[string map [list $quiet_supply $rippled_supply] $frames]
vclk clk_src vss pulse(0 {vddl} 0 1n 1n {slot/2 - 1n} {slot})
vpd pd_src vss pwl(0 {vddl} 100n {vddl} 101n 0)
.csparam tstop={t_frame0 + $check_reads*frame_len*slot + (read_slot + 4)*slot}
.option reltol=1e-5
.control
save v(vout) v(valid) v(r1) v(r2) v(s1) v(s2)
tran 1n \$&tstop
wrdata [file join $folder $name.txt] v(vout) v(valid) v(r1) v(r2) v(s1) v(s2)
.endc"]
}

set sampling_log [deck::finish $sampling]
set read_log [deck::finish $read]
set cint [expr {[measure::printed $sampling_log cint_ff] * 1e-15}]
set hold [expr {[measure::printed $read_log hold_ff] * 1e-15}]
set shared [expr {[measure::printed $read_log shared_ff] * 1e-15}]
set sharing [expr {$hold / $shared}]
set follower_gain [measure::printed $read_log follower_gain]
set read_gain [expr {$sharing * $follower_gain}]

# each timing's pixels fitted with the ripple, then the three shares apart
set fits {}
set worst_misfit 0.0
foreach run $runs timing $timings {
    deck::finish $run
    lassign $timing frame_len read_slot
    lassign [measure::columns [measure::read_columns [file join $folder frames_${frame_len}_$read_slot.txt] 6]] \
        times vout valid r1 r2 s1 s2
    set out_edges [measure::falling_edges $times $valid 0.9]
    set reset_edges [lsort -real [concat [measure::falling_edges $times $r1 0.9] [measure::falling_edges $times $r2 0.9]]]
    set signal_edges [lsort -real [concat [measure::falling_edges $times $s1 0.9] [measure::falling_edges $times $s2 0.9]]]
    if {[llength $out_edges] != $check_reads} {
        error "expected $check_reads reads at frame_len $frame_len, read_slot $read_slot, got [llength $out_edges]"
    }
    set pixels [lrange [measure::pixel_samples $reset_edges $signal_edges $out_edges] $check_settling end]
    set values [lmap t [lrange $out_edges $check_settling end] {measure::value_at $times $vout $t}]
    set banks {}
    for {set k $check_settling} {$k < $check_reads} {incr k} {
        lappend banks [expr {$k % 2}]
    }
    set fit [measure::fit_ripple $pixels $values $banks $check_frequency $check_amplitude]
    lappend fits $fit
    set worst_misfit [expr {max($worst_misfit, [lindex $fit 4])}]
}
lassign [measure::separate_instants $check_frequency $fits] reset_share signal_share out_share
# each share is at vout, so it goes back to the input as a read term does
set transient_electrons 0.0
foreach {name share} [list reset $reset_share signal $signal_share read $out_share] {
    set electrons [measure::ripple_electrons {0 0} $share $read_gain $cint]
    set transient_electrons [expr {$transient_electrons + $electrons}]
    puts [format "check_%s_e_per_mv = %.4g" $name $electrons]
}
puts [format "check_misfit_pct = %.1f" $worst_misfit]

# the .ac figure at the check frequency, for the same sum
set check_hold [lrange [lindex [measure::read_phasors [file join $folder check_hold.txt]] 0] 1 2]
set check_out [lrange [lindex [measure::read_phasors [file join $folder check_out.txt]] 0] 1 2]
set ac_electrons [measure::ripple_electrons $check_hold $check_out $read_gain $cint]
set excess [expr {max(0.0, $transient_electrons - $ac_electrons)}]
puts [format "check_transient_e_per_mv = %.4g" $transient_electrons]
puts [format "check_ac_e_per_mv = %.4g" $ac_electrons]

# long frame, each supply
# vddl reaches the switches only through level shifters whose outputs sit on vdda or vss, so no
# transient is run for it and its .ac curve stands alone.
proc transfers {name} {
    global folder
    set hold [measure::read_phasors [file join $folder ${name}_hold.txt]]
    set out [measure::read_phasors [file join $folder ${name}_out.txt]]
    if {[llength $hold] != [llength $out]} {
        error "the $name sweeps of the two phases differ in length"
    }
    return [list $hold $out]
}
foreach supply {vdda vddl} added [list $excess 0.0] {
    lassign [transfers $supply] holds outs
    set freqs {}
    set electrons {}
    set ac_curve {}
    foreach hold_row $holds out_row $outs {
        lassign $hold_row f hold_re hold_im
        lassign $out_row f_out out_re out_im
        if {abs($f - $f_out) > 1e-6 * $f} {
            error "the $supply sweeps of the two phases differ at $f Hz"
        }
        set ac [measure::ripple_electrons [list $hold_re $hold_im] [list $out_re $out_im] $read_gain $cint]
        lappend freqs $f
        lappend ac_curve $ac
        lappend electrons [expr {$ac + $added}]
        puts [format "%s_e_per_mv_%.0fk = %.4g" $supply [expr {$f / 1e3}] [expr {$ac + $added}]]
    }
    lassign [measure::band_worst $freqs $electrons $band_low $band_high] worst_f worst
    set index [lsearch -exact $freqs $worst_f]
    lassign [lindex $holds $index] - hold_re hold_im
    lassign [lindex $outs $index] - out_re out_im
    puts [format "%s_e_per_mv = %.4g" $supply $worst]
    puts [format "%s_worst_khz = %.1f" $supply [expr {$worst_f / 1e3}]]
    puts [format "%s_ac_e_per_mv = %.4g" $supply [lindex [measure::band_worst $freqs $ac_curve $band_low $band_high] 1]]
    puts [format "%s_hold_e_per_mv = %.4g" $supply [measure::ripple_electrons [list $hold_re $hold_im] {0 0} $read_gain $cint]]
    puts [format "%s_read_e_per_mv = %.4g" $supply [measure::ripple_electrons {0 0} [list $out_re $out_im] $read_gain $cint]]
    puts [format "%s_to_6meg_e_per_mv = %.4g" $supply [lindex [measure::band_worst $freqs $electrons 0 6.4e6] 1]]
}

puts [format "psrr_cint_ff = %.2f" [expr {$cint * 1e15}]]
puts [format "psrr_sharing = %.4f" $sharing]
puts [format "psrr_read_gain = %.4f" $read_gain]
