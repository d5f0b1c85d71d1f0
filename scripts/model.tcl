# weicds model bench: the read-path run's plan and the model's parameters from its figures
source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    # frames of the read-path run, 10 slots each, read in slot 0 of the next frame
    variable frame_len 10
    variable first_frame 3e-6
    variable edge 0.3e-9
    variable wake_pre 0.5e-6
}

# the gain ranges as the sequencer tags them: full scale in electrons, and the suffix that the
# range's CTIA parameters carry (the sequencer takes gain code 3 as range 2)
namespace eval model {
    variable ranges {
        0 {full_scale 1e6 suffix ""}
        1 {full_scale 5e5 suffix _x2}
        2 {full_scale 2.5e5 suffix _x4}
    }
}

proc model::range_value {range name} {
    variable ranges
    if {![dict exists $ranges $range]} {
        error "no range '$range': ranges are 0 (x1), 1 (x2) and 2 (x4)"
    }
    return [dict get $ranges $range $name]
}

proc model::full_scale {range} {
    return [range_value $range full_scale]
}

proc model::suffix {range} {
    return [range_value $range suffix]
}

# the CTIA's parameters at one range from its own run's figures, each named with the range's
# suffix, and the charges (electrons) of its low and high steps
# Its output drifts a little in the dark after reset (the reset switch's charge settling), so
# each charge's step is taken less the dark frame's.
proc model::ctia_parameters {text suffix low_electrons high_electrons} {
    set electron 1.602177e-19
    foreach name {in_reset_v dark_reset_v dark_signal_v low_reset_v low_signal_v high_reset_v high_signal_v} {
        set $name [measure::printed $text $name$suffix]
    }
    set dark [expr {$dark_signal_v - $dark_reset_v}]
    set low_step [expr {$low_signal_v - $low_reset_v}]
    set high_step [expr {$high_signal_v - $high_reset_v}]
    lassign [through_origin [expr {$low_electrons * $electron}] [expr {$low_step - $dark}] \
        [expr {$high_electrons * $electron}] [expr {$high_step - $dark}]] slope curve
    if {$slope <= 0} {
        error "the CTIA's steps$suffix do not rise with charge"
    }
    return [dict create cint [expr {1.0 / $slope}] ctia_square [expr {$curve / ($slope * $slope)}] \
        ctia_reset_v $low_reset_v ctia_in_reset_v $in_reset_v low_step $low_step high_step $high_step]
}

# a 1.8 V logic line's level in a channel run, 0 or 1, and never a level between the two
proc model::logic_level {value vddl} {
    if {![string is double -strict $value] || ![string is double -strict $vddl] || $value != $value || $vddl <= 0} {
        error "logic_level takes numbers, not '$value' and '$vddl'"
    }
    if {$value < 0.1 * $vddl} {
        return 0
    }
    if {$value > 0.9 * $vddl} {
        return 1
    }
    error "a logic line at $value V is neither low nor high with vddl at $vddl V"
}

# the range that the range lines select
proc model::lines_range {unit_b units_cd} {
    switch -- "$unit_b$units_cd" {
        11 { return 0 }
        10 { return 1 }
        00 { return 2 }
    }
    error "no range has unit_b $unit_b and units_cd $units_cd"
}

# how many of a list of ranges differ from the expected one
proc model::range_errors {ranges expected} {
    range_value $expected full_scale
    if {[llength $ranges] == 0} {
        error "range_errors needs at least one range"
    }
    set count 0
    foreach range $ranges {
        if {![string is integer -strict $range]} {
            error "range_errors takes range numbers, not '$range'"
        }
        if {$range != $expected} {
            incr count
        }
    }
    return $count
}

# each frame as {bank reset_level signal_level}: a zero pixel on each bank after wake-up, a second
# zero pixel on each, the low and the high step on each, a reset-side step on A at the high
# level, and a last frame in which that one is read
# The first read of each bank after wake-up lies 0.3 to 0.7 mV away from its second one in the
# read-path run at every corner, even with the wake count's pre. Five of the six judged pixels
# are later reads, so the offsets come from the second zero pixels.
namespace eval model {
    variable reads {
        dark_a 2 dark_b 3 low_a 4 low_b 5 high_a 6 high_b 7 reset_a 8
    }
}

