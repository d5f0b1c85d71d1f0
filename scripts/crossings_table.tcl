# runs/crossings.md from the logs of make crossings, every figure copied as signoff printed it

source [file join [file dirname [info script]] measure.tcl]

namespace eval crossings {}

# the log of one run: its command, exit status, figures and row verdicts
# A log with no command, no exit status or a figure line that does not parse is an error.
proc crossings::read_log {path bench corner} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set text [measure::read_text $path]

    set run [dict create command "" exit "" figures {} names {} verdicts {} other {}]
    foreach line [split $text \n] {
        if {[regexp {^command: (.+)$} $line -> command]} {
            dict set run command $command
        } elseif {[regexp {^exit: (\S+)$} $line -> status]} {
            dict set run exit $status
        } elseif {[string match "$bench $corner: *" $line]} {
            set body [string range $line [string length "$bench $corner: "] end]
            foreach pair [split $body ,] {
                set pair [string trim $pair]
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $pair -> name value]
                        || ![string is double -strict $value]} {
                    error "$path: figure not understood: '$pair'"
                }
                dict set run figures $name $value
                dict lappend run names $name
            }
        } elseif {[string match "row *" $line]} {
            dict lappend run verdicts $line
        } elseif {[string trim $line] ne "" && ![string match "Not a sign-off.*" $line]} {
            dict lappend run other $line
        }
    }
    if {[dict get $run command] eq ""} {
        error "$path: no command line"
    }
    if {![string match "* $bench --corner $corner *" [dict get $run command]]} {
        error "$path: the log of another run: [dict get $run command]"
    }
    if {[dict get $run exit] eq ""} {
        error "$path: the run did not finish (no exit status)"
    }
    return $run
}

# one run's state in a word: ok, failed (a row missed) or crashed
# signoff sim exits 1 on a missed row as well, so the verdicts are read before the exit status.
proc crossings::state {run} {
    if {[dict size [dict get $run figures]] == 0} {
        return crashed
    }
    foreach verdict [dict get $run verdicts] {
        if {![regexp {^row \S+, met } $verdict]} {
            return failed
        }
    }
    if {[dict get $run exit] ne "0"} {
        return crashed
    }
    return ok
}

