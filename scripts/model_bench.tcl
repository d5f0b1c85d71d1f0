# weicds model bench: block runs at 20% and 80% of full scale give the real-number model its
# parameters at this corner, then the model and the transistor channel read the same pixels at
# 25%, 50% and 90%, at the range of the gain code given (0 when none is)
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] ranges.tcl]

set gain [ranges::gain_code $argv]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} {
        error "$name is not set: run this through signoff"
    }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
lassign [deck::channel_netlist $env(SIGNOFF_NETLIST)] netlist cells bank
set hold_sa ${bank}sa

# calibration levels and judged levels, as fractions of the range's full scale
# The calibration levels must stay clear of the judged ones, so that no row agrees by construction.
set low_fraction 0.2
set high_fraction 0.8
set judged_fractions [dict create mid 0.5 25 0.25 90 0.9]
set full_scale [model::full_scale $gain]
set judged [dict map {name fraction} $judged_fractions {expr {$fraction * $full_scale}}]
set electron 1.602177e-19
set slot [expr {1.0 / 6e6}]

# ngspice in the background, read when its log is wanted
proc start {name body} {
    global folder cells
    return [deck::start $name [deck::write $folder $name "weicds model bench" $cells $body]]
}

# each read of the channel: its output, range tag and range lines as valid falls
proc channel_read {k} {
    set lines {}
    foreach {name node} {read vout range_high range1 range_low range0 unit_b unit_b units_cd units_cd} {
        lappend lines [format "meas tran %s%d find v(%s) when v(valid)=0.9 fall=%d" $name $k $node [expr {$k + 1}]]
    }
    return [join $lines \n]
}

