# weicds measurements on simulated records

namespace eval measure {}

# a whole text file
proc measure::read_text {path} {
    if {![file readable $path]} {
        error "no file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# the first value that a log prints as "name = number"
proc measure::printed {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no $name in the log"
    }
    return $value
}

# wrdata file: one row a time point, pairs of columns (time value) per vector; lines that start
# with # are comments
proc measure::read_columns {path count} {
    if {![file readable $path]} {
        error "no record at $path"
    }
    set text [read_text $path]
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $count} {
            error "$path: expected [expr {2 * $count}] columns, got [llength $words]: $line"
        }
        set row {}
        foreach word $words {
            if {![string is double -strict $word]} {
                error "$path: not a number: $word"
            }
            lappend row [expr {double($word)}]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two points"
    }
    return $rows
}

# rows of read_columns as lists: the times, then each vector's values
proc measure::columns {rows} {
    set count [expr {[llength [lindex $rows 0]] / 2}]
    set result [lrepeat [expr {$count + 1}] {}]
    foreach row $rows {
        lset result 0 end+1 [lindex $row 0]
        for {set k 0} {$k < $count} {incr k} {
            lset result [expr {$k + 1}] end+1 [lindex $row [expr {2 * $k + 1}]]
        }
    }
    return $result
}

# settling time after a step
# The final value is the mean of the last tenth of the record. The result is the last time the
# waveform lies outside final +- tolerance, less the step time. A waveform still outside the band
# in that last tenth has not settled in the record, so that is an error, never a short time.
proc measure::settle_time {times values step tolerance} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 10} {
        error "settle_time needs equal lists of at least 10 points"
    }
    set end [lindex $times end]
    if {$step >= $end} {
        error "the step at $step lies outside the record"
    }
    set window [expr {$end - 0.1 * ($end - $step)}]
    set sum 0.0
    set number 0
    foreach t $times v $values {
        if {$t >= $window} {
            set sum [expr {$sum + $v}]
            incr number
        }
    }
    set final [expr {$sum / $number}]
    set last $step
    foreach t $times v $values {
        if {$t >= $step && abs($v - $final) > $tolerance} {
            set last $t
        }
    }
    if {$last >= $window} {
        error "not settled within $tolerance of $final before the end of the record"
    }
    return [expr {$last - $step}]
}

# least-squares line through (x, y)
proc measure::line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 3 || $n != [llength $ys]} {
        error "line_fit needs equal lists of at least three points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det == 0} {
        error "line_fit needs two different x values"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $det}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    return [list $slope $offset]
}

# INL in percent of full scale over the points whose swing lies from low to high of full scale
# swing is the output's distance from its dark level, so the channel's falling output counts up
proc measure::inl {charges swings full_scale low high} {
    set xs {}
    set ys {}
    foreach q $charges s $swings {
        if {$s >= $low * $full_scale && $s <= $high * $full_scale} {
            lappend xs $q
            lappend ys $s
        }
    }
    if {[llength $xs] < 3} {
        error "fewer than three points lie from [expr {$low * 100}]% to [expr {$high * 100}]% of full scale"
    }
    lassign [line_fit $xs $ys] slope offset
    set worst 0.0
    foreach x $xs y $ys {
        set error [expr {abs($y - ($slope * $x + $offset))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [list [expr {100.0 * $worst / $full_scale}] $slope [llength $xs]]
}

# integral of a one-sided noise density against a weight
# Each interval takes the density at its middle and the exact integral of the weight over the
# interval, which the command prefix weight returns for the arguments f1 f2.
proc measure::weighted_integral {freqs density weight} {
    if {[llength $freqs] != [llength $density] || [llength $freqs] < 2} {
        error "a noise integral needs equal lists of at least two points"
    }
    set total 0.0
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set f1 [lindex $freqs [expr {$i - 1}]]
        set f2 [lindex $freqs $i]
        if {$f2 <= $f1} {
            error "frequencies must rise"
        }
        set s [expr {0.5 * ([lindex $density [expr {$i - 1}]] + [lindex $density $i])}]
        set total [expr {$total + $s * [{*}$weight $f1 $f2]}]
    }
    return $total
}

proc measure::flat_weight {f1 f2} {
    return [expr {$f2 - $f1}]
}

# 2 - 2 cos(2 pi f T) integrated exactly, so a coarse logarithmic grid does not alias the ripple
proc measure::cds_weight {interval f1 f2} {
    if {$interval <= 0} {
        return 0.0
    }
    set pi [expr {acos(-1)}]
    return [expr {2.0 * ($f2 - $f1) - (sin(2 * $pi * $f2 * $interval) - sin(2 * $pi * $f1 * $interval)) / ($pi * $interval)}]
}

# variance of the difference of two samples T apart
proc measure::cds_variance {freqs density interval} {
    return [weighted_integral $freqs $density [list measure::cds_weight $interval]]
}

# variance of one sample
proc measure::sample_variance {freqs density} {
    return [weighted_integral $freqs $density measure::flat_weight]
}

# a SPICE value with an optional scale suffix (1.5e-14, 15f, 2.2p), in base units
proc measure::spice_value {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnumk])[a-z]*$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "not a value: $text"
    }
    return [expr {$number * $scale([string tolower $suffix])}]
}

