# weicds model bench: the read-path run's plan and the model's parameters from its figures
source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    # frames of the read-path run, 10 slots each, read in slot 0 of the next frame
    variable frame_len 10
    variable first_frame 3e-6
    variable edge 0.3e-9
}

# each frame as {bank reset_level signal_level}: a zero pixel on each bank, a mid-scale step on
# each, a reset-side step on A, and a last frame in which that one is read
proc model::read_plan {reset step} {
    foreach value [list $reset $step] {
        if {![string is double -strict $value]} {
            error "read_plan takes numbers, not '$value'"
        }
    }
    set mid [expr {$reset + $step}]
    return [list \
        [list A $reset $reset] \
        [list B $reset $reset] \
        [list A $reset $mid] \
        [list B $reset $mid] \
        [list A $mid $mid] \
        [list B $reset $reset]]
}

proc model::frame_start {frame slot} {
    variable frame_len
    variable first_frame
    return [expr {$first_frame + $frame * $frame_len * $slot}]
}

# a control as the sequencer drives it: 1.8 V pulses with 0.3 ns edges into a kit buffer and
# inverter, then a level shifter
proc model::control {name intervals} {
    variable edge
    set points {0 0}
    foreach interval $intervals {
        lassign $interval from to
        if {$from <= 0} {
            set points [list 0 {{vddl}}]
        } else {
            lappend points $from 0 [expr {$from + $edge}] {{vddl}}
        }
        lappend points $to {{vddl}} [expr {$to + $edge}] 0
    }
    return "v$name ${name}_in vss pwl([join $points])
x${name}_line ${name}_in $name ${name}_b vdda vddl vss model_line"
}

# a control held on or off, for a DC sweep
proc model::static_control {name on} {
    return "v$name ${name}_in vss [expr {$on ? "{vddl}" : 0}]
x${name}_line ${name}_in $name ${name}_b vdda vddl vss model_line"
}

# supplies and the control line's subcircuit, for every block run
proc model::supplies {} {
    return "vvss vss 0 0
vvdda vdda vss {vdd}
vvddl vddl vss {vddl}
[line]"
}

# the channel's control line, kept here so that the blocks run as the channel drives them
proc model::line {} {
    return ".subckt model_line in out out_b vdda vddl vss
xbuffer in vss vss vddl vddl low sky130_fd_sc_hd__buf_2
xinverter in vss vss vddl vddl low_b sky130_fd_sc_hd__inv_2
xshift vddl vdda vss low low_b out out_b weicds_ls
.ends model_line"
}

# the CTIA's levels from a 10 Ohm source and the sequencer's controls, slot by slot
# Sampling edges fall on slot boundaries and pre on mid slots, as the sequencer makes them. The
# CTIA's output sits at its in-reset level in slots 0 and 1, as in the channel, because its step
# at the reset switch's release couples into the follower gate that is being read.
proc model::read_sources {plan slot in_reset} {
    set levels [list 0 $in_reset]
    set intervals [dict create r1 {} s1 {} r2 {} s2 {} pre {} sel_a {} sel_b {}]
    set count [llength $plan]
    for {set frame 0} {$frame < $count} {incr frame} {
        lassign [lindex $plan $frame] bank reset signal
        set start [frame_start $frame $slot]
        set release [expr {$start + 2 * $slot}]
        set change [expr {$start + 6 * $slot}]
        lappend levels [expr {$start + 10e-9}] $in_reset $release $in_reset \
            [expr {$release + 10e-9}] $reset $change $reset [expr {$change + 5e-9}] $signal \
            [expr {$start + 10 * $slot}] $signal
        set index [expr {$bank eq "A" ? 1 : 2}]
        dict lappend intervals r$index [list [expr {$start + 3 * $slot}] [expr {$start + 5 * $slot}]]
        dict lappend intervals s$index [list [expr {$start + 7 * $slot}] [expr {$start + 9 * $slot}]]
        if {$frame > 0} {
            set read [expr {[lindex $plan [expr {$frame - 1}] 0] eq "A" ? "sel_a" : "sel_b"}]
            dict lappend intervals pre [list [expr {$start - 0.5 * $slot}] [expr {$start + 0.5 * $slot}]]
            dict lappend intervals $read [list [expr {$start + $slot}] [expr {$start + 3.5 * $slot}]]
        }
    }
    set lines [list "vctia ctia_src vss pwl([join $levels])" "rctia ctia_src ctia_out 10"]
    dict for {name list} $intervals {
        lappend lines [control $name $list]
    }
    return [join $lines \n]
}