proc model::read_plan {reset low high} {
    foreach value [list $reset $low $high] {
        if {![string is double -strict $value]} {
            error "read_plan takes numbers, not '$value'"
        }
    }
    if {$low <= 0 || $high <= $low} {
        error "read_plan needs steps with 0 < low < high, not $low and $high"
    }
    set low_level [expr {$reset + $low}]
    set high_level [expr {$reset + $high}]
    return [list \
        [list A $reset $reset] \
        [list B $reset $reset] \
        [list A $reset $reset] \
        [list B $reset $reset] \
        [list A $reset $low_level] \
        [list B $reset $low_level] \
        [list A $reset $high_level] \
        [list B $reset $high_level] \
        [list A $high_level $high_level] \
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

# a control held on or off, for the followers' ramp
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
# pre also runs for two slots early in the wake count, as the sequencer raises it there to pull
# the follower gates down from vdda before the first frame
# The signal level steps in the middle of slot 5, after rX opens and before sX closes.
proc model::read_sources {plan slot in_reset} {
    variable wake_pre
    set levels [list 0 $in_reset]
    set intervals [dict create r1 {} s1 {} r2 {} s2 {} pre {} sel_a {} sel_b {}]
    dict lappend intervals pre [list $wake_pre [expr {$wake_pre + 2 * $slot}]]
    set count [llength $plan]
    for {set frame 0} {$frame < $count} {incr frame} {
        lassign [lindex $plan $frame] bank reset signal
        set start [frame_start $frame $slot]
        set release [expr {$start + 2 * $slot}]
        set change [expr {$start + 5.5 * $slot}]
        lappend levels [expr {$start + 10e-9}] $in_reset $release $in_reset \
            [expr {$release + 10e-9}] $reset $change $reset [expr {$change + 5e-9}] $signal \
            [expr {$start + 10 * $slot}] $signal
        set index [expr {$bank eq "A" ? 1 : 2}]
        dict lappend intervals r$index [list [expr {$start + 3 * $slot}] [expr {$start + 5 * $slot}]]
        dict lappend intervals s$index [list [expr {$start + 6 * $slot}] [expr {$start + 9 * $slot}]]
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

# settling tails of the high step on A: three points each, equally spaced after the edge that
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

proc model::tail_frame {} {
    variable reads
    return [dict get $reads high_a]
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
    set frame [tail_frame]
    foreach {name node edge first spacing} $tails {
        if {$node eq "HOLD"} {
            set node $hold
        }
        if {$edge eq "sel"} {
            set at [expr {[frame_start [expr {$frame + 1}] $slot] + $slot}]
        } else {
            set at [expr {[frame_start $frame $slot] + 6 * $slot}]
        }
        for {set k 1} {$k <= 3} {incr k} {
            set t [expr {$at + $first + ($k - 1) * $spacing}]
            lappend lines "meas tran ${name}_$k find v($node) at=$t"
        }
    }
    return [join $lines \n]
}

# the read of the high step on A, from sel to the sample, in which the buses' settling is judged
proc model::bus_window {slot} {
    set start [expr {[frame_start [expr {[tail_frame] + 1}] $slot] + $slot}]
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

# least-squares quadratic y = c0 + c1 x + c2 x^2 over the points with x from low to high
proc model::quadratic_fit {xs ys low high} {
    if {[llength $xs] != [llength $ys]} {
        error "quadratic_fit needs equal lists"
    }
    set fit_x {}
    set fit_y {}
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y] || $x != $x || $y != $y} {
            error "quadratic_fit takes numbers, not '$x' and '$y'"
        }
        if {$x >= $low && $x <= $high} {
            lappend fit_x $x
            lappend fit_y $y
        }
    }
    set count [llength $fit_x]
    if {$count < 5} {
        error "quadratic_fit needs at least five points from $low to $high, found $count"
    }

    # centred and scaled, so that the normal equations stay well conditioned
    set centre [expr {($low + $high) / 2.0}]
    set half [expr {($high - $low) / 2.0}]
    foreach name {s0 s1 s2 s3 s4 t0 t1 t2} {
        set $name 0.0
    }
    foreach x $fit_x y $fit_y {
        set u [expr {($x - $centre) / $half}]
        set s0 [expr {$s0 + 1}]
        set s1 [expr {$s1 + $u}]
        set s2 [expr {$s2 + $u * $u}]
        set s3 [expr {$s3 + $u ** 3}]
        set s4 [expr {$s4 + $u ** 4}]
        set t0 [expr {$t0 + $y}]
        set t1 [expr {$t1 + $u * $y}]
        set t2 [expr {$t2 + $u * $u * $y}]
    }
    lassign [solve3 [list [list $s0 $s1 $s2] [list $s1 $s2 $s3] [list $s2 $s3 $s4]] [list $t0 $t1 $t2]] a0 a1 a2

    # back to x
    set c2 [expr {$a2 / ($half * $half)}]
    set c1 [expr {$a1 / $half - 2.0 * $c2 * $centre}]
    set c0 [expr {$a0 - $a1 * $centre / $half + $c2 * $centre * $centre}]
    return [list $c0 $c1 $c2]
}

# a 3 x 3 linear system by Cramer's rule
proc model::solve3 {matrix vector} {
    set det [determinant3 $matrix]
    if {abs($det) < 1e-12 * max(1.0, abs([lindex $matrix 0 0] * [lindex $matrix 1 1] * [lindex $matrix 2 2]))} {
        error "quadratic_fit: the points do not fix a quadratic"
    }
    set result {}
    foreach column {0 1 2} {
        set replaced $matrix
        foreach row {0 1 2} {
            lset replaced $row $column [lindex $vector $row]
        }
        lappend result [expr {[determinant3 $replaced] / $det}]
    }
    return $result
}

proc model::determinant3 {m} {
    lassign [lindex $m 0] a b c
    lassign [lindex $m 1] d e f
    lassign [lindex $m 2] g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# y = a x + b x^2 through the origin and two points, as {a b}
proc model::through_origin {x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is double -strict $value] || $value != $value} {
            error "through_origin takes numbers, not '$value'"
        }
    }
    set det [expr {$x1 * $x2 * ($x2 - $x1)}]
    if {$det == 0} {
        error "through_origin needs two different points away from the origin"
    }
    set a [expr {($y1 * $x2 * $x2 - $y2 * $x1 * $x1) / $det}]
    set b [expr {($y2 * $x1 - $y1 * $x2) / $det}]
    return [list $a $b]
}