# Capacitors of an extracted cell that touch any of the given nets, as {node node farads}.
# Every net asked for must carry wiring, because an extraction that lost a net would
# otherwise read as a light one.
proc measure::wiring_capacitors {text cell nets} {
    set found {}
    set touched {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        }
        if {!$inside || ![regexp -nocase {^c} $line]} {
            continue
        }
        if {[llength $line] < 4} {
            error "short capacitor line: $line"
        }
        lassign $line - first second value
        if {[lsearch -exact $nets $first] < 0 && [lsearch -exact $nets $second] < 0} {
            continue
        }
        lappend found [list $first $second [spice_value $value]]
        lappend touched $first $second
    }
    if {!$inside} {
        error "no subcircuit $cell in the netlist"
    }
    foreach net $nets {
        if {[lsearch -exact $touched $net] < 0} {
            error "no wiring on $net in $cell"
        }
    }
    return $found
}

# a noise record must begin at the frequency its sweep asked for
proc measure::check_start {first start} {
    if {![string is double -strict $first] || ![string is double -strict $start] || $start <= 0} {
        error "no start frequency to check: $first against $start"
    }
    if {abs($first / $start - 1) > 1e-3} {
        error "the record starts at $first Hz, not at $start Hz"
    }
}

# variance under a sweep's start, from a density that rises as 1/f below it down to low
proc measure::flicker_below {start density low} {
    foreach value [list $start $density $low] {
        if {![string is double -strict $value]} {
            error "flicker_below needs numbers: $value"
        }
    }
    if {$density < 0 || $low <= 0 || $low >= $start} {
        error "flicker_below needs a density of at least 0 and 0 < low < start"
    }
    return [expr {$density * $start * log($start / $low)}]
}

# the same 1/f extrapolation under the CDS weight, from 0 Hz to the start
# 2 - 2 cos(2 pi f T) never exceeds (2 pi f T)^2, so the result bounds the variance from above.
proc measure::cds_below {start density interval} {
    foreach value [list $start $density $interval] {
        if {![string is double -strict $value]} {
            error "cds_below needs numbers: $value"
        }
    }
    if {$density < 0 || $start <= 0 || $interval <= 0} {
        error "cds_below needs a density of at least 0, a start and an interval above 0"
    }
    set pi [expr {acos(-1)}]
    return [expr {$density * $start * (2 * $pi * $interval * $start) ** 2 / 2}]
}

