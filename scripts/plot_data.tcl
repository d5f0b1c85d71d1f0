# datasheet plots: reading the benches' runs and handing columns to gnuplot
source [file join [file dirname [info script]] measure.tcl]

namespace eval plots {
    variable electron 1.602177e-19
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# the one corner folder of a bench in a signoff sim output folder, as {folder corner}
proc plots::run_folder {out bench} {
    set folders [glob -nocomplain -types d -directory [file join $out spec $bench] *]
    if {[llength $folders] != 1} {
        error "expected one corner of $bench in $out, found [llength $folders]"
    }
    set folder [lindex $folders 0]
    return [list $folder [file tail $folder]]
}

# every "name = number" line of a log whose name matches pattern, as a dict
proc plots::printed_matching {text pattern} {
    set values [dict create]
    foreach {- name value} [regexp -all -line -inline {^(\w+)\s*=\s*(\S+)} $text] {
        if {[string match $pattern $name]} {
            if {![string is double -strict $value]} {
                error "$name is not a number: $value"
            }
            dict set values $name $value
        }
    }
    return $values
}

# the reads of the inl record as {electrons vout}, one for each valid pulse
# Same rule as the bench's own post-processing: each read samples vout at the end of valid, and
# its charge is the photocurrent integrated since the read before.
proc plots::inl_points {rows count} {
    variable electron
    lassign [measure::columns $rows] times vout valid - - current
    set reads [measure::falling_edges $times $valid 0.9]
    if {[llength $reads] < $count} {
        error "expected $count reads, found [llength $reads]"
    }
    set points {}
    set from [lindex $times 0]
    foreach t [lrange $reads 0 [expr {$count - 1}]] {
        set charge [expr {abs([measure::integral $times $current $from $t])}]
        lappend points [list [expr {$charge / $electron}] [measure::value_at $times $vout $t]]
        set from $t
    }
    if {[lindex $points 0 0] > 10} {
        error "the first read is not dark: [lindex $points 0 0] e-"
    }
    return $points
}

# deviation of each read from the straight line through the reads from low to high of full
# scale, as {electrons percent}
# vout falls with light, so the swing is counted down from the dark read.
proc plots::inl_deviations {points full_scale low high} {
    set dark [lindex $points 0 1]
    set xs {}
    set ys {}
    foreach point $points {
        lassign $point q v
        set swing [expr {$dark - $v}]
        if {$swing >= $low * $full_scale && $swing <= $high * $full_scale} {
            lappend xs $q
            lappend ys $swing
        }
    }
    if {[llength $xs] < 3} {
        error "fewer than three reads lie from [expr {$low * 100}]% to [expr {$high * 100}]% of full scale"
    }
    lassign [measure::line_fit $xs $ys] slope offset
    set deviations {}
    foreach x $xs y $ys {
        lappend deviations [list $x [expr {100.0 * ($y - ($slope * $x + $offset)) / $full_scale}]]
    }
    return $deviations
}

# distance to the final value after a step, as {ns volts}, up to span seconds after it
# The final value is the mean of the last tenth of the span, as the settling measurement takes it.
proc plots::settle_error {times values step span} {
    set end [expr {$step + $span}]
    if {$step < [lindex $times 0] || $end > [lindex $times end]} {
        error "the step at $step and its span lie outside the record"
    }
    set window [expr {$end - 0.1 * $span}]
    set sum 0.0
    set number 0
    foreach t $times v $values {
        if {$t >= $window && $t <= $end} {
            set sum [expr {$sum + $v}]
            incr number
        }
    }
    if {$number == 0} {
        error "no points in the last tenth of the span after $step"
    }
    set final [expr {$sum / $number}]
    set errors {}
    foreach t $times v $values {
        if {$t >= $step && $t <= $end} {
            lappend errors [list [expr {1e9 * ($t - $step)}] [expr {abs($v - $final)}]]
        }
    }
    return $errors
}

# the noise bench's terms as {label uV}, in the order of the chart
# Terms that CDS cancels or that fall after the output sample print 0 and are left out. The
# root-sum of the terms must give the printed total, to catch a term added to the bench but
# missing here.
proc plots::noise_terms {text} {
    set printed [printed_matching $text noise_*_uv]
    set labels {
        noise_ctia_uv           "CTIA, from 100 Hz"
        noise_ctia_rail_uv      "CTIA, range gate rail"
        noise_ctia_below_uv     "CTIA, below 100 Hz (bound)"
        noise_ktc_r_sample_uv   "kT/C, reset sample"
        noise_ktc_s_sample_uv   "kT/C, signal sample"
        noise_ktc_pre_rst_uv    "kT/C, precharge, reset gate"
        noise_ktc_pre_sig_uv    "kT/C, precharge, signal gate"
        noise_followers_uv      "followers and buses"
        noise_select_uv         "select switches"
        noise_diffamp_uv        "difference amplifier, from 0.1 Hz"
        noise_read_below_uv     "read path 1/f, 1 mHz to 0.1 Hz"
    }
    set counted {noise_ktc_rst_uv noise_ktc_sel_rst_uv noise_ktc_sel_sig_uv noise_diffamp_below_uv noise_total_uv}
    dict for {name value} $printed {
        if {![dict exists $labels $name] && $name ni $counted} {
            error "the noise bench prints a term this chart does not know: $name"
        }
    }
    foreach name {noise_ktc_rst_uv noise_ktc_sel_rst_uv noise_ktc_sel_sig_uv} {
        if {[dict exists $printed $name] && [dict get $printed $name] != 0} {
            error "$name is no longer zero, so the chart must show it"
        }
    }
    if {![dict exists $printed noise_total_uv]} {
        error "no noise_total_uv in the log"
    }
    set terms {}
    set sum 0.0
    dict for {name label} $labels {
        if {![dict exists $printed $name]} {
            error "no $name in the log"
        }
        set value [dict get $printed $name]
        set sum [expr {$sum + $value ** 2}]
        if {$value > 0} {
            lappend terms [list $label $value]
        }
    }
    set total [dict get $printed noise_total_uv]
    if {abs(sqrt($sum) - $total) > 0.005 * $total + 0.01} {
        error [format "the terms add up to %.2f uV, the bench prints %.2f uV" [expr {sqrt($sum)}] $total]
    }
    return [list $terms $total]
}

# the wake bench's reads: release time, and {seconds volts} of each of the six reads
# The log gives the first read's time from release, so the release time follows from t1.
proc plots::wake_reads {text} {
    set printed [dict create]
    foreach name {t1 t2 t3 t4 t5 t6 v1 v2 v3 v4 v5 v6 first_valid_us wake_us first_error_mv} {
        dict set printed $name [measure::printed $text $name]
    }
    set release [expr {[dict get $printed t1] - 1e-6 * [dict get $printed first_valid_us]}]
    set reads {}
    foreach k {1 2 3 4 5 6} {
        lappend reads [list [dict get $printed t$k] [dict get $printed v$k]]
    }
    return [list $release $reads [dict get $printed wake_us] [dict get $printed first_error_mv]]
}

# blocks of rows into a whitespace table, two blank lines after each so gnuplot finds it by index
proc plots::write_table {path blocks} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    foreach rows $blocks {
        foreach row $rows {
            puts $handle [join $row " "]
        }
        puts $handle "\n"
    }
    close $handle
}

