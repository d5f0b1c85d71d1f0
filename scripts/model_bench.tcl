# weicds model bench: block runs at 20% and 80% of full scale give the real-number model its
# parameters at this corner, then the model and the transistor channel read the same pixels at
# 25%, 50% and 90%
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] model.tcl]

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

# calibration levels and judged levels, in electrons (full scale is a million)
# The calibration levels must stay clear of the judged ones, so that no row agrees by construction.
set low_electrons 2e5
set high_electrons 8e5
set judged [dict create mid 5e5 25 2.5e5 90 9e5]
set electron 1.602177e-19
set slot [expr {1.0 / 6e6}]

# ngspice in the background, read when its log is wanted
proc start {name body} {
    global folder cells
    return [deck::start $name [deck::write $folder $name "weicds model bench" $cells $body]]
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
    lappend pulses "xq$frame pix_q vss model_charge start=$start current=$current"
}
set channel [start channel ".param frame_len=$frame_len read_slot=$read_slot gain=0
$channel_text
vclk clk_src vss pulse(0 {vddl} 0 1n 1n {slot/2 - 1n} {slot})
vpd pd_src vss pwl(0 {vddl} 100n {vddl} 101n 0)
.subckt model_charge pix vss start=0 current=0
ipulse pix vss pwl(0 0 {start} 0 {start+5n} {current} {start+250n} {current} {start+255n} 0)
.ends model_charge
vq pix pix_q 0
[join $pulses \n]
.csparam tstop={t_frame0 + [expr {[llength $charges] + 1}]*frame_len*slot + (read_slot + 4)*slot}
.control
save v(vout) v(valid)
tran 1n \$&tstop
[join [lmap k [lsearch -all $charges *] {format "meas tran read%d find v(vout) when v(valid)=0.9 fall=%d" $k [expr {$k + 1}]}] \n]
print [join [lmap k [lsearch -all $charges *] {format read%d $k}]]
.endc"]

# CTIA alone, in 10-slot frames as the sequencer runs it: a dark frame, the low and the high
# charge, then its swing up and down
# Its output drifts a little in the dark after reset (the reset switch's charge settling), so
# each charge's step is taken less the dark frame's.
set frame0 [expr {3e-6 - 2 * $slot}]
proc ctia_time {frame slots} {
    global frame0 slot
    return [expr {$frame0 + (10 * $frame + $slots) * $slot}]
}
set currents {}
foreach frame {1 2} electrons [list $low_electrons $high_electrons] {
    set start [expr {[ctia_time $frame 5] + 20e-9}]
    set current [expr {$electrons * $electron / 250e-9}]
    lappend currents $start 0 [expr {$start + 5e-9}] $current [expr {$start + 250e-9}] $current \
        [expr {$start + 255e-9}] 0
}
set swing_start [expr {[ctia_time 3 2] + 0.1e-6}]
set up_end [expr {$swing_start + 4.95e-6}]
set down_start [expr {$up_end + 0.5e-6}]
set down_end [expr {$down_start + 4.5e-6}]
set ctia [start ctia "
[model::supplies]
[model::control pd {{0 0.1e-6}}]
xbias vdda vss pd pd_b vbn vbp weicds_bias
vref ref vss 0.4
rref ref vref_ctia 1k
[model::control rst [list [list 0 [ctia_time 0 2]] [list [ctia_time 1 0] [ctia_time 1 2]] \
    [list [ctia_time 2 0] [ctia_time 2 2]] [list [ctia_time 3 0] [ctia_time 3 2]] \
    [list [expr {$up_end + 0.1e-6}] [expr {$up_end + 0.4e-6}]]]]
xctia vdda vss vbn vbp pix vref_ctia rst vdda vdda out weicds_ctia
cpd pix vss 0.2p
* the bank's sampling path and one hold capacitor, as the CTIA sees it while a sample is taken
cwo out vss 20f
xrs out sample vss sky130_fd_pr__res_high_po w=0.69 l=24
[deck::hold_capacitor sample]
ipd pix vss pwl(0 0 [join $currents]
+ $swing_start 0 [expr {$swing_start + 10e-9}] 0.5u $up_end 0.5u [expr {$up_end + 10e-9}] 0
+ $down_start 0 [expr {$down_start + 10e-9}] -0.2u $down_end -0.2u)
.control
save v(out)
tran 2n [expr {$down_end + 0.1e-6}]
meas tran in_reset_v find v(out) at=[ctia_time 1 1.5]
meas tran dark_reset_v find v(out) at=[ctia_time 0 5]
meas tran dark_signal_v find v(out) at=[ctia_time 0 9]
meas tran low_reset_v find v(out) at=[ctia_time 1 5]
meas tran low_signal_v find v(out) at=[ctia_time 1 9]
meas tran high_reset_v find v(out) at=[ctia_time 2 5]
meas tran high_signal_v find v(out) at=[ctia_time 2 9]
meas tran max_v max v(out) from=$swing_start to=$up_end
meas tran min_v min v(out) from=$down_start to=$down_end
print in_reset_v dark_reset_v dark_signal_v low_reset_v low_signal_v high_reset_v high_signal_v max_v min_v
wrdata [file join $folder ctia_out.txt] v(out)
.endc"]

# Cint and the CTIA's compression from the two steps
set ctia_text [deck::finish $ctia]
set ctia_reset_v [measure::printed $ctia_text low_reset_v]
set dark_v [expr {[measure::printed $ctia_text dark_signal_v] - [measure::printed $ctia_text dark_reset_v]}]
foreach level {low high} {
    set ${level}_step [expr {[measure::printed $ctia_text ${level}_signal_v] \
        - [measure::printed $ctia_text ${level}_reset_v]}]
}
lassign [model::through_origin [expr {$low_electrons * $electron}] [expr {$low_step - $dark_v}] \
    [expr {$high_electrons * $electron}] [expr {$high_step - $dark_v}]] slope curve
set cint [expr {1.0 / $slope}]
set ctia_square [expr {$curve / ($slope * $slope)}]
set ctia_in_reset_v [measure::printed $ctia_text in_reset_v]

# swing limits, where the ramps leave their lines by 1% of full scale
lassign [measure::columns [measure::read_columns [file join $folder ctia_out.txt] 1]] times out
lassign [measure::window $times $out $swing_start $up_end] ramp_times ramp_values
set ctia_max_v [measure::linear_limit $ramp_times $ramp_values \
    [expr {$ctia_reset_v + 0.1}] [expr {$ctia_reset_v + 0.8}] 0.01]
lassign [measure::window $times $out $down_start $down_end] ramp_times ramp_values
set ctia_min_v [measure::linear_limit $ramp_times $ramp_values \
    [expr {$ctia_reset_v - 0.05}] [expr {$ctia_reset_v - 0.01}] 0.01]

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
deck::finish $follower
lassign [measure::columns [measure::read_columns [file join $folder follower.txt] 4]] \
    times gate bus gate_rst bus_rst
foreach name {gate bus gate_rst bus_rst} {
    lassign [measure::window $times [set $name] [expr {$ramp_start + 0.1e-6}] $ramp_end] window_times $name
}
set bus_max_v [measure::linear_limit $gate $bus [measure::value_at $gate $bus 0.4] \
    [measure::value_at $gate $bus 1.4] 0.01]

# each follower's bow over the gates that zero to full scale give in the read-path run
set gate_dark [measure::printed $read_text gates_[dict get $model::reads dark_a]]
set gate_full [expr {$gate_dark + 1e6 * $electron / $cint \
    * ([measure::printed $read_text gates_[dict get $model::reads high_a]] \
    - [measure::printed $read_text gates_[dict get $model::reads low_a]]) / ($high_step - $low_step)}]
set squares [dict create \
    sf_square_sig [lindex [model::quadratic_fit $gate $bus $gate_dark $gate_full] 2] \
    sf_square_rst [lindex [model::quadratic_fit $gate_rst $bus_rst $gate_dark $gate_full] 2]]

# parameters, each from a printed figure, so that a run that fails to give one fails the bench
set parameters [model::parameters $plan $read_text $vdd [file join $folder read_buses.txt] $slot $squares]
dict set parameters cint $cint
dict set parameters ctia_square $ctia_square
dict set parameters bus_max_v $bus_max_v
dict set parameters ctia_reset_v $ctia_reset_v
dict set parameters ctia_in_reset_v $ctia_in_reset_v
dict set parameters ctia_max_v $ctia_max_v
dict set parameters ctia_min_v $ctia_min_v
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
        +charges=$charges_file +frame_len=$frame_len +read_slot=$read_slot} model_text]} {
    error "the model run failed: $model_text"
}
set model_reads [model::reads $model_text [llength $charges]]

set channel_text [deck::finish $channel]
set errors {}
for {set k 0} {$k < [llength $charges]} {incr k} {
    set transistors [measure::printed $channel_text read$k]
    lassign [lindex $model_reads $k] bank value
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