# kT/C terms of the switches that open before the output sample
# phases: a list of {switch capacitance opens share}, with opens the time the switch opens and
# share the factor from that capacitor to the output sample (0 where CDS cancels it)
proc measure::ktc_terms {phases sample kelvin} {
    set boltzmann 1.380649e-23
    set terms {}
    foreach phase $phases {
        if {[llength $phase] != 4} {
            error "a phase is {switch capacitance opens share}: $phase"
        }
        lassign $phase name capacitance opens share
        if {![string is double -strict $capacitance] || $capacitance <= 0} {
            error "phase $name has no capacitance"
        }
        if {$opens < $sample} {
            lappend terms $name [expr {$share * $share * $boltzmann * $kelvin / $capacitance}]
        }
    }
    return $terms
}

# output-side noise of the read path, split into {followers amplifier select} variances at the
# CTIA output
# read and amplifier are rms totals at vout from their own runs, select the rms totals of each
# select switch's resistor in the read run, gain the read path's gain from the CTIA output.
# The followers are what the read run holds beyond the amplifier and the switches.
proc measure::read_terms {read amplifier select gain} {
    foreach value [concat [list $read $amplifier $gain] $select] {
        if {![string is double -strict $value] || !($value >= 0)} {
            error "a noise total or gain is not a number of at least 0: $value"
        }
    }
    if {$gain == 0} {
        error "the read path's gain is zero"
    }
    set read_var [expr {($read / $gain) ** 2}]
    set amp_var [expr {($amplifier / $gain) ** 2}]
    set select_var 0.0
    foreach value $select {
        set select_var [expr {$select_var + ($value / $gain) ** 2}]
    }
    set follower_var [expr {$read_var - $amp_var - $select_var}]
    if {$follower_var < 0} {
        error "the read path holds less noise than its amplifier and select switches alone"
    }
    return [list $follower_var $amp_var $select_var]
}