# draws a PNG from one of plot/*.gp with gnuplot variables set from a dict, numbers unquoted
proc plots::draw {script png variables} {
    variable root
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    set arguments {}
    dict for {name value} [dict merge $variables [dict create output [file normalize $png]]] {
        if {[string is double -strict $value]} {
            lappend arguments -e "$name = $value"
        } else {
            lappend arguments -e "$name = \"[string map {\" \\\"} $value]\""
        }
    }
    file mkdir [file dirname $png]
    set messages [exec gnuplot {*}$arguments [file join $root plot $script] 2>@1]
    if {$messages ne ""} {
        puts $messages
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
}

# folder for the tables handed to gnuplot
proc plots::data_folder {name} {
    variable root
    return [file join $root build plots data $name]
}

# what a bench run simulated for the core, from the cells.spice of its folder
proc plots::core_source {cells} {
    set text [measure::read_text $cells]
    if {[regexp -line {^\* weicds_core, extracted by Magic$} $text]} {
        return "extracted core"
    }
    if {[regexp -nocase -line {^\.subckt\s+weicds_core\s} $text]} {
        return "schematic"
    }
    error "no weicds_core in $cells"
}

# rows whose first column lies at least spacing after the row kept before, and the last row
# The simulator's time steps are uneven, so a fixed grid would drop edges.
proc plots::thin {rows spacing} {
    if {[llength $rows] == 0} {
        return {}
    }
    set kept [list [lindex $rows 0]]
    set last [lindex $rows 0 0]
    foreach row [lrange $rows 1 end-1] {
        if {[lindex $row 0] - $last >= $spacing} {
            lappend kept $row
            set last [lindex $row 0]
        }
    }
    if {[llength $rows] > 1} {
        lappend kept [lindex $rows end]
    }
    return $kept
}
