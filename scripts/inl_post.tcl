# INL of the inl bench, and the signal follower's bow over the same reads
# argument: the number of reads the bench makes, the first of them dark
source [file join [file dirname [info script]] measure.tcl]

if {$argc != 1 || ![string is integer -strict [lindex $argv 0]] || [lindex $argv 0] < 4} {
    error "usage: inl_post.tcl READS"
}
set count [lindex $argv 0]

set rows [measure::read_columns [file join $env(SIGNOFF_DIR) inl_record.txt] 5]
foreach name {times vout valid gate bus current} {
    set $name {}
}
foreach row $rows {
    lassign $row t v1 - v2 - v3 - v4 - v5
    lappend times $t
    lappend vout $v1
    lappend valid $v2
    lappend gate $v3
    lappend bus $v4
    lappend current $v5
}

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

# vout falls with light, so the swing counts from the dark read
set dark [lindex $outputs 0]
set swings {}
foreach v $outputs {
    lappend swings [expr {$dark - $v}]
}
lassign [measure::inl $charges $swings 1.0 0.02 0.95] inl slope used
puts [format "inl_pct = %.4f" $inl]
puts [format "inl_points = %d" $used]
set inside {}
foreach swing $swings {
    if {$swing >= 0.02 && $swing <= 0.95} {
        lappend inside [expr {100 * $swing}]
    }
}
puts [format "swing_low_pct = %.2f" [tcl::mathfunc::min {*}$inside]]
puts [format "swing_high_pct = %.2f" [tcl::mathfunc::max {*}$inside]]

# follower bow: the signal bus against its gate over the reads inside the range
set xs {}
set ys {}
foreach s $swings g $gates b $buses {
    if {$s >= 0.02 && $s <= 0.95} {
        lappend xs $g
        lappend ys $b
    }
}
lassign [measure::inl $xs $ys 1.0 -1e9 1e9] bow
puts [format "follower_bow_mv = %.3f" [expr {10 * $bow}]]