# times at which a waveform falls through a threshold, by linear interpolation
proc measure::falling_edges {times values threshold} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "falling_edges needs equal lists of at least two points"
    }
    set edges {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$previous_v > $threshold && $v <= $threshold} {
            lappend edges [expr {$previous_t + ($t - $previous_t) * ($previous_v - $threshold) / ($previous_v - $v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $edges
}

# a waveform's value at time t, by linear interpolation
proc measure::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the record"
    }
    set index 0
    set count [llength $times]
    while {$index < $count - 1 && [lindex $times [expr {$index + 1}]] < $t} {
        incr index
    }
    set t1 [lindex $times $index]
    set t2 [lindex $times [expr {$index + 1}]]
    set v1 [lindex $values $index]
    set v2 [lindex $values [expr {$index + 1}]]
    if {$t2 == $t1} {
        return $v1
    }
    return [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
}

# integral of a waveform from one time to another, trapezoidal
proc measure::integral {times values from to} {
    if {$to < $from} {
        error "integral from $from to $to runs backwards"
    }
    set total 0.0
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne ""} {
            set left [expr {max($previous_t, $from)}]
            set right [expr {min($t, $to)}]
            if {$right > $left} {
                set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
                set v_left [expr {$previous_v + $slope * ($left - $previous_t)}]
                set v_right [expr {$previous_v + $slope * ($right - $previous_t)}]
                set total [expr {$total + 0.5 * ($v_left + $v_right) * ($right - $left)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $total
}

# the switches of one pixel's life, as {switch capacitance opens share}, and its output sample
# Times are in slots from the start of the frame in which the pixel integrates: rst opens at the
# end of slot 1, the reset sample at the end of slot 4, the signal sample at the end of slot
# frame_len-2, pre in the middle of the read slot of the next frame and sel half a slot after the
# sample, which ends valid's slot. rst's kT/C lies in both samples and cancels; pre's reaches the
# hold capacitor through the charge sharing.
proc measure::read_phases {frame_len read_slot cint hold gate sharing} {
    set read [expr {$frame_len + $read_slot}]
    set sample [expr {$read + 3}]
    set phases [list \
        [list rst $cint 2 0.0] \
        [list r_sample $hold 5 1.0] \
        [list s_sample $hold [expr {$frame_len - 1}] 1.0] \
        [list pre_rst $gate [expr {$read + 0.5}] [expr {1 - $sharing}]] \
        [list pre_sig $gate [expr {$read + 0.5}] [expr {1 - $sharing}]] \
        [list sel_rst $gate [expr {$read + 3.5}] 1.0] \
        [list sel_sig $gate [expr {$read + 3.5}] 1.0]]
    return [list $phases $sample]
}

# time constant and final value of a first-order tail, from three samples spaced equally in time
# Each difference is the one before times exp(-spacing/tau), so their ratio gives tau and the
# geometric sum of what is left gives the final value.
proc measure::exponential_tail {v1 v2 v3 spacing} {
    foreach value [list $v1 $v2 $v3 $spacing] {
        if {![string is double -strict $value] || $value != $value} {
            error "exponential_tail takes numbers, not '$value'"
        }
    }
    if {$spacing <= 0} {
        error "exponential_tail needs a positive spacing"
    }
    set first [expr {$v2 - $v1}]
    set second [expr {$v3 - $v2}]
    if {$first == 0 || $second / $first <= 0 || $second / $first >= 1} {
        error "not a settling tail: steps $first and $second"
    }
    set ratio [expr {$second / $first}]
    set tau [expr {-$spacing / log($ratio)}]
    set final [expr {$v3 + $second * $ratio / (1 - $ratio)}]
    return [list $tau $final]
}

# where a waveform leaves its straight line: the line is fitted to the points whose values lie
# from low to high, and the result is the last value, walking on from the fitted points in
# record order, that stays within tolerance of it
proc measure::linear_limit {xs ys low high tolerance} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 3} {
        error "linear_limit needs equal lists of at least three points"
    }
    set fit_x {}
    set fit_y {}
    set last -1
    set index 0
    foreach x $xs y $ys {
        if {$y >= $low && $y <= $high} {
            lappend fit_x $x
            lappend fit_y $y
            set last $index
        }
        incr index
    }
    if {[llength $fit_x] < 3} {
        error "fewer than three points lie from $low to $high"
    }
    lassign [line_fit $fit_x $fit_y] slope offset
    set limit [lindex $ys $last]
    foreach x [lrange $xs [expr {$last + 1}] end] y [lrange $ys [expr {$last + 1}] end] {
        if {abs($y - ($slope * $x + $offset)) > $tolerance} {
            return $limit
        }
        set limit $y
    }
    error "the record ends within $tolerance of its line, so its limit lies beyond it"
}

# mean and sample variance of a list of numbers
proc measure::mean_variance {values} {
    set count [llength $values]
    if {$count < 2} {
        error "mean_variance needs at least two values"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "mean_variance takes numbers, not '$value'"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {$squares / ($count - 1)}]]
}

# the part of a record from one time to another, as {times values}
proc measure::window {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "window needs equal lists"
    }
    set window_times {}
    set window_values {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend window_times $t
            lappend window_values $v
        }
    }
    if {[llength $window_times] == 0} {
        error "no point of the record lies from $from to $to"
    }
    return [list $window_times $window_values]
}

# wrdata file of one vector after an .ac run: one row a frequency, (frequency real imaginary)
proc measure::read_phasors {path} {
    if {![file readable $path]} {
        error "no record at $path"
    }
    set rows {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            error "$path: expected 3 columns, got [llength $words]: $line"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "$path: not a number: $word"
            }
        }
        lappend rows [lmap word $words {expr {double($word)}}]
    }
    if {[llength $rows] == 0} {
        error "$path holds no frequency"
    }
    return $rows
}

