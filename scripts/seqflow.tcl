# weicds sequencer through the ORFS flow on sky130hd: slack at the slow and fast corners, routed DRC
source [file join [file dirname [info script]] measure.tcl]

namespace eval seqflow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design [file join $root flow weicds_seq]
    variable corners [list \
        slow sky130_fd_sc_hd__ss_100C_1v60.lib \
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib]

    # the macro's ports: name, width, direction
    variable ports {
        clk 1 INPUT rst_n 1 INPUT pd 1 INPUT frame_len 12 INPUT read_slot 12 INPUT gain 2 INPUT
        rst 1 OUTPUT r1 1 OUTPUT s1 1 OUTPUT r2 1 OUTPUT s2 1 OUTPUT pre 1 OUTPUT sel_a 1 OUTPUT
        sel_b 1 OUTPUT pd_a 1 OUTPUT unit_b 1 OUTPUT units_cd 1 OUTPUT ready 1 OUTPUT valid 1 OUTPUT
        range 2 OUTPUT
    }
}

# lines of one "== name" section of a report log, up to the next marker
proc seqflow::section {text name} {
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[string match "== *" $line]} {
            set inside [expr {$line eq "== $name"}]
            if {$inside} {
                set found 1
            }
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {!$found} {
        error "no $name section in the report"
    }
    return $lines
}

# worst setup and hold slack from one corner's log of slack.tcl, in ns
proc seqflow::slack_figures {text} {
    if {[lsearch -exact [split $text \n] "== done"] < 0} {
        error "the slack report did not finish"
    }

    # every endpoint and port constrained
    set warnings [lsearch -all -inline -glob [section $text check_setup] "Warning:*"]
    if {[llength $warnings] > 0} {
        error "check_setup: [join $warnings {; }]"
    }
    set annotation [section $text annotation]
    if {[lsearch -regexp $annotation {^Found 0 partially unannotated drivers\.$}] < 0} {
        error "the parasitics do not cover the routed nets"
    }

    set figures {}
    set lines [section $text slack]
    foreach {key kind} {setup max hold min} {
        set values {}
        foreach line $lines {
            if {[regexp "^worst slack $kind (\\S+)\$" [string trim $line] -> value]} {
                lappend values $value
            }
        }
        if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]]} {
            error "no single worst $kind slack in the report"
        }
        dict set figures $key [lindex $values 0]
    }
    return $figures
}

# The routed block must have exactly the macro's ports, each in its direction, so that a port
# that synthesis dropped or that the RTL gained shows here.
proc seqflow::check_ports {text} {
    variable ports
    set found [dict create]
    foreach line [section $text ports] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^(INPUT|OUTPUT|INOUT) (\S+)$} $line -> direction name]} {
            error "port line not understood: $line"
        }
        if {[dict exists $found $name]} {
            error "port $name listed twice"
        }
        dict set found $name $direction
    }
    set expected [dict create]
    foreach {name width direction} $ports {
        if {$width == 1} {
            dict set expected $name $direction
        } else {
            for {set bit 0} {$bit < $width} {incr bit} {
                dict set expected "$name\[$bit\]" $direction
            }
        }
    }
    dict for {name direction} $expected {
        if {![dict exists $found $name]} {
            error "no port $name in the routed block"
        }
        if {[dict get $found $name] ne $direction} {
            error "port $name is [dict get $found $name], expected $direction"
        }
    }
    dict for {name direction} $found {
        if {![dict exists $expected $name]} {
            error "port $name is not one of the macro's"
        }
    }
    return [dict size $found]
}

# violations in a detailed router's DRC report, where an empty report is a clean route
proc seqflow::drc_count {text} {
    set count 0
    set boxes 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {[regexp {^bbox = \(} $line]} {
            incr boxes
        } elseif {![regexp {^srcs:} $line]} {
            error "DRC report line not understood: $line"
        }
    }
    if {$boxes != $count} {
        error "DRC report has $count violations but $boxes boxes"
    }
    return $count
}

# one OpenROAD script, whose whole output is the log
proc seqflow::openroad {script log settings} {
    foreach {name value} $settings {
        set ::env($name) $value
    }
    if {[catch {exec openroad -exit -no_init -threads 1 $script >& $log} message]} {
        error "openroad $script failed, see $log"
    }
    return [measure::read_text $log]
}

proc seqflow::run {work} {
    variable design
    variable corners
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set liberty_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

    # a fresh flow every time
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work
    set ::env(TMPDIR) /tmp
    set flow_log [file join $work flow.log]
    set start [clock seconds]
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $design config.mk] WORK_HOME=$work NUM_CORES=2 finish]
    if {[catch {exec {*}$command >& $flow_log}]} {
        error "the flow failed, see $flow_log"
    }
    puts "seqflow: flow finished in [expr {[clock seconds] - $start}] s"

    set results [file join $work results sky130hd weicds_seq base]
    set reports [file join $work reports sky130hd weicds_seq base]
    set figures {}
    foreach {corner file} $corners {
        set text [openroad [file join $design slack.tcl] [file join $work slack_$corner.log] [list \
            SEQFLOW_RESULTS $results \
            SEQFLOW_SDC [file join $design constraint.sdc] \
            SEQFLOW_LIBERTY [file join $liberty_dir $file] \
            SEQFLOW_CORNER $corner]]
        check_ports $text
        set slack [slack_figures $text]
        dict set figures setup_${corner}_ns [dict get $slack setup]
        dict set figures hold_${corner}_ns [dict get $slack hold]
    }

    # The fill step comes after the router, so the final database is checked again and the
    # larger count stands.
    set router [drc_count [measure::read_text [file join $reports 5_route_drc.rpt]]]
    set report [file join $work final_drc.rpt]
    set text [openroad [file join $design drc.tcl] [file join $work final_drc.log] [list \
        SEQFLOW_RESULTS $results SEQFLOW_DRC_REPORT $report]]
    if {[lsearch -exact [split $text \n] "== done"] < 0} {
        error "the DRC check did not finish"
    }
    set final [drc_count [measure::read_text $report]]
    dict set figures route_violations [expr {max($router, $final)}]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "seqflow.tcl"} {
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        set work [file join $seqflow::root build seqflow]
    }
    if {[catch {seqflow::run $work} figures]} {
        puts stderr "seqflow: $figures"
        exit 1
    }
    foreach name {setup_slow_ns hold_slow_ns setup_fast_ns hold_fast_ns route_violations} {
        puts "$name = [dict get $figures $name]"
    }
}