# the corner's first deck line, which signoff writes as "* run at ff, 3 V, 85 C, res low, cap low"
proc crossings::conditions {folder corner} {
    foreach path [lsort [glob -nocomplain -directory [file join $folder $corner] */spec/*/$corner/run.sp]] {
        set handle [open $path r]
        set line [gets $handle]
        close $handle
        if {[regexp {^\* run at (.+)$} $line -> words]} {
            return $words
        }
    }
    return "no deck found"
}

# a cell of the table: the value, or why there is none
proc crossings::cell {runs corner name} {
    if {![dict exists $runs $corner]} {
        return "no log"
    }
    set run [dict get $runs $corner]
    if {[dict exists $run error]} {
        return "unreadable"
    }
    if {[dict exists $run figures $name]} {
        return [dict get $run figures $name]
    }
    if {[crossings::state $run] eq "crashed"} {
        return "crashed"
    }
    return "missing"
}

# the whole document for benches at corners, extra runs given as corner/bench
proc crossings::document {folder script corners benches extras wall} {
    set out {}
    lappend out "Written by `make crossings` with scripts/$script from the logs in build/crossings. Do not edit."
    lappend out ""
    lappend out "# Crossings"
    lappend out ""
    lappend out "Each block's shortest bench runs at the crossings of the specification's ranges (weicds specification, section 11). The configuration benches/crossings.toml adds three crossing corners to the locked ones, and ss_cold is the locked corner itself. The blocks are schematics, and the core is extracted from its layout in the benches that use it (settle, powerdown and inl_light). Every figure and verdict below is copied from what signoff printed."
    lappend out ""
    lappend out "| Crossing | Conditions, as signoff ran them |"
    lappend out "|---|---|"
    foreach corner $corners {
        lappend out "| $corner | [crossings::conditions $folder $corner] |"
    }
    lappend out ""
    lappend out "make crossings took $wall."

    set groups {}
    foreach bench $benches {
        dict set groups $bench $corners
    }
    foreach extra $extras {
        lassign [split $extra /] corner bench
        dict lappend groups $bench $corner
    }

    set problems {}
    dict for {bench group} $groups {
        set runs {}
        set names {}
        foreach corner $group {
            set path [file join $folder $corner $bench.log]
            if {[catch {crossings::read_log $path $bench $corner} run]} {
                lappend problems "$bench at $corner: $run"
                if {[file readable $path]} {
                    dict set runs $corner [dict create error $run]
                }
                continue
            }
            dict set runs $corner $run
            foreach name [dict get $run names] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
            switch [crossings::state $run] {
                crashed {lappend problems "$bench at $corner: crashed (exit [dict get $run exit])"}
                failed {lappend problems "$bench at $corner: a row was missed"}
            }
        }

        lappend out ""
        lappend out "## $bench"
        lappend out ""
        lappend out "| Figure | [join $group { | }] |"
        lappend out "|---[string repeat {|---} [llength $group]]|"
        foreach name $names {
            set row "| $name"
            foreach corner $group {
                append row " | [crossings::cell $runs $corner $name]"
            }
            lappend out "$row |"
        }
        if {[llength $names] == 0} {
            set row "| (none)"
            foreach corner $group {
                append row " | [crossings::cell $runs $corner {}]"
            }
            lappend out "$row |"
        }

        set verdicts {}
        set others {}
        foreach corner $group {
            if {![dict exists $runs $corner] || [dict exists $runs $corner error]} continue
            foreach line [dict get $runs $corner verdicts] {
                lappend verdicts $line
            }
            foreach line [dict get $runs $corner other] {
                lappend others "$corner: $line"
            }
        }
        lappend out ""
        if {[llength $verdicts] == 0} {
            lappend out "No row of signoff/weicds.toml reads this bench."
        } else {
            lappend out "Rows, as signoff printed them:"
            lappend out ""
            foreach line $verdicts {
                lappend out "    $line"
            }
        }
        if {[llength $others] > 0} {
            lappend out ""
            lappend out "Other output:"
            lappend out ""
            foreach line $others {
                lappend out "    $line"
            }
        }
        lappend out ""
        lappend out "Commands:"
        lappend out ""
        foreach corner $group {
            if {[dict exists $runs $corner command]} {
                lappend out "    [dict get $runs $corner command]"
            } else {
                lappend out "    $corner: no command recorded"
            }
        }
    }

    lappend out ""
    lappend out "## Failures"
    lappend out ""
    if {[llength $problems] == 0} {
        lappend out "Every run finished, printed its figures and met every row that reads it."
    } else {
        foreach problem $problems {
            lappend out "- $problem"
        }
    }
    return [list [join $out \n] [llength $problems]]
}

proc crossings::main {argv} {
    if {[llength $argv] != 5} {
        error "usage: crossings_table.tcl FOLDER OUTPUT CORNERS BENCHES EXTRAS"
    }
    lassign $argv folder output corners benches extras
    set wall "an unknown time"
    set path [file join $folder wall_time.txt]
    if {[file readable $path]} {
        set line [string trim [measure::read_text $path]]
        if {[regexp {^wall time (\d+) s$} $line -> seconds]} {
            set wall "$seconds s of wall time"
        }
    }
    lassign [crossings::document $folder [file tail [info script]] $corners $benches $extras $wall] text count
    set handle [open $output w]
    puts $handle $text
    close $handle
    puts "crossings: $output written, $count failures"
    return $count
}

if {[info exists argv0] && [file tail $argv0] eq "crossings_table.tcl"} {
    if {[crossings::main $argv] > 0} {
        exit 1
    }
}
