# tests of the sequencer bench's log reader
source [file join [file dirname $here] scripts seqbench.tcl]

# a testbench log with the given failures, as name count pairs, and a line replaced or dropped
proc seqbench_log {failures {unknown 0} {replace {}} {with {}}} {
    set total 0
    set lines [list "checks first_read: 120 in 8 frames" "  1200.000 ns  first_read (in first_read): valid rose in frame 0"]
    foreach name $seqbench::cases {
        set count [expr {[dict exists $failures $name] ? [dict get $failures $name] : 0}]
        lappend lines "case $name: $count failures"
        incr total $count
    }
    lappend lines "total: $total failures" "reset test: $unknown unknown outputs in 5000 samples" \
        "reset test outputs: [join $seqbench::outputs]" "seqbench done"
    set text [join $lines \n]
    if {$replace ne ""} {
        set start [string first $replace $text]
        if {$start < 0} {
            error "no '$replace' in the log"
        }
        set text [string replace $text $start [expr {$start + [string length $replace] - 1}] $with]
    }
    return $text
}

proc seqbench_figure {text name} {
    return [measure::printed [seqbench::figures [seqbench::combine [list [seqbench::read_log $text]]]] $name]
}

# counts, and each one under its own name
check seqbench_clean {seqbench_figure [seqbench_log {}] failures} 0
check seqbench_sum {seqbench_figure [seqbench_log {first_read 3 random 5}] failures} 8
check seqbench_case_count {seqbench_figure [seqbench_log {first_read 3 random 5}] case_random_failures} 5
check seqbench_case_other {seqbench_figure [seqbench_log {first_read 3 random 5}] case_first_read_failures} 3
check seqbench_range_case {seqbench_figure [seqbench_log {range_edges 4 range_with_pd 1}] failures} 5
check seqbench_range_case_apart {seqbench_figure [seqbench_log {range_edges 4 range_with_pd 1}] case_range_edges_failures} 4
check seqbench_unknown {seqbench_figure [seqbench_log {pixel_order 2} 7] unknown_outputs} 7
check seqbench_unknown_apart {seqbench_figure [seqbench_log {pixel_order 2} 7] failures} 2

# the two builds add up case by case
check seqbench_two_runs {
    set result [seqbench::combine [list [seqbench::read_log [seqbench_log {first_read 3} 1]] \
        [seqbench::read_log [seqbench_log {first_read 1 pixel_order 4} 5]]]]
    list [dict get $result failures] [dict get $result cases first_read] [dict get $result unknown]
} {8 4 6}
check seqbench_figure_lines {
    llength [split [seqbench::figures [seqbench::combine [list [seqbench::read_log [seqbench_log {}]]]]] \n]
} 14

# logs that must not read as clean
check_error seqbench_garbled_count {
    seqbench::read_log [seqbench_log {} 0 "case clamps: 0 failures" "case clamps: none failures"]
} "unreadable case line*"
check_error seqbench_garbled_line {
    seqbench::read_log [seqbench_log {} 0 "case clamps: 0 failures" "case clamps 0"]
} "unreadable case line*"
check_error seqbench_missing_case {
    seqbench::read_log [seqbench_log {} 0 "case pixel_order: 0 failures\n" ""]
} "no line for case pixel_order"
check_error seqbench_twice {
    seqbench::read_log [seqbench_log {} 0 "case random: 0 failures" "case random: 0 failures\ncase random: 0 failures"]
} "case random printed twice"
check_error seqbench_foreign_case {
    seqbench::read_log [seqbench_log {} 0 "case random: 0 failures" "case randomly: 0 failures"]
} "unknown case randomly"
check_error seqbench_wrong_total {
    seqbench::read_log [seqbench_log {late_reads 2} 0 "total: 2 failures" "total: 0 failures"]
} "total 0 is not the sum*"
check_error seqbench_no_total {
    seqbench::read_log [seqbench_log {} 0 "total: 0 failures\n" ""]
} "no total*"
check_error seqbench_no_reset_test {
    seqbench::read_log [seqbench_log {} 0 "reset test: 0 unknown outputs in 5000 samples\n" ""]
} "no reset test*"
check_error seqbench_reset_test_empty {
    seqbench::read_log [seqbench_log {} 0 "in 5000 samples" "in 0 samples"]
} "*sampled no output"
check_error seqbench_no_output_list {
    seqbench::read_log [seqbench_log {} 0 "reset test outputs: [join $seqbench::outputs]\n" ""]
} "no list of the reset test's outputs*"
check_error seqbench_output_left_out {
    seqbench::read_log [seqbench_log {} 0 " range1 range0\n" " range1\n"]
} "the reset test did not sample range0"
check_error seqbench_range_lines_left_out {
    seqbench::read_log [seqbench_log {} 0 " unit_b units_cd " " "]
} "the reset test did not sample unit_b"
check_error seqbench_output_list_garbled {
    seqbench::read_log [seqbench_log {} 0 "reset test outputs: rst" "reset test outputs rst"]
} "unreadable reset test outputs*"
check_error seqbench_unfinished {
    seqbench::read_log [seqbench_log {} 0 "\nseqbench done" ""]
} "*did not finish"
check_error seqbench_empty {seqbench::read_log ""} "no line for case*"
check_error seqbench_no_runs {seqbench::combine {}} "no runs*"

# a build or run that fails stops the bench
set seqbench_folder [file join [file dirname $here] build seqbench_test]
file mkdir $seqbench_folder
check_error seqbench_missing_source {
    seqbench::run $seqbench_folder missing {} [list [file join $seqbench_folder no_such_file.sv]]
} "no source at*"
check_error seqbench_fatal_run {
    set source [file join $seqbench_folder fatal.sv]
    set handle [open $source w]
    puts $handle "module weicds_seq_tb; initial \$fatal(1, \"stopped\"); endmodule"
    close $handle
    seqbench::run $seqbench_folder fatal {} [list $source]
} "vvp failed*"
check_error seqbench_syntax_error {
    set source [file join $seqbench_folder broken.sv]
    set handle [open $source w]
    puts $handle "module weicds_seq_tb; initial begin endmodule"
    close $handle
    seqbench::run $seqbench_folder broken {} [list $source]
} "iverilog failed*"
file delete -force $seqbench_folder
