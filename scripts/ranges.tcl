# weicds gain ranges in the noise decks

namespace eval ranges {}

# gain code, x1 by default
proc ranges::gain_code {arguments} {
    if {[llength $arguments] == 0} {
        return 0
    }
    set code [lindex $arguments 0]
    if {[llength $arguments] != 1 || $code ni {0 1 2}} {
        error "the gain code is 0, 1 or 2, not '[join $arguments]'"
    }
    return $code
}

# units in use beside a, then the nets on unit_b and units_cd
proc ranges::ctia_range {code} {
    switch -exact -- $code {
        0 {return [list {b c d} vdda vdda]}
        1 {return [list {b} vdda vss]}
        2 {return [list {} vss vss]}
    }
    error "no range for gain code '$code'"
}

# one subcircuit's lines, continuations joined
proc ranges::subckt_lines {netlist cell} {
    set lines {}
    set inside 0
    foreach line [split $netlist \n] {
        if {!$inside} {
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
                set inside 1
                lappend lines $line
            }
            continue
        }
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        if {[regexp -nocase {^\.subckt\s} $line]} {
            break
        }
        lappend lines $line
        if {[regexp -nocase {^\.ends\M} $line]} {
            return $lines
        }
    }
    if {!$inside} {
        error "no subcircuit $cell in the netlist"
    }
    error "subcircuit $cell has no .ends"
}

# series range switches as unit -> {top gate parameters}
# The bench measures one switch for all three, so they must be alike.
proc ranges::series_switches {lines} {
    set switches [dict create]
    foreach line $lines {
        if {![regexp -nocase {^xsu([a-z])\s} $line -> unit]} {
            continue
        }
        set unit [string tolower $unit]
        if {![regexp -nocase {^xsu[a-z]\s+(\S+)\s+(\S+)\s+pix\s+vss\s+sky130_fd_pr__nfet_g5v0d10v5\s+(\S.*\S)\s*$} \
                $line -> top gate parameters]} {
            error "xsu$unit is not an NMOS from a top plate to pix: $line"
        }
        if {[dict exists $switches $unit]} {
            error "two series range switches for unit $unit"
        }
        dict set switches $unit [list $top $gate [join [regexp -all -inline {\S+} $parameters]]]
    }
    foreach unit {b c d} {
        if {![dict exists $switches $unit]} {
            error "no series range switch xsu$unit to pix in the CTIA"
        }
    }
    if {[dict size $switches] != 3} {
        error "the CTIA has series range switches for units [dict keys $switches], not b, c and d"
    }
    set sizes [lsort -unique [lmap {unit switch} $switches {lindex $switch 2}]]
    if {[llength $sizes] != 1} {
        error "the series range switches differ in size: [join $sizes {, }]"
    }
    return $switches
}

# CTIA copy with its on series switches as resistors
# With quiet set, 1 F holds each of their gate lines at AC ground. The lines already carry 0.5 pF
# against the switches' femtofarads, so pix sees the same load and only loses the lines' noise.
proc ranges::resistive_copy {lines name units ohm farads quiet} {
    foreach value [list $ohm $farads] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "a switch's resistance and capacitance must be above 0, not '$value'"
        }
    }
    set switches [series_switches $lines]
    foreach unit $units {
        if {![dict exists $switches $unit]} {
            error "no unit $unit in the CTIA"
        }
    }
    set half [expr {$farads / 2}]
    set copy {}
    set quieted {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+\S+(\s.*)$} $line -> ports]} {
            lappend copy ".subckt $name$ports"
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            lappend copy ".ends $name"
            continue
        }
        if {[regexp -nocase {^xsu([a-z])\s} $line -> unit] && [string tolower $unit] in $units} {
            set unit [string tolower $unit]
            lassign [dict get $switches $unit] top gate
            lappend copy "rsu$unit $top pix $ohm" "csu${unit}_top $gate $top $half" "csu${unit}_pix $gate pix $half"
            if {$quiet && $gate ni $quieted} {
                lappend copy "cquiet_$gate $gate vss 1"
                lappend quieted $gate
            }
            continue
        }
        lappend copy $line
    }
    return [join $copy \n]
}