# the model's parameters from the read-path run's figures and the followers' curvature
# (squares, a dict of sf_square_rst and sf_square_sig in 1/V from the followers' ramp)
# Levels are those that the CTIA would give, so the sampling switches' pedestals stay in the
# followers' shifts and each bank's output offset. Gains are chords from the low to the high
# step, and offsets come from the second zero pixels.
proc model::parameters {plan text vdd record slot squares} {
    variable tails
    variable reads
    foreach name {sf_square_rst sf_square_sig} {
        if {![dict exists $squares $name]} {
            error "no $name among the followers' curvatures"
        }
        set $name [dict get $squares $name]
    }
    dict for {read index} $reads {
        foreach name {vout busr buss gater gates} {
            set value($name,$read) [measure::printed $text ${name}_$index]
        }
    }
    set reset [lindex $plan 0 1]
    set low [expr {[lindex $plan [dict get $reads low_a] 2] - $reset}]
    set high [expr {[lindex $plan [dict get $reads high_a] 2] - $reset}]

    # Each bank shares its own signal charge with the gate line, so that the small difference
    # of gain between the banks, which the drawn core's wiring gives, stays in the model.
    set share_sig_a [expr {($value(gates,high_a) - $value(gates,low_a)) / ($high - $low)}]
    set share_sig_b [expr {($value(gates,high_b) - $value(gates,low_b)) / ($high - $low)}]
    set share_rst [expr {($value(gater,reset_a) - $value(gater,high_a)) / $high}]

    # followers on the model's gates, share times level, with the ramp's curvature
    set gate_low [expr {$share_sig_a * ($reset + $low)}]
    set gate_high [expr {$share_sig_a * ($reset + $high)}]
    set sf_gain_sig [expr {($value(buss,high_a) - $value(buss,low_a) \
        - $sf_square_sig * ($gate_high ** 2 - $gate_low ** 2)) / ($gate_high - $gate_low)}]
    set gate_dark [expr {$share_sig_a * $reset}]
    set sf_shift_sig [expr {$value(buss,dark_a) - $sf_gain_sig * $gate_dark - $sf_square_sig * $gate_dark ** 2}]
    set gate_low [expr {$share_rst * $reset}]
    set gate_high [expr {$share_rst * ($reset + $high)}]
    set sf_gain_rst [expr {($value(busr,reset_a) - $value(busr,high_a) \
        - $sf_square_rst * ($gate_high ** 2 - $gate_low ** 2)) / ($gate_high - $gate_low)}]
    set sf_shift_rst [expr {$value(busr,dark_a) - $sf_gain_rst * $gate_low - $sf_square_rst * $gate_low ** 2}]

    # The reset bus moves a little with the signal bus (0.3 mV from the low to the high step at
    # tt), which the model's reset follower does not carry, so the amplifier's gain is taken
    # against the signal bus alone to keep the model's swing.
    set amp_gain [expr {($value(vout,low_a) - $value(vout,high_a)) / ($value(buss,high_a) - $value(buss,low_a))}]
    set vref_out 2.0
    set offset_a [expr {$value(vout,dark_a) - $vref_out - $amp_gain * ($value(busr,dark_a) - $value(buss,dark_a))}]
    set gate_b [expr {$share_sig_b * $reset}]
    set signal_b [expr {$sf_shift_sig + $sf_gain_sig * $gate_b + $sf_square_sig * $gate_b ** 2}]
    set offset_b [expr {$value(vout,dark_b) - $vref_out - $amp_gain * ($value(busr,dark_a) - $signal_b)}]

    set result [dict create vdda $vdd vref_out $vref_out \
        share_rst $share_rst share_sig_a $share_sig_a share_sig_b $share_sig_b \
        sf_gain_rst $sf_gain_rst sf_gain_sig $sf_gain_sig \
        sf_shift_rst $sf_shift_rst sf_shift_sig $sf_shift_sig \
        sf_square_rst $sf_square_rst sf_square_sig $sf_square_sig \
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

# the worst model error of each charge, from the reads' charges and errors in order, as a dict
proc model::worst_by_charge {charges errors} {
    if {[llength $charges] != [llength $errors] || [llength $charges] == 0} {
        error "worst_by_charge needs equal lists of charges and errors"
    }
    set worst [dict create]
    foreach charge $charges error $errors {
        if {![string is double -strict $charge] || ![string is double -strict $error] || $error != $error} {
            error "worst_by_charge takes numbers, not '$charge' and '$error'"
        }
        set size [expr {abs($error)}]
        if {![dict exists $worst $charge] || $size > [dict get $worst $charge]} {
            dict set worst $charge $size
        }
    }
    return $worst
}

# the model run's reads as {bank vout range}, in order
proc model::reads {text count} {
    set reads {}
    foreach line [regexp -all -inline -line {^read .*$} $text] {
        if {![regexp {^read (\d+) ([01]) (\S+) ([0-3])$} $line -> index bank value range] \
                || $index != [llength $reads] || ![string is double -strict $value]} {
            error "model run: unreadable read line '$line'"
        }
        lappend reads [list $bank $value $range]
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
# limits at a range, from a dict of the model's parameters
proc model::charge_limits {parameters {range 0}} {
    set electron 1.602177e-19
    set suffix [suffix $range]
    foreach name {cint ctia_reset_v ctia_max_v ctia_square bus_max_v sf_shift_sig sf_gain_sig sf_square_sig
            share_sig_a share_sig_b} {
        set key [expr {$name in {cint ctia_reset_v ctia_square} ? "$name$suffix" : $name}]
        if {![dict exists $parameters $key]} {
            error "no $key among the model's parameters"
        }
        set $name [dict get $parameters $key]
    }
    set swing [small_root $ctia_square 1.0 [expr {$ctia_reset_v - $ctia_max_v}]]
    set ctia [expr {$swing * $cint / $electron}]
    set gate [small_root $sf_square_sig $sf_gain_sig [expr {$sf_shift_sig - $bus_max_v}]]
    set level [expr {$gate / max($share_sig_a, $share_sig_b) - $ctia_reset_v}]
    set follower [expr {[small_root $ctia_square 1.0 [expr {-$level}]] * $cint / $electron}]
    return [list $ctia $follower]
}

# the root of a x^2 + b x + c = 0 that a small a bends away from -c/b
proc model::small_root {a b c} {
    if {$b == 0} {
        error "small_root needs a linear term"
    }
    set discriminant [expr {$b * $b - 4.0 * $a * $c}]
    if {$discriminant < 0} {
        error "no real root of $a x^2 + $b x + $c"
    }
    return [expr {-2.0 * $c / ($b + ($b < 0 ? -1 : 1) * sqrt($discriminant))}]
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