proc model::read_stop {plan slot} {
    return [expr {[frame_start [expr {[llength $plan] - 1}] $slot] + 4 * $slot}]
}

# settling tails of frame 2's pixel: three points each, equally spaced after the edge that
# starts them (sel of its read, or s1 of its signal sample)
# The buses settle in two parts, a fast step and a slow tail of a few tens of uV while the
# amplifier's input legs settle, so their time constants come from the 1 mV settling time of
# the whole record instead.
namespace eval model {
    variable tails {
        tau_out_ns vout sel 150e-9 50e-9
        tau_sample_ns HOLD s1 20e-9 20e-9
    }
}

# the figures of each read at its sample, the end of valid's slot, and the tails
proc model::read_measures {plan slot hold} {
    variable tails
    set lines {}
    for {set frame 1} {$frame < [llength $plan]} {incr frame} {
        set sample [expr {[frame_start $frame $slot] + 3 * $slot}]
        set read [expr {$frame - 1}]
        foreach {name vector} {vout v(vout) busr v(bus_rst) buss v(bus_sig) gater v(xcore.gate_rst) gates v(xcore.gate_sig)} {
            lappend lines "meas tran ${name}_$read find $vector at=$sample"
        }
    }
    foreach {name node edge first spacing} $tails {
        if {$node eq "HOLD"} {
            set node $hold
        }
        if {$edge eq "sel"} {
            set at [expr {[frame_start 3 $slot] + $slot}]
        } else {
            set at [expr {[frame_start 2 $slot] + 7 * $slot}]
        }
        for {set k 1} {$k <= 3} {incr k} {
            set t [expr {$at + $first + ($k - 1) * $spacing}]
            lappend lines "meas tran ${name}_$k find v($node) at=$t"
        }
    }
    return [join $lines \n]
}

# frame 2's read, from sel to the sample, in which the buses' settling is judged
proc model::bus_window {slot} {
    set start [expr {[frame_start 3 $slot] + $slot}]
    return [list $start [expr {$start + 2 * $slot}]]
}

# a bus's time constant: the first-order one that settles its step within 1 mV in the same time
proc model::bus_tau {times values start} {
    set settle [measure::settle_time $times $values $start 1e-3]
    set step [expr {abs([lindex $values end] - [lindex $values 0])}]
    if {$step <= 2e-3} {
        error "a bus step of [expr {$step * 1e3}] mV is too small for a time constant"
    }
    return [expr {$settle / log($step / 1e-3)}]
}

