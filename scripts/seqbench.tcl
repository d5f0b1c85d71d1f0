# weicds sequencer bench: the Icarus testbench with its reset test, as signoff's command bench
source [file join [file dirname [info script]] measure.tcl]

namespace eval seqbench {
    variable cases {sel_through_valid pre_edges first_read late_reads clock_stopped_pd clamps range_edges
        range_every_frame gain_clamp range_with_pd random pixel_order}
    variable outputs {rst r1 s1 r2 s2 pre sel_a sel_b pd_a unit_b units_cd ready valid range1 range0}
}

# counts of one testbench log
# Every case prints exactly one line, the total must be their sum, the reset test must have
# sampled every output of the sequencer, and the log must reach the bench's closing line, so a
# run that stopped part way fails here instead of reading as clean.
proc seqbench::read_log {text} {
    variable cases
    variable outputs
    set counts [dict create]
    set total ""
    set unknown ""
    set sampled ""
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "case *" $line]} {
            if {![regexp {^case (\w+): (\d+) failures$} $line -> name count]} {
                error "unreadable case line: $line"
            }
            if {$name ni $cases} {
                error "unknown case $name"
            }
            if {[dict exists $counts $name]} {
                error "case $name printed twice"
            }
            dict set counts $name $count
        } elseif {[string match "total*" $line]} {
            if {![regexp {^total: (\d+) failures$} $line -> total]} {
                error "unreadable total: $line"
            }
        } elseif {[string match "reset test outputs*" $line]} {
            if {![regexp {^reset test outputs:((?: \w+)+)$} $line -> sampled]} {
                error "unreadable reset test outputs: $line"
            }
        } elseif {[string match "reset test*" $line]} {
            if {![regexp {^reset test: (\d+) unknown outputs in (\d+) samples$} $line -> unknown samples]} {
                error "unreadable reset test line: $line"
            }
            if {$samples == 0} {
                error "the reset test sampled no output"
            }
        } elseif {$line eq "seqbench done"} {
            set done 1
        }
    }
    foreach name $cases {
        if {![dict exists $counts $name]} {
            error "no line for case $name"
        }
    }
    if {$total eq ""} {
        error "no total in the log"
    }
    if {$unknown eq ""} {
        error "no reset test line in the log"
    }
    if {$sampled eq ""} {
        error "no list of the reset test's outputs in the log"
    }
    foreach name $outputs {
        if {$name ni $sampled} {
            error "the reset test did not sample $name"
        }
    }
    if {!$done} {
        error "the testbench did not finish"
    }
    set sum [tcl::mathop::+ {*}[dict values $counts]]
    if {$sum != $total} {
        error "total $total is not the sum of the cases, $sum"
    }
    return [dict create cases $counts unknown $unknown]
}

# two or more runs, case by case
proc seqbench::combine {runs} {
    variable cases
    if {[llength $runs] == 0} {
        error "no runs to combine"
    }
    set counts [dict create]
    set unknown 0
    foreach name $cases {
        dict set counts $name 0
    }
    foreach run $runs {
        foreach name $cases {
            dict incr counts $name [dict get $run cases $name]
        }
        incr unknown [dict get $run unknown]
    }
    return [dict create cases $counts unknown $unknown \
        failures [tcl::mathop::+ {*}[dict values $counts]]]
}

proc seqbench::figures {result} {
    variable cases
    set lines [list "failures = [dict get $result failures]" "unknown_outputs = [dict get $result unknown]"]
    foreach name $cases {
        lappend lines "case_${name}_failures = [dict get $result cases $name]"
    }
    return [join $lines \n]
}

# one build of the testbench and its run; the log's text
proc seqbench::run {folder name defines sources} {
    foreach source $sources {
        if {![file readable $source]} {
            error "no source at $source"
        }
    }
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    file delete $image $log
    if {[catch {exec iverilog -g2012 -Wall {*}$defines -s weicds_seq_tb -o $image {*}$sources 2>@1} output]} {
        error "iverilog failed on the $name build: $output"
    }
    if {[catch {exec vvp -n $image > $log 2>@1}]} {
        set text [expr {[file readable $log] ? [measure::read_text $log] : ""}]
        error "vvp failed on the $name build:\n$text"
    }
    return [measure::read_text $log]
}

# The testbench is built twice. The model takes a 1 ns step throughout, so only the reset test
# and pixel_order run with it, and the sequencer's other phases run without it.
proc seqbench::main {} {
    global env
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build seqbench]
    }
    file mkdir $folder
    set bench [file join $root rtl weicds_seq_tb.sv]
    set sequencer [file join $root rtl weicds_seq.sv]
    set model [file join $root model weicds_model.sv]

    set runs {}
    foreach {name defines sources} [list \
        sequencer {} [list $bench $sequencer] \
        model {-DWEICDS_MODEL} [list $bench $sequencer $model]] {
        set text [run $folder $name $defines $sources]
        puts "$name build:"
        puts [string trimright $text]
        lappend runs [read_log $text]
    }
    puts [figures [combine $runs]]
}

if {[info exists argv0] && [file tail $argv0] eq "seqbench.tcl"} {
    if {[catch {seqbench::main} message]} {
        puts stderr "seqbench: $message"
        exit 1
    }
}