proc measure::magnitude {phasor} {
    lassign $phasor real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# electrons per mV of supply ripple on a dark pixel of the long frame
# hold is the supply's transfer to a hold capacitor while it samples, output its transfer to
# vout while the pixel is read, and read_gain the gain from a held sample to vout. The reset and
# signal samples and the read lie hundreds of microseconds apart, so each takes the ripple at
# any phase: the worst pixel adds the magnitudes, the hold's twice.
proc measure::ripple_electrons {hold output read_gain cint} {
    if {$read_gain <= 0 || $cint <= 0} {
        error "ripple_electrons needs a positive read gain and Cint, got $read_gain and $cint"
    }
    set volts [expr {2 * [magnitude $hold] + [magnitude $output] / $read_gain}]
    return [expr {$volts * 1e-3 * $cint / 1.602177e-19}]
}

# the largest value from low to high, with its frequency
proc measure::band_worst {freqs values low high} {
    if {[llength $freqs] != [llength $values]} {
        error "band_worst needs equal lists"
    }
    set worst {}
    foreach f $freqs value $values {
        if {$f < $low || $f > $high} continue
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $f $value]
        }
    }
    if {$worst eq ""} {
        error "no frequency lies from $low to $high"
    }
    return $worst
}

# for each output sample, the latest signal sample before it and the latest reset sample before
# that, as {t_reset t_signal t_out}
proc measure::pixel_samples {reset_edges signal_edges out_edges} {
    set pixels {}
    foreach t_out $out_edges {
        set t_signal ""
        foreach t $signal_edges {
            if {$t < $t_out && ($t_signal eq "" || $t > $t_signal)} {
                set t_signal $t
            }
        }
        set t_reset ""
        foreach t $reset_edges {
            if {$t_signal ne "" && $t < $t_signal && ($t_reset eq "" || $t > $t_reset)} {
                set t_reset $t
            }
        }
        if {$t_reset eq ""} {
            error "the output sample at $t_out has no reset and signal sample before it"
        }
        lappend pixels [list $t_reset $t_signal $t_out]
    }
    return $pixels
}

# the solution of the square system matrix x = vector, by Gaussian elimination with pivoting
proc measure::solve {matrix vector} {
    set size [llength $vector]
    if {[llength $matrix] != $size} {
        error "solve needs as many rows as unknowns"
    }
    set rows {}
    foreach row $matrix value $vector {
        if {[llength $row] != $size} {
            error "solve needs a square matrix"
        }
        lappend rows [lmap x [concat $row [list $value]] {expr {double($x)}}]
    }
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set r [expr {$column + 1}]} {$r < $size} {incr r} {
            if {abs([lindex $rows $r $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $r
            }
        }
        if {abs([lindex $rows $pivot $column]) <= 1e-12 * $scale} {
            error "the system is singular"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set r 0} {$r < $size} {incr r} {
            if {$r == $column} continue
            set factor [expr {[lindex $rows $r $column] / [lindex $rows $column $column]}]
            set updated {}
            foreach a [lindex $rows $r] b [lindex $rows $column] {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset rows $r $updated
        }
    }
    set result {}
    for {set r 0} {$r < $size} {incr r} {
        lappend result [expr {[lindex $rows $r end] / [lindex $rows $r $r]}]
    }
    return $result
}

# a dark pixel's level against a sine ripple amplitude * sin(2 pi frequency t) on the supply
# Each pixel is {t_reset t_signal t_out}, and its level is its bank's dark level plus
# amplitude * Im(w exp(j 2 pi frequency t_reset)), where the complex w gathers every effect of
# the ripple in the pixel's life, each at its own delay from the reset sample. The delays must
# be the same for every pixel. The result is {w_re w_im signal_delay out_delay residual_pct},
# the residual being the largest misfit as % of amplitude |w|.
proc measure::fit_ripple {pixels values banks frequency amplitude} {
    set count [llength $pixels]
    if {[llength $values] != $count || [llength $banks] != $count} {
        error "fit_ripple needs a value and a bank for every pixel"
    }
    if {$count < 5 || [llength [lsort -unique $banks]] != 2} {
        error "fit_ripple needs at least five pixels from two banks"
    }
    set w [expr {2 * acos(-1) * $frequency}]
    lassign [lindex $pixels 0] t_reset t_signal t_out
    set signal_delay [expr {$t_signal - $t_reset}]
    set out_delay [expr {$t_out - $t_reset}]
    set bank_names [lsort -unique $banks]
    set normal [lrepeat 4 [lrepeat 4 0.0]]
    set right [lrepeat 4 0.0]
    set basis {}
    foreach pixel $pixels value $values bank $banks {
        lassign $pixel t_reset t_signal t_out
        if {abs($t_signal - $t_reset - $signal_delay) > 1e-9 || abs($t_out - $t_reset - $out_delay) > 1e-9} {
            error "the pixels' sample delays differ"
        }
        set first [expr {$bank eq [lindex $bank_names 0] ? 1.0 : 0.0}]
        set row [list $first [expr {1.0 - $first}] [expr {$amplitude * sin($w * $t_reset)}] \
            [expr {$amplitude * cos($w * $t_reset)}]]
        lappend basis $row
        for {set i 0} {$i < 4} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $row $i] * $value}]
            for {set k 0} {$k < 4} {incr k} {
                lset normal $i $k [expr {[lindex $normal $i $k] + [lindex $row $i] * [lindex $row $k]}]
            }
        }
    }
    lassign [solve $normal $right] dark_first dark_second w_re w_im
    set size [expr {$amplitude * hypot($w_re, $w_im)}]
    if {$size == 0} {
        error "the ripple left no trace on the pixels"
    }
    set worst 0.0
    foreach row $basis value $values {
        lassign $row a b c d
        set fitted [expr {$a * $dark_first + $b * $dark_second + $c * $w_re + $d * $w_im}]
        set worst [expr {max($worst, abs($value - $fitted))}]
    }
    return [list $w_re $w_im $signal_delay $out_delay [expr {100.0 * $worst / $size}]]
}

