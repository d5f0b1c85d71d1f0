# weicds model records: the transfer curve and INL at 1% steps from 0 to 120% of full scale at
# each corner and range, and a photon transfer curve at tt, from the model with the parameters of
# each corner's model bench runs
# usage: tclsh model_records.tcl transfer OUTPUT CORNER RANGE PARAMS [CORNER RANGE PARAMS ...]
#        tclsh model_records.tcl ptc OUTPUT PARAMS NOISE_LOG
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] model.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build model_records]
file mkdir $folder
set electron 1.602177e-19
set top_percent 120

# one model run over a list of charges (electrons), its reads as {bank vout}
proc run_model {name charges params args} {
    global root folder
    set charges_file [file join $folder $name.charges]
    set handle [open $charges_file w]
    puts $handle [join $charges \n]
    close $handle
    set image [file join $folder model.vvp]
    if {![file exists $image]} {
        model::build $root $image
    }
    if {![file readable $params]} {
        error "no model parameters at $params: run the model bench at that corner first"
    }
    if {[catch {exec vvp -n $image +model_params=$params +charges=$charges_file {*}$args} text]} {
        error "the model run $name failed: $text"
    }
    return [model::reads $text [llength $charges]]
}

# each column is one corner at one range, with the parameter file of the model bench run that
# gives it and that run's command
proc transfer {output columns} {
    global electron top_percent
    set percents {}
    for {set k 0} {$k <= $top_percent} {incr k} {
        lappend percents $k
    }
    set summary {}
    set bows {}
    set names {}
    set runs {}
    foreach {corner range params} $columns {
        set name $corner[lindex {_x1 _x2 _x4} $range]
        set full_scale [model::full_scale $range]
        set suffix [model::suffix $range]
        set charges {}
        foreach percent $percents {
            lappend charges [expr {$percent * $full_scale / 100.0}]
        }
        set reads [run_model transfer_$name $charges $params +gain=$range]
        set outputs {}
        foreach read $reads {
            lassign $read bank value tag
            if {$tag != $range} {
                error "the model run $name read a pixel tagged with range $tag"
            }
            lappend outputs $value
        }
        set dark [lindex $outputs 0]
        set swings {}
        foreach value $outputs {
            lappend swings [expr {$dark - $value}]
        }
        lassign [measure::inl $charges $swings 1.0 0.02 0.95] inl slope count
        set column($name) $outputs
        lappend names $name

        # charges at which the CTIA and the signal follower reach their swing limits
        set parameters [model::read_parameters $params]
        lassign [model::charge_limits $parameters $range] ctia_limit follower_limit
        set run [params_run $params]
        if {$run ni $runs} {
            lappend runs $run
        }
        lappend summary [format "| %s | x%d | %s | %.4f | %.4f | %.2f | %.2f | %.1f |" $corner [expr {1 << $range}] \
            $run [expr {$slope * 1e6}] $inl [expr {$ctia_limit / $full_scale}] [expr {$follower_limit / $full_scale}] \
            [expr {[dict get $parameters cint$suffix] * 1e15}]]

        # each square term's bow over zero to full scale, at mid-scale, at its own output
        foreach key [list ctia_square$suffix sf_square_sig share_sig_a] {
            if {![dict exists $parameters $key]} {
                error "$params holds no $key"
            }
        }
        set square [dict get $parameters ctia_square$suffix]
        set full [expr {$full_scale * $electron / [dict get $parameters cint$suffix]}]
        set gate [expr {[dict get $parameters share_sig_a] * $full}]
        lappend bows [format "| %s | x%d | %.5f | %.3f | %.5f | %.3f |" $corner [expr {1 << $range}] \
            $square [expr {-$square * $full * $full / 4 * 1e3}] \
            [dict get $parameters sf_square_sig] [expr {-[dict get $parameters sf_square_sig] * $gate * $gate / 4 * 1e3}]]
    }
    set handle [open $output w]
    puts $handle "# Model transfer curve and INL at 1% steps"
    puts $handle ""
    puts $handle "Written by `make model-records` (scripts/model_records.tcl) from the real-number model. Do not edit."
    puts $handle ""
    puts $handle "Each row takes the model's parameters from the model bench run named in it, at its corner:"
    puts $handle ""
    foreach run $runs {
        puts $handle "- $run: `[run_command $run]`"
    }
    puts $handle ""
    puts $handle "Both benches run the CTIA alone at every range, so each parameter file holds the Cint, reset"
    puts $handle "level and square term of x1, x2 and x4. The read path's parameters come from the bench's own"
    puts $handle "range, so x1 and x2 use the read path at x1's levels and x4 at its own. These are model figures."
    puts $handle "Each pixel is one 10-slot frame's charge at that range, read in slot 0 of the next frame, at 1%"
    puts $handle "steps from 0 to $top_percent% of the range's full scale (1,000,000, 500,000 and 250,000 electrons at"
    puts $handle "x1, x2 and x4). The model has no output limit of the difference amplifier, so the curve stops"
    puts $handle "there. INL is over the points from 2% to 95% of 1.0 V of output. Pixels alternate between banks"
    puts $handle "A and B, so the INL holds the banks' offset difference as well. The limits are the charges, in"
    puts $handle "full scales of the range, at which the CTIA's output and the signal follower's bus reach the"
    puts $handle "swing limits of the model's parameters."
    puts $handle ""
    puts $handle "| Corner | Range | Parameters from | Gain (uV/e-) | INL (%) | CTIA limit (full scale) | Follower limit (full scale) | Cint (fF) |"
    puts $handle "|---|---|---|---|---|---|---|---|"
    puts $handle [join $summary \n]
    puts $handle ""
    puts $handle "## Curvature"
    puts $handle ""
    puts $handle "The model bends in two places, each by a square term that the model bench takes from a block"
    puts $handle "run on the kit. The CTIA's output step for a charge of v times Cint is v + ctia_square v^2, with"
    puts $handle "Cint and ctia_square of each range through the CTIA's steps at 20% and 80% of that range's full"
    puts $handle "scale in its own run. The signal follower's bus is a quadratic of its gate, whose square term"
    puts $handle "sf_square_sig is a least-squares fit to a slow ramp of the followers' gates through their"
    puts $handle "switches, from the read-path run's zero-pixel gate to its full-scale gate. Every gain is a chord"
    puts $handle "between the read-path run's pixels at 20% and 80% of full scale, and no parameter is taken at"
    puts $handle "the 25%, 50% or 90% pixels on which the model bench judges the model. The sharing of each bank"
    puts $handle "and the difference amplifier stay linear in the model. The bow is the square term's departure"
    puts $handle "from the straight line through zero and full scale at mid-scale, at the CTIA's output and at"
    puts $handle "the signal bus."
    puts $handle ""
    puts $handle "| Corner | Range | ctia_square (1/V) | CTIA bow (mV) | sf_square_sig (1/V) | Follower bow (mV) |"
    puts $handle "|---|---|---|---|---|---|"
    puts $handle [join $bows \n]
    puts $handle ""
    puts $handle "Output (V) against the charge in % of the range's full scale:"
    puts $handle ""
    puts $handle "```"
    puts $handle [string trimright [format "%-8s %s" percent [join [lmap name $names {format %-11s $name}] ""]]]
    foreach percent $percents index [lsearch -all $percents *] {
        set row [format "%-8d" $percent]
        foreach name $names {
            append row [format "%-11.5f" [lindex $column($name) $index]]
        }
        puts $handle [string trimright $row]
    }
    puts $handle "```"
    close $handle
}

