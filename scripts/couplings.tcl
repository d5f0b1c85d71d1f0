# wiring capacitance between nets of an extracted cell (signoff extract's flat netlist)
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval couplings {
    # follower gates and the lines beside them
    variable victims {gate_rst gate_sig}
    variable aggressors {pre pd_a_b load_bias}
    variable others {sel_a sel_a_b sel_b sel_b_b r1 r1_b s1 s1_b r2 r2_b s2 s2_b vdda vbn_quiet sample}
}

# a cell's lines, continuations joined
proc couplings::cell_lines {text cell} {
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$inside && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "subcircuit [lindex $words 1] opens inside $cell"
            }
            if {[string equal -nocase [lindex $words 1] $cell]} {
                if {$found} {
                    error "two subcircuits $cell in the netlist"
                }
                set inside 1
                set found 1
                lappend lines $line
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    return $lines
}

# the cell's nodes (lower case) and its capacitors as {node node farads}
# A capacitor line must read whole, because a garbled one would otherwise drop out of a sum.
proc couplings::read_cell {text cell} {
    set nodes [dict create]
    set capacitors {}
    foreach line [cell_lines $text $cell] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set kind [string index [lindex $words 0] 0]
        if {[lindex $words 0] eq ".subckt"} {
            foreach node [lrange $words 2 end] {
                if {[string first = $node] < 0} {
                    dict set nodes $node 1
                }
            }
            continue
        }
        if {$kind eq "c"} {
            if {[llength $words] < 4} {
                error "garbled capacitor line in $cell: $line"
            }
            lassign $words - first second value
            foreach extra [lrange $words 4 end] {
                if {![regexp {^[a-z_][a-z0-9_]*=\S+$} $extra]} {
                    error "garbled capacitor line in $cell: $line"
                }
            }
            if {[string first = $first] >= 0 || [string first = $second] >= 0} {
                error "garbled capacitor line in $cell: $line"
            }
            if {[catch {measure::spice_value $value} farads]} {
                error "garbled capacitor line in $cell: $line ($farads)"
            }
            lappend capacitors [list $first $second $farads]
            dict set nodes $first 1
            dict set nodes $second 1
            continue
        }
        # other elements: terminals before the first name=value, less the model
        set terminals {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend terminals $word
        }
        if {$kind in {x m q d}} {
            set terminals [lrange $terminals 0 end-1]
        } elseif {$kind in {r l v i}} {
            set terminals [lrange $terminals 0 1]
        }
        foreach node $terminals {
            dict set nodes $node 1
        }
    }
    return [list [dict keys $nodes] $capacitors]
}

# The node of a net: the net itself, or else the one inner net of an instance by that name
# (xsf_load_bias for load_bias, or xsf/load_bias as Magic writes it). Two matches are an error.
proc couplings::resolve {nodes net cell} {
    set net [string tolower $net]
    if {$net in $nodes} {
        return $net
    }
    set pattern "^(x\[a-z0-9\]*\[_/.\])+[string map {. \\.} $net]\$"
    set matches {}
    foreach node $nodes {
        if {[regexp $pattern $node]} {
            lappend matches $node
        }
    }
    if {[llength $matches] == 0} {
        error "no net $net in $cell"
    }
    if {[llength $matches] > 1} {
        error "net $net is ambiguous in $cell: [lsort $matches]"
    }
    return [lindex $matches 0]
}

# a net's pieces: itself, and NET__* under rc extraction
proc couplings::piece_of {piece node} {
    return [expr {$piece eq $node || [string match "${node}__*" $piece]}]
}

# every capacitor with one end on each net, in farads
proc couplings::between {capacitors one two} {
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second farads
        if {([piece_of $first $one] && [piece_of $second $two])
                || ([piece_of $first $two] && [piece_of $second $one])} {
            set total [expr {$total + $farads}]
        }
    }
    return $total
}

proc couplings::wired {capacitors node} {
    foreach capacitor $capacitors {
        lassign $capacitor first second
        if {[piece_of $first $node] || [piece_of $second $node]} {
            return 1
        }
    }
    return 0
}

# An aggressor's coupling to each of two victims, in farads. Each net must carry wiring,
# because a net that extraction lost would otherwise read as one that couples nothing.
proc couplings::coupling {text cell aggressor victims} {
    if {[llength $victims] != 2} {
        error "coupling needs two victims, got [llength $victims]"
    }
    lassign [read_cell $text $cell] nodes capacitors
    return [coupling_in $nodes $capacitors $cell $aggressor $victims]
}

proc couplings::coupling_in {nodes capacitors cell aggressor victims} {
    set resolved {}
    foreach net [concat [list $aggressor] $victims] {
        set node [resolve $nodes $net $cell]
        if {![wired $capacitors $node]} {
            error "no wiring on $net in $cell"
        }
        lappend resolved $node
    }
    lassign $resolved from one two
    if {$from eq $one || $from eq $two || $one eq $two} {
        error "the aggressor and the two victims must be three nets: $aggressor $victims"
    }
    return [list [between $capacitors $from $one] [between $capacitors $from $two]]
}

# one line an aggressor in fF, and with figures set the lines signoff reads
proc couplings::report {text cell victims aggressors {figures 0}} {
    lassign [read_cell $text $cell] nodes capacitors
    lassign $victims one two
    set lines {}
    foreach aggressor $aggressors {
        lassign [coupling_in $nodes $capacitors $cell $aggressor $victims] c1 c2
        set f1 [expr {$c1 * 1e15}]
        set f2 [expr {$c2 * 1e15}]
        set difference [expr {abs($f2 - $f1)}]
        lappend lines [format "coupling %s: %s %.3f fF, %s %.3f fF, difference %.3f fF" \
            $aggressor $one $f1 $two $f2 $difference]
        if {$figures} {
            lappend lines [format "%s_to_%s_ff = %.4f" $aggressor $one $f1]
            lappend lines [format "%s_to_%s_ff = %.4f" $aggressor $two $f2]
            lappend lines [format "%s_difference_ff = %.4f" $aggressor $difference]
        }
    }
    return [join $lines \n]
}

# total wiring on a net, in farads
proc couplings::total {text cell net} {
    lassign [read_cell $text $cell] nodes capacitors
    set node [resolve $nodes $net $cell]
    set sum 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second farads
        if {[piece_of $first $node] != [piece_of $second $node]} {
            set sum [expr {$sum + $farads}]
        }
    }
    return $sum
}

proc couplings::main {arguments} {
    variable victims
    variable aggressors
    variable others
    if {[lindex $arguments 0] eq "bench"} {
        global env
        if {![info exists env(SIGNOFF_NETLIST)]} {
            error "SIGNOFF_NETLIST is not set: run this through signoff"
        }
        set text [measure::read_text $env(SIGNOFF_NETLIST)]
        puts "netlist: $env(SIGNOFF_NETLIST)"
        puts [report $text weicds_core $victims $aggressors 1]
        puts [report $text weicds_core $victims $others 1]
        foreach net $victims {
            puts [format "%s_wiring_ff = %.3f" $net [expr {[total $text weicds_core $net] * 1e15}]]
        }
        return
    }
    if {[llength $arguments] < 5} {
        error "usage: tclsh scripts/couplings.tcl NETLIST CELL VICTIM1 VICTIM2 AGGRESSOR ...\n   or: tclsh scripts/couplings.tcl bench"
    }
    set aggressor_list [lassign $arguments path cell one two]
    set text [measure::read_text $path]
    puts [report $text $cell [list $one $two] $aggressor_list]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {couplings::main $argv} message]} {
        puts stderr "couplings: $message"
        exit 1
    }
}