# the ripple's share at the reset sample, the signal sample and the read, from three fits whose
# delays differ: each w is a_reset + a_signal exp(j w signal_delay) + a_out exp(j w out_delay)
# The result is three complex shares {re im}.
proc measure::separate_instants {frequency fits} {
    if {[llength $fits] != 3} {
        error "separate_instants needs three fits"
    }
    set w [expr {2 * acos(-1) * $frequency}]
    set matrix {}
    set vector {}
    foreach fit $fits {
        lassign $fit w_re w_im signal_delay out_delay
        set terms [list 1.0 0.0 [expr {cos($w * $signal_delay)}] [expr {sin($w * $signal_delay)}] \
            [expr {cos($w * $out_delay)}] [expr {sin($w * $out_delay)}]]
        set real_row {}
        set imaginary_row {}
        foreach {x y} $terms {
            lappend real_row $x [expr {-$y}]
            lappend imaginary_row $y $x
        }
        lappend matrix $real_row $imaginary_row
        lappend vector $w_re $w_im
    }
    set shares {}
    foreach {re im} [solve $matrix $vector] {
        lappend shares [list $re $im]
    }
    return $shares
}

# Gain ranges from one run of reads, one a frame. frames holds {code fraction} rows (gain code,
# charge as a fraction of that range's full scale) and reads the output of each frame's pixel.
# Bank A takes the even frames, and a pixel's reference is always a dark pixel of its own bank.
# Each charged pixel gives its range's gain against the last pixel of its bank, which must be dark
# at the same code. A pixel whose bank's last pixel had another code, or held a charge at the
# same code, is judged against its steady twin: the nearest dark pixel of the same bank and code
# whose own last pixel was dark at that code.
proc measure::range_figures {frames reads} {
    set count [llength $frames]
    if {$count < 3 || [llength $reads] != $count} {
        error "range figures need one read a frame, $count frames and [llength $reads] reads"
    }
    foreach row $frames value $reads {
        if {[llength $row] != 2 || [lindex $row 0] ni {0 1 2}
                || ![string is double -strict [lindex $row 1]] || ![string is double -strict $value]} {
            error "range figures: garbled frame \"$row\" or read \"$value\""
        }
    }
    set steady {}
    for {set k 2} {$k < $count} {incr k} {
        lassign [lindex $frames $k] code fraction
        lassign [lindex $frames [expr {$k - 2}]] last_code last_fraction
        if {$fraction == 0 && $last_fraction == 0 && $code == $last_code} {
            lappend steady $k
        }
    }

    set gains {}
    set change 0.0
    set bright 0.0
    set changes 0
    set brights 0
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $frames $k] code fraction
        if {$k < 2} {
            if {$fraction > 0} {
                error "range figures: the charge of frame $k has no dark pixel before it"
            }
            continue
        }
        lassign [lindex $frames [expr {$k - 2}]] last_code last_fraction
        if {$fraction > 0} {
            if {$last_code != $code || $last_fraction > 0} {
                error "range figures: the charge of frame $k has no dark pixel at its code before it"
            }
            set electrons [expr {$fraction * 1e6 / (1 << $code)}]
            set gain [expr {([lindex $reads [expr {$k - 2}]] - [lindex $reads $k]) / $electrons * 1e6}]
            if {[dict exists $gains $code]} {
                error "range figures: two charges at code $code"
            }
            dict set gains $code $gain
            continue
        }
        if {$last_code == $code && $last_fraction == 0} {
            continue
        }
        set twin {}
        foreach j $steady {
            if {($j - $k) % 2 == 0 && [lindex $frames $j 0] == $code
                    && ($twin eq {} || abs($j - $k) < abs($twin - $k))} {
                set twin $j
            }
        }
        if {$twin eq {}} {
            error "range figures: frame $k has no steady pixel of its bank at code $code"
        }
        set lag [expr {([lindex $reads $k] - [lindex $reads $twin]) * 1e3}]
        if {$last_code != $code} {
            incr changes
            if {abs($lag) > abs($change)} {
                set change $lag
            }
        } else {
            incr brights
            if {abs($lag) > abs($bright)} {
                set bright $lag
            }
        }
    }
    foreach code {0 1 2} {
        if {![dict exists $gains $code]} {
            error "range figures: no charge at code $code"
        }
    }
    if {$changes == 0 || $brights == 0} {
        error "range figures: the frames hold no range change or no dark pixel after a bright one"
    }
    set x1 [dict get $gains 0]
    return [dict create gain_x1_uv_per_e $x1 gain_x2_uv_per_e [dict get $gains 1] \
        gain_x4_uv_per_e [dict get $gains 2] \
        ratio_x2_error_pct [expr {([dict get $gains 1] / $x1 / 2.0 - 1) * 100}] \
        ratio_x4_error_pct [expr {([dict get $gains 2] / $x1 / 4.0 - 1) * 100}] \
        change_mv $change changes $changes lag_bright_mv $bright]
}

# A dark shift read at several gains, split into a part fixed in volts and a charge: the least-squares
# line shift = volts + electrons * gain, with shifts in mV and gains in uV/e-. Returns {mV e-}.
proc measure::shift_split {gains shifts} {
    set count [llength $gains]
    if {$count < 2 || [llength $shifts] != $count} {
        error "a shift split needs two or more gains and one shift each"
    }
    foreach value [concat $gains $shifts] {
        if {![string is double -strict $value]} {
            error "a shift split takes numbers, not '$value'"
        }
    }
    set mean_gain [expr {[tcl::mathop::+ {*}$gains] / double($count)}]
    set mean_shift [expr {[tcl::mathop::+ {*}$shifts] / double($count)}]
    set spread 0.0
    set product 0.0
    foreach gain $gains shift $shifts {
        set spread [expr {$spread + ($gain - $mean_gain) ** 2}]
        set product [expr {$product + ($gain - $mean_gain) * ($shift - $mean_shift)}]
    }
    if {$spread == 0} {
        error "a shift split needs at least two different gains"
    }
    set slope [expr {$product / $spread}]
    return [list [expr {$mean_shift - $slope * $mean_gain}] [expr {$slope * 1e3}]]
}