# the bench and corner of a model bench run's parameter file, .../spec/BENCH/CORNER/model_params.txt
proc params_run {params} {
    set parts [file split $params]
    if {[llength $parts] < 4 || [lindex $parts end] ne "model_params.txt" || [lindex $parts end-3] ne "spec"} {
        error "$params is not a model bench run's parameter file"
    }
    return "[lindex $parts end-2] at [lindex $parts end-1]"
}

proc run_command {run} {
    lassign $run bench - corner
    return "signoff sim signoff/weicds.toml $bench --corner $corner"
}

proc ptc {output params noise_log} {
    set read_noise_uv [measure::printed [measure::read_text $noise_log] noise_total_uv]
    set levels {0 100 300 1000 3000 10000 30000 100000 200000 400000 600000 800000 1000000 1200000}
    set frames 64
    set charges {}
    foreach level $levels {
        for {set k 0} {$k < $frames} {incr k} {
            lappend charges $level
        }
    }
    set reads [run_model ptc $charges $params +noise_seed=7 +read_noise_uv=$read_noise_uv]

    # gain from the mean outputs, noise in electrons at that gain
    set means {}
    set variances {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        lassign [model::temporal_noise [lrange $reads [expr {$index * $frames}] \
            [expr {($index + 1) * $frames - 1}]]] mean variance
        lappend means $mean
        lappend variances $variance
    }
    set dark [lindex $means 0]
    set slope [lindex [measure::line_fit [lrange $levels 1 11] \
        [lmap mean [lrange $means 1 11] {expr {$dark - $mean}}]] 0]
    set handle [open $output w]
    puts $handle "# Model photon transfer curve at tt"
    puts $handle ""
    puts $handle "Written by `make model-records` (scripts/model_records.tcl) from the real-number model. Do not edit."
    puts $handle ""
    puts $handle "The model's parameters come from `signoff sim signoff/weicds.toml model --corner tt`, at x1,"
    puts $handle "and the read noise from `signoff sim signoff/weicds.toml noise --corner tt`. These are model figures."
    puts $handle "Shot noise is drawn from each step's charge and the read noise of the noise bench's estimate at"
    puts $handle "tt, [format %.1f $read_noise_uv] uV at the CTIA's output, is added to each signal sample, both from seed 7."
    puts $handle "Each level is $frames frames of frame_len 10. Signal and noise are in electrons at the model's"
    puts $handle "gain of [format %.4f [expr {$slope * 1e6}]] uV/e- at the output, fitted from 100 to 1,000,000 electrons."
    puts $handle "A shot-noise-limited pixel has noise near the square root of its signal. The noise is each bank's"
    puts $handle "own variance, averaged over the two banks, so the banks' offset difference stays out of it. With"
    puts $handle "[expr {$frames / 2}] frames a bank the variance is known to about 25% (one sigma)."
    puts $handle ""
    puts $handle "| Charge (e-) | Signal (e-) | Noise (e- rms) | Square root of signal |"
    puts $handle "|---|---|---|---|"
    foreach level $levels mean $means variance $variances {
        set signal [expr {($dark - $mean) / $slope}]
        set noise [expr {sqrt($variance) / $slope}]
        puts $handle [format "| %d | %.0f | %.1f | %s |" $level $signal $noise \
            [expr {$signal > 0 ? [format %.1f [expr {sqrt($signal)}]] : "-"}]]
    }
    close $handle
}

set mode [lindex $argv 0]
if {$mode eq "transfer" && $argc >= 5 && ($argc - 2) % 3 == 0} {
    transfer [lindex $argv 1] [lrange $argv 2 end]
} elseif {$mode eq "ptc" && $argc == 4} {
    ptc [lindex $argv 1] [lindex $argv 2] [lindex $argv 3]
} else {
    error "usage: model_records.tcl transfer OUTPUT CORNER RANGE PARAMS ... | ptc OUTPUT PARAMS NOISE_LOG"
}
