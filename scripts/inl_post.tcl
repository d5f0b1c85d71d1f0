# INL of the inl bench, and the signal follower's bow over the same reads
# argument: the number of reads the bench makes, the first of them dark
source [file join [file dirname [info script]] measure.tcl]

if {$argc != 1 || ![string is integer -strict [lindex $argv 0]] || [lindex $argv 0] < 4} {
    error "usage: inl_post.tcl READS"
}
set count [lindex $argv 0]

set rows [measure::read_columns [file join $env(SIGNOFF_DIR) inl_record.txt] 5]
lassign [measure::columns $rows] times vout valid gate bus current

# each read samples vout at the end of valid; its charge is the photocurrent since the read before
set reads [measure::falling_edges $times $valid 0.9]
if {[llength $reads] < $count} {
    error "expected $count reads, found [llength $reads]"
}
set charges {}
set outputs {}
set gates {}
set buses {}
set from [lindex $times 0]
foreach t [lrange $reads 0 [expr {$count - 1}]] {
    lappend charges [expr {abs([measure::integral $times $current $from $t])}]
    lappend outputs [measure::value_at $times $vout $t]
    lappend gates [measure::value_at $times $gate $t]
    lappend buses [measure::value_at $times $bus $t]
    set from $t
}
if {[lindex $charges 0] > 1e-18} {
    error "the first read is not dark: [lindex $charges 0] C"
}

# vout falls with light, so the swing counts from the dark read; 2% to 95% of 1.0 V is judged
set low 0.02
set high 0.95
set dark [lindex $outputs 0]
set swings {}
set inside {}
set xs {}
set ys {}
foreach v $outputs g $gates b $buses {
    set swing [expr {$dark - $v}]
    lappend swings $swing
    if {$swing >= $low && $swing <= $high} {
        lappend inside [expr {100 * $swing}]
        lappend xs $g
        lappend ys $b
    }
}
lassign [measure::inl $charges $swings 1.0 $low $high] inl slope used
puts [format "inl_pct = %.4f" $inl]
puts [format "inl_points = %d" $used]
puts [format "swing_low_pct = %.2f" [tcl::mathfunc::min {*}$inside]]
puts [format "swing_high_pct = %.2f" [tcl::mathfunc::max {*}$inside]]

# follower bow: the signal bus against its gate over the same reads
lassign [measure::inl $xs $ys 1.0 -1e9 1e9] bow
puts [format "follower_bow_mv = %.3f" [expr {10 * $bow}]]