# the transistor channel: frame 0 dark on bank A, then each judged level on B and on A
deck::sequencer $root $folder
set channel_text [deck::local_sequencer [deck::inline [file join $root benches channel.inc] $root $cells] $root]
set charges [list 0]
dict for {name electrons} $judged {
    lappend charges $electrons $electrons
}
set frame_len 10
set read_slot 0
set pulses {}
for {set frame 0} {$frame < [llength $charges]} {incr frame} {
    set current [expr {[lindex $charges $frame] * $electron / 250e-9}]
    set start "{t_frame0 + $frame*frame_len*slot + 5*slot + 20n}"
    lappend pulses "xq$frame pix_q vss channel_charge start=$start current=$current"
}
set channel [start channel ".param frame_len=$frame_len read_slot=$read_slot
.param gain=$gain
$channel_text
[deck::channel_drive]
[join $pulses \n]
.csparam tstop={t_frame0 + [expr {[llength $charges] + 1}]*frame_len*slot + (read_slot + 4)*slot}
.control
save v(vout) v(valid) v(range1) v(range0) v(unit_b) v(units_cd) v(vddl)
tran 1n \$&tstop
meas tran vddl_v find v(vddl) at=1u
[join [lmap k [lsearch -all $charges *] {channel_read $k}] \n]
print [join [lmap k [lsearch -all $charges *] {format read%d $k}]]
.endc"]

# CTIA alone at each range, in 10-slot frames as the sequencer runs it: a dark frame, the low and
# the high charge, then its swing up and down
# Each range has its own copy with its own reference and reset line, and its currents scaled to
# its full scale, so that its steps and ramps match those of x1 in volts. The falling ramp starts
# from about 1.3 V, which a rising pulse after its reset gives, because a ramp lags its current
# by the loop's time constant at first, three times longer at x4 than at x1.
set frame0 [expr {3e-6 - 2 * $slot}]
proc ctia_time {frame slots} {
    global frame0 slot
    return [expr {$frame0 + (10 * $frame + $slots) * $slot}]
}
set swing_start [expr {[ctia_time 3 2] + 0.1e-6}]
set up_end [expr {$swing_start + 4.95e-6}]
set down_start [expr {$up_end + 0.5e-6}]
set fall_start [expr {$down_start + 0.3e-6}]
set down_end [expr {$down_start + 4.5e-6}]
set range_lines {0 {vdda vdda} 1 {vdda vss} 2 {vss vss}}
set copies {}
set measures {}
set outputs {}
foreach range {0 1 2} {
    set suffix [model::suffix $range]
    set scale [expr {[model::full_scale $range] / 1e6}]
    set currents {}
    foreach frame {1 2} fraction [list $low_fraction $high_fraction] {
        set start [expr {[ctia_time $frame 5] + 20e-9}]
        set current [expr {$fraction * [model::full_scale $range] * $electron / 250e-9}]
        lappend currents $start 0 [expr {$start + 5e-9}] $current [expr {$start + 250e-9}] $current \
            [expr {$start + 255e-9}] 0
    }
    set up [expr {0.5e-6 * $scale}]
    set down [expr {-0.2e-6 * $scale}]
    lappend copies ".subckt model_ctia$range vdda vss vddl out
[model::control pd {{0 0.1e-6}}]
xbias vdda vss pd pd_b vbn vbp weicds_bias
vref ref vss 0.4
rref ref vref_ctia 1k
[model::control rst [list [list 0 [ctia_time 0 2]] [list [ctia_time 1 0] [ctia_time 1 2]] \
    [list [ctia_time 2 0] [ctia_time 2 2]] [list [ctia_time 3 0] [ctia_time 3 2]] \
    [list [expr {$up_end + 0.1e-6}] [expr {$up_end + 0.4e-6}]]]]
xctia vdda vss vbn vbp pix vref_ctia rst [dict get $range_lines $range] out weicds_ctia
cpd pix vss 0.2p
* the bank's sampling path and one hold capacitor, as the CTIA sees it while a sample is taken
cwo out vss 20f
xrs out sample vss sky130_fd_pr__res_high_po w=0.69 l=24
[deck::hold_capacitor sample]
ipd pix vss pwl(0 0 [join $currents]
+ $swing_start 0 [expr {$swing_start + 10e-9}] $up $up_end $up [expr {$up_end + 10e-9}] 0
+ $down_start 0 [expr {$down_start + 10e-9}] $up $fall_start $up [expr {$fall_start + 10e-9}] $down
+ $down_end $down)
.ends model_ctia$range
xrange$range vdda vss vddl out$range model_ctia$range"
    set out "v(out$range)"
    lappend outputs $out
    foreach {name at} [list in_reset_v [ctia_time 1 1.5] dark_reset_v [ctia_time 0 5] \
            dark_signal_v [ctia_time 0 9] low_reset_v [ctia_time 1 5] low_signal_v [ctia_time 1 9] \
            high_reset_v [ctia_time 2 5] high_signal_v [ctia_time 2 9]] {
        lappend measures "meas tran $name$suffix find $out at=$at"
    }
}
set ctia [start ctia "
[model::supplies]
[join $copies \n]
.control
save [join $outputs]
tran 2n [expr {$down_end + 0.1e-6}]
[join $measures \n]
wrdata [file join $folder ctia_out.txt] [join $outputs]
.endc"]

# Cint, the square term and the reset level of each range, and the level in reset and the swing
# limits of the range judged, which the ranges share within 0.1 mV and 0.1 V
# The swing limits are where the ramps leave their lines by 1% of full scale, each line fitted
# clear of the ramp's first 0.1 V, where it still lags.
set ctia_text [deck::finish $ctia]
set columns [measure::columns [measure::read_columns [file join $folder ctia_out.txt] 3]]
set times [lindex $columns 0]
set ctia_parameters [dict create]
foreach range {0 1 2} {
    set suffix [model::suffix $range]
    set figures [model::ctia_parameters $ctia_text $suffix [expr {$low_fraction * [model::full_scale $range]}] \
        [expr {$high_fraction * [model::full_scale $range]}]]
    set reset_v [dict get $figures ctia_reset_v]
    set out [lindex $columns [expr {$range + 1}]]
    lassign [measure::window $times $out $swing_start $up_end] ramp_times ramp_values
    dict set figures ctia_max_v [measure::linear_limit $ramp_times $ramp_values \
        [expr {$reset_v + 0.3}] [expr {$reset_v + 1.0}] 0.01]
    lassign [measure::window $times $out $fall_start $down_end] ramp_times ramp_values
    dict set figures ctia_min_v [measure::linear_limit $ramp_times $ramp_values \
        [expr {$reset_v + 0.1}] [expr {$reset_v + 0.5}] 0.01]
    foreach name {cint ctia_square ctia_reset_v} {
        dict set ctia_parameters $name$suffix [dict get $figures $name]
    }
    if {$range == $gain} {
        foreach name {cint ctia_reset_v ctia_in_reset_v low_step high_step} {
            set $name [dict get $figures $name]
        }
        foreach name {ctia_in_reset_v ctia_max_v ctia_min_v} {
            dict set ctia_parameters $name [dict get $figures $name]
        }
    }
}

# followers' headroom and bow: both gates driven through their sampling and select switches, held
# on, by a slow ramp
# A DC sweep steps gmin at about half of its points in signoff's compatibility mode (107 s at tt
# against about 4 s for the ramp). The ramp's buses lag by a uniform 0.2 mV, which neither the bow
# nor the headroom sees.
set ramp_start 2e-6
set ramp_end 22e-6
set follower [start follower "
[model::supplies]
[model::static_control pd 0]
xbias vdda vss pd pd_b vbn vbp weicds_bias
.nodeset v(xbias.ncore)=1.0
[model::static_control r1 1]
[model::static_control s1 1]
[model::static_control sel_a 1]
[model::static_control r2 0]
[model::static_control s2 0]
[model::static_control sel_b 0]
[model::static_control pre 0]
vctia ctia_out vss pwl(0 0.2 $ramp_start 0.2 $ramp_end {vdd})
xcore vdda vss vbn ctia_out r1 r1_b s1 s1_b r2 r2_b s2 s2_b
+ sel_a sel_a_b sel_b sel_b_b pre pd_b bus_rst bus_sig weicds_core
[deck::amplifier_load]
.control
save v(xcore.gate_sig) v(bus_sig) v(xcore.gate_rst) v(bus_rst)
tran 10n $ramp_end 0 20n
wrdata [file join $folder follower.txt] v(xcore.gate_sig) v(bus_sig) v(xcore.gate_rst) v(bus_rst)
.endc"]

# one block run at a time beside the channel, to keep the bench at two ngspice runs
deck::finish $follower
set plan [model::read_plan $ctia_reset_v $low_step $high_step]
set read [start read "
[model::supplies]
[model::control pd {{0 0.1e-6}}]
xbias vdda vss pd pd_b vbn vbp weicds_bias
[model::read_sources $plan $slot $ctia_in_reset_v]
xcore vdda vss vbn ctia_out r1 r1_b s1 s1_b r2 r2_b s2 s2_b
+ sel_a sel_a_b sel_b sel_b_b pre pd_b bus_rst bus_sig weicds_core
[deck::amplifier_load]
.control
save v(vout) v(bus_rst) v(bus_sig) v(xcore.gate_rst) v(xcore.gate_sig) v($hold_sa)
tran 1n [model::read_stop $plan $slot] 0 1n
[model::read_measures $plan $slot $hold_sa]
wrdata [file join $folder read_buses.txt] v(bus_rst) v(bus_sig)
.endc"]
set read_text [deck::finish $read]
lassign [measure::columns [measure::read_columns [file join $folder follower.txt] 4]] \
    times gate bus gate_rst bus_rst
foreach name {gate bus gate_rst bus_rst} {
    lassign [measure::window $times [set $name] [expr {$ramp_start + 0.1e-6}] $ramp_end] window_times $name
}
set bus_max_v [measure::linear_limit $gate $bus [measure::value_at $gate $bus 0.4] \
    [measure::value_at $gate $bus 1.4] 0.01]

# each follower's bow over the gates that zero to full scale give in the read-path run
set gate_dark [measure::printed $read_text gates_[dict get $model::reads dark_a]]
set gate_full [expr {$gate_dark + $full_scale * $electron / $cint \
    * ([measure::printed $read_text gates_[dict get $model::reads high_a]] \
    - [measure::printed $read_text gates_[dict get $model::reads low_a]]) / ($high_step - $low_step)}]
set squares [dict create \
    sf_square_sig [lindex [model::quadratic_fit $gate $bus $gate_dark $gate_full] 2] \
    sf_square_rst [lindex [model::quadratic_fit $gate_rst $bus_rst $gate_dark $gate_full] 2]]

# parameters, each from a printed figure, so that a run that fails to give one fails the bench
set parameters [model::parameters $plan $read_text $vdd [file join $folder read_buses.txt] $slot $squares]
dict set parameters bus_max_v $bus_max_v
set parameters [dict merge $parameters $ctia_parameters]
set handle [open [file join $folder model_params.txt] w]
dict for {name value} $parameters {
    puts $handle [format "%s %.9g" $name $value]
}
close $handle

# the model with the sequencer on the same pixels
set charges_file [file join $folder charges.txt]
set handle [open $charges_file w]
puts $handle [join $charges \n]
close $handle
set image [file join $folder model.vvp]
model::build $root $image
if {[catch {exec vvp -n $image +model_params=[file join $folder model_params.txt] \
        +charges=$charges_file +frame_len=$frame_len +read_slot=$read_slot +gain=$gain} model_text]} {
    error "the model run failed: $model_text"
}
set model_reads [model::reads $model_text [llength $charges]]

set channel_text [deck::finish $channel]
set vddl [measure::printed $channel_text vddl_v]
set errors {}
set tags {}
set lines {}
for {set k 0} {$k < [llength $charges]} {incr k} {
    set transistors [measure::printed $channel_text read$k]
    lassign [lindex $model_reads $k] bank value model_range
    set tag_high [model::logic_level [measure::printed $channel_text range_high$k] $vddl]
    set tag_low [model::logic_level [measure::printed $channel_text range_low$k] $vddl]
    lappend tags $model_range [expr {2 * $tag_high + $tag_low}]
    lappend lines [model::lines_range [model::logic_level [measure::printed $channel_text unit_b$k] $vddl] \
        [model::logic_level [measure::printed $channel_text units_cd$k] $vddl]]
    set error_mv [expr {($value - $transistors) * 1e3}]
    lappend errors $error_mv
    puts [format "read%d_bank = %s" $k [expr {$bank ? "1" : "0"}]]
    puts [format "read%d_channel_v = %.6f" $k $transistors]
    puts [format "read%d_model_v = %.6f" $k $value]
    puts [format "read%d_error_mv = %.4f" $k $error_mv]
}
dict for {name value} $parameters {
    puts [format "%s = %.6g" $name $value]
}

# each judged level's worst error over its two banks, as a magnitude
set worst [model::worst_by_charge $charges $errors]
dict for {name electrons} $judged {
    if {![dict exists $worst $electrons]} {
        error "the channel run holds no pixel of $electrons electrons"
    }
    set figure [expr {$name eq "mid" ? "mid_error_mv" : "error_${name}_mv"}]
    puts [format "%s = %.4f" $figure [dict get $worst $electrons]]
}

# every read, of the model and of the channel, must carry the range that the gain code asks for,
# and the channel's range lines must hold it, or the two were compared at another range
set range_tag_errors [model::range_errors $tags $gain]
set range_line_errors [model::range_errors $lines $gain]
puts "gain_code = $gain"
puts "range_tag_errors = $range_tag_errors"
puts "range_line_errors = $range_line_errors"
if {$range_tag_errors > 0 || $range_line_errors > 0} {
    error "$range_tag_errors range tags and $range_line_errors range lines differ from range $gain"
}