# the model's parameters from the read-path run's figures
# Levels are those that the CTIA would give, so the sampling switches' pedestals stay in the
# followers' shifts and each bank's output offset.
proc model::parameters {plan text vdd record slot} {
    variable tails
    foreach read {0 1 2 3 4} {
        foreach name {vout busr buss gater gates} {
            set value($name,$read) [measure::printed $text ${name}_$read]
        }
    }
    set reset [lindex $plan 0 1]
    set step [expr {[lindex $plan 2 2] - [lindex $plan 0 2]}]

    # reads 0 and 1 are zero pixels on A and B, 2 and 3 a signal step on each, and 4 the reset
    # side's step on A
    # Each bank shares its own signal charge with the gate line, so that the small difference
    # of gain between the banks, which the drawn core's wiring gives, stays in the model.
    set share_sig_a [expr {($value(gates,2) - $value(gates,0)) / $step}]
    set share_sig_b [expr {($value(gates,3) - $value(gates,1)) / $step}]
    set share_rst [expr {($value(gater,4) - $value(gater,2)) / $step}]
    set sf_gain_sig [expr {($value(buss,2) - $value(buss,0)) / ($value(gates,2) - $value(gates,0))}]
    set sf_gain_rst [expr {($value(busr,4) - $value(busr,2)) / ($value(gater,4) - $value(gater,2))}]
    set sf_shift_sig [expr {$value(buss,0) - $sf_gain_sig * $share_sig_a * $reset}]
    set sf_shift_rst [expr {$value(busr,0) - $sf_gain_rst * $share_rst * $reset}]
    set difference0 [expr {$value(busr,0) - $value(buss,0)}]
    set amp_gain [expr {($value(vout,2) - $value(vout,0)) / (($value(busr,2) - $value(buss,2)) - $difference0)}]
    set vref_out 2.0
    set offset_a [expr {$value(vout,0) - $vref_out - $amp_gain * $difference0}]
    set signal_b [expr {$sf_shift_sig + $sf_gain_sig * $share_sig_b * $reset}]
    set offset_b [expr {$value(vout,1) - $vref_out - $amp_gain * ($value(busr,0) - $signal_b)}]

    set result [dict create vdda $vdd vref_out $vref_out \
        share_rst $share_rst share_sig_a $share_sig_a share_sig_b $share_sig_b \
        sf_gain_rst $sf_gain_rst sf_gain_sig $sf_gain_sig \
        sf_shift_rst $sf_shift_rst sf_shift_sig $sf_shift_sig \
        amp_gain $amp_gain offset_a_v $offset_a offset_b_v $offset_b]

    foreach {name node edge first spacing} $tails {
        set points {}
        foreach k {1 2 3} {
            lappend points [measure::printed $text ${name}_$k]
        }
        lassign [measure::exponential_tail {*}$points $spacing] tau
        dict set result $name [expr {$tau * 1e9}]
    }

    lassign [bus_window $slot] from to
    lassign [measure::columns [measure::read_columns $record 2]] times bus_rst bus_sig
    foreach name {bus_rst bus_sig} {
        lassign [measure::window $times [set $name] $from $to] window_times window_values
        dict set result tau_${name}_ns [expr {[bus_tau $window_times $window_values $from] * 1e9}]
    }
    return $result
}

# the model run's reads as {bank vout}, in order
proc model::reads {text count} {
    set reads {}
    foreach {line index bank value} [regexp -all -inline -line {^read (\d+) ([01]) (\S+)$} $text] {
        if {$index != [llength $reads] || ![string is double -strict $value]} {
            error "model run: unreadable read line '$line'"
        }
        lappend reads [list $bank $value]
    }
    if {[llength $reads] != $count} {
        error "model run: [llength $reads] reads, expected $count"
    }
    return $reads
}

# temporal noise of reads {bank vout} of one light level: each bank's variance about its own
# mean, averaged over the two banks, so that their offset difference stays out of it
proc model::temporal_noise {reads} {
    set values(0) {}
    set values(1) {}
    foreach read $reads {
        lassign $read bank value
        if {$bank ni {0 1}} {
            error "a read of bank '$bank'"
        }
        lappend values($bank) $value
    }
    lassign [measure::mean_variance $values(0)] mean_a variance_a
    lassign [measure::mean_variance $values(1)] mean_b variance_b
    return [list [expr {($mean_a + $mean_b) / 2}] [expr {($variance_a + $variance_b) / 2}]]
}

# charges (electrons) at which the CTIA's output and the signal follower's bus reach their swing
# limits, from a dict of the model's parameters
proc model::charge_limits {parameters} {
    set electron 1.602177e-19
    foreach name {cint ctia_reset_v ctia_max_v bus_max_v sf_shift_sig sf_gain_sig share_sig_a share_sig_b} {
        if {![dict exists $parameters $name]} {
            error "no $name among the model's parameters"
        }
        set $name [dict get $parameters $name]
    }
    set ctia [expr {($ctia_max_v - $ctia_reset_v) * $cint / $electron}]
    set gate [expr {($bus_max_v - $sf_shift_sig) / $sf_gain_sig}]
    set follower [expr {($gate / max($share_sig_a, $share_sig_b) - $ctia_reset_v) * $cint / $electron}]
    return [list $ctia $follower]
}

# a model parameter file as a dict
proc model::read_parameters {path} {
    set result [dict create]
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: unreadable line '$line'"
        }
        dict set result [lindex $line 0] [lindex $line 1]
    }
    return $result
}

# the model with its runner and the sequencer, built into an Icarus image
proc model::build {root image} {
    if {[catch {exec iverilog -g2012 -o $image [file join $root model weicds_model_run.sv] \
            [file join $root model weicds_model.sv] [file join $root rtl weicds_seq.sv]} message]} {
        error "iverilog failed on the model: $message"
    }
}
