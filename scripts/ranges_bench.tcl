# weicds gain ranges: the channel through x1, x4, x2 and back to x1 in one run, its gain code
# changed from frame to frame as a sensor's controller would, for the gains' ratios, the pixel
# after each range change and the range tag of every read
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        error "$name is not set: run this through signoff"
    }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
lassign [deck::channel_netlist $env(SIGNOFF_NETLIST)] netlist cells bank
set electron 1.602177e-19

# one row a frame: gain code and charge as a fraction of that range's full scale
# Bank A takes the even frames. Each range's charge is read against the last pixel of its bank,
# dark at the same code, and each bank's first pixel after a change has a steady twin later on.
set frames {
    {0 0} {0 0} {0 0} {0 0.8}
    {2 0} {2 0} {2 0} {2 0} {2 0} {2 0.8} {2 0} {2 0}
    {1 0} {1 0} {1 0} {1 0} {1 0.8}
    {0 0} {0 0} {0 0} {0 0}
}
set frame_len 10
set read_slot 0

# gain bits as 1.8 V levels that change in slot 5 of the frame before, clear of the latch
proc gain_sources {frames} {
    set lines {}
    foreach bit {1 0} {
        set level [expr {([lindex $frames 0 0] >> $bit) & 1}]
        set points [list 0 "{vddl*$level}"]
        for {set frame 1} {$frame < [llength $frames]} {incr frame} {
            set next [expr {([lindex $frames $frame 0] >> $bit) & 1}]
            if {$next != $level} {
                set change "t_frame0 + [expr {$frame - 1}]*frame_len*slot + 5*slot"
                lappend points "{$change}" "{vddl*$level}" "{$change + 1n}" "{vddl*$next}"
                set level $next
            }
        }
        lappend lines "vgn$bit gn$bit vss pwl([join $points])"
    }
    return [join $lines \n]
}

# each charge a 250 ns photocurrent pulse from slot 5 of its frame
proc charge_sources {frames} {
    global electron
    set lines {}
    set frame 0
    foreach row $frames {
        lassign $row code fraction
        if {$fraction > 0} {
            set current [expr {$fraction * 1e6 / (1 << $code) * $electron / 250e-9}]
            lappend lines "xq$frame pix_q vss channel_charge start={t_frame0 + $frame*frame_len*slot + 5*slot + 20n} current=$current"
        }
        incr frame
    }
    return [join $lines \n]
}

# The sequencer's static gain word gives way to the changing one.
deck::sequencer $root $folder
set channel_text [deck::local_sequencer [deck::inline [file join $root benches channel.inc] $root $cells] $root]
set word "xgn gn1 gn0 vss seq_pair value=\{gain\}"
if {[string first $word $channel_text] < 0} {
    error "benches/sequencer.inc no longer drives the gain word as \"$word\""
}
set channel_text [string map [list $word [gain_sources $frames]] $channel_text]

set count [llength $frames]
set measures {}
for {set k 0} {$k < $count} {incr k} {
    set edge [expr {$k + 1}]
    lappend measures "meas tran read$k find v(vout) when v(valid)=0.9 fall=$edge"
    lappend measures "meas tran tag${k}_high find v(range1) when v(valid)=0.9 fall=$edge"
    lappend measures "meas tran tag${k}_low find v(range0) when v(valid)=0.9 fall=$edge"
}
set deck [deck::write $folder ranges "weicds gain ranges" $cells ".param frame_len=$frame_len read_slot=$read_slot gain=0
$channel_text
[deck::channel_drive]
[charge_sources $frames]
.csparam tstop={t_frame0 + [expr {$count + 1}]*frame_len*slot + (read_slot + 4)*slot}
.control
save v(vout) v(valid) v(range1) v(range0)
tran 1n \$&tstop
[join $measures \n]
print [join [lmap k [lsearch -all $frames *] {format "read%d tag%d_high tag%d_low" $k $k $k}]]
.endc"]
set text [deck::finish [deck::start ranges $deck]]

set vddl $env(SIGNOFF_VDDL)
set reads {}
set tag_errors 0
for {set k 0} {$k < $count} {incr k} {
    lappend reads [measure::printed $text read$k]
    set tag [expr {2 * ([measure::printed $text tag${k}_high] > $vddl / 2) + ([measure::printed $text tag${k}_low] > $vddl / 2)}]
    if {$tag != [lindex $frames $k 0]} {
        incr tag_errors
    }
}

set figures [measure::range_figures $frames $reads]
dict set figures range_tag_errors $tag_errors
dict for {name value} $figures {
    puts "$name = $value"
}