# on-resistance from a small step
proc ranges::switch_ohm {step current} {
    foreach value [list $step $current] {
        if {![string is double -strict $value] || $value != $value} {
            error "switch_ohm takes numbers, not '$value'"
        }
    }
    if {$step <= 0 || $current == 0} {
        error "switch_ohm needs a step above 0 and a current, got $step V and $current A"
    }
    return [expr {$step / abs($current)}]
}

# capacitance from the current of a 1 V phasor
proc ranges::gate_farads {current frequency} {
    foreach value [list $current $frequency] {
        if {![string is double -strict $value] || $value != $value} {
            error "gate_farads takes numbers, not '$value'"
        }
    }
    if {$frequency <= 0 || $current == 0} {
        error "gate_farads needs a frequency above 0 and a current, got $frequency Hz and $current A"
    }
    return [expr {abs($current) / (2 * acos(-1) * $frequency)}]
}

# variance beyond a run without one source
proc ranges::share {with without} {
    foreach value [list $with $without] {
        if {![string is double -strict $value] || !($value >= 0)} {
            error "a variance is a number of at least 0, not '$value'"
        }
    }
    if {$without > $with * (1 + 1e-9)} {
        error "the run without the source holds more noise than the run with it"
    }
    return [expr {max(0.0, $with - $without)}]
}

# bottom-plate transmission gates as unit -> {nmos pmos} parameters
proc ranges::bottom_gates {lines} {
    set gates [dict create]
    foreach line $lines {
        if {![regexp -nocase {^xb([np])([bcd])\s} $line -> kind unit]} {
            continue
        }
        set kind [string tolower $kind]
        set unit [string tolower $unit]
        set model [dict get {n sky130_fd_pr__nfet_g5v0d10v5 p sky130_fd_pr__pfet_g5v0d10v5} $kind]
        if {![regexp -nocase "^xb$kind$unit\\s+out\\s+\\S+\\s+bottom_$unit\\s+\\S+\\s+$model\\s+(\\S.*\\S)\\s*\$" \
                $line -> parameters]} {
            error "xb$kind$unit is not an [dict get {n NMOS p PMOS} $kind] from out to bottom_$unit: $line"
        }
        if {[dict exists $gates $unit $kind]} {
            error "two ${kind}-channel bottom switches for unit $unit"
        }
        dict set gates $unit $kind [join [regexp -all -inline {\S+} $parameters]]
    }
    foreach unit {b c d} {
        foreach kind {n p} {
            if {![dict exists $gates $unit $kind]} {
                error "no ${kind}-channel bottom switch xb$kind$unit in the CTIA"
            }
        }
    }
    if {[dict size $gates] != 3} {
        error "the CTIA has bottom switches for units [dict keys $gates], not b, c and d"
    }
    set sizes [lsort -unique [lmap {unit gate} $gates {list [dict get $gate n] [dict get $gate p]}]]
    if {[llength $sizes] != 1} {
        error "the bottom switches differ in size"
    }
    return $gates
}

# a CTIA copy's on bottom gates as one resistor each, the NMOS line taking its place and the
# PMOS line dropped
proc ranges::bottom_copy {text units ohm} {
    if {![string is double -strict $ohm] || !($ohm > 0)} {
        error "a bottom switch's resistance must be above 0, not '$ohm'"
    }
    set gates [bottom_gates [split $text \n]]
    set copy {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^xb([np])([bcd])\s} $line -> kind unit] && [string tolower $unit] in $units} {
            set unit [string tolower $unit]
            if {[string tolower $kind] eq "n"} {
                lappend copy "rbt$unit out bottom_$unit $ohm"
            }
            continue
        }
        lappend copy $line
    }
    return [join $copy \n]
}
