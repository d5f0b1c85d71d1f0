# weicds decks assembled outside signoff
source [file join [file dirname [info script]] measure.tcl]

namespace eval deck {}

# a deck with the project's relative includes read in and $ROOT replaced
# An include of a file that only defines subcircuits named in skip is dropped, because the
# netlist that signoff writes for a command bench already holds those cells.
proc deck::inline {path root {skip {}}} {
    set text [string map [list {$ROOT} $root] [measure::read_text $path]]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name] && ![string match /* $name]} {
            set included [file join [file dirname $path] $name]
            if {![file readable $included]} {
                error "$path includes $name, which is not there"
            }
            if {[llength $skip] > 0 && [deck::defines_only $included $skip]} {
                continue
            }
            lappend lines [deck::inline $included $root $skip]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# whether a file defines subcircuits, all of them among names
proc deck::defines_only {path names} {
    set defined [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} [measure::read_text $path]]
    if {[llength $defined] == 0} {
        return 0
    }
    foreach {line name} $defined {
        if {[lsearch -exact $names [string tolower $name]] < 0} {
            return 0
        }
    }
    return 1
}

# A deck's sequencer named relative to the run's folder, where the caller builds or links it:
# ngspice lower-cases the d_cosim card's strings, so a path with capitals would not open.
proc deck::local_sequencer {text root} {
    set built [file join $root build rtl weicds_seq.vvp]
    if {[string first $built $text] < 0} {
        error "the deck does not load the sequencer from $built"
    }
    return [string map [list $built weicds_seq.vvp] $text]
}

# a 2 pF hold capacitor as the bank draws it, four 0.5 pF MIM units
proc deck::hold_capacitor {node} {
    set lines {}
    foreach unit {1 2 3 4} {
        lappend lines "x${node}$unit $node vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65"
    }
    return [join $lines \n]
}

# the buses' loads, vref_out through its source impedance and the difference amplifier into 2 pF
proc deck::amplifier_load {} {
    return "cbr bus_rst vss 3p
cbs bus_sig vss 3p
vro ro vss 2.0
rro ro vref_out 100
xamp vdda vss vbn vbp bus_rst bus_sig vref_out vout weicds_diffamp
cload vout vss 2p"
}

# ngspice on a deck in the background, in the deck's folder; finish reads its log
proc deck::start {name deck} {
    set folder [file dirname $deck]
    set log [file join $folder $name.log]
    set pipe [open "|sh -c {cd $folder && exec ngspice -b -o $log $deck} 2>@1" r]
    return [list $pipe $name $log]
}

# a finished run's log, which fails on an ngspice error or a run that stopped short
proc deck::finish {run} {
    lassign $run pipe name log
    fconfigure $pipe -blocking 1
    set console [read $pipe]
    if {[catch {close $pipe} message]} {
        error "ngspice failed on $name, see $log: $message"
    }
    set text [measure::read_text $log]
    if {[regexp -line {^(Error|ERROR).*$|Timestep too small|simulation\(s\) aborted} "$text\n$console" line]} {
        error "ngspice reported on $name: $line (see $log)"
    }
    return $text
}

# a command bench's deck in folder, on signoff's header and netlist
# The sequencer's buffers are kit logic cells, which the netlist holds only when a deck of the
# configuration has named them, so the kit's library comes in where they are missing.
proc deck::write {folder name title cells body} {
    global env
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle "* $title, $name"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    if {"sky130_fd_sc_hd__buf_2" ni $cells} {
        puts $handle ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    }
    puts $handle $body
    puts $handle ".end"
    close $handle
    return $path
}

# the subcircuit names that signoff's netlist defines, lower case
proc deck::netlist_cells {netlist} {
    set cells {}
    foreach {line name} [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} $netlist] {
        lappend cells [string tolower $name]
    }
    return $cells
}

# The sequencer is built into the run's folder from this tree's RTL, so that a run on a patched
# copy uses its own.
proc deck::sequencer {root folder} {
    set built [file join $folder weicds_seq.vvp]
    if {[catch {exec iverilog -g2012 -s weicds_seq_cosim -o $built [file join $root rtl weicds_seq_cosim.sv] \
            [file join $root rtl weicds_seq.sv]} message]} {
        error "iverilog failed on the sequencer: $message"
    }
    return $built
}

# the netlist of a channel bench: every block of the channel, and the hold nodes' prefix under
# the channel's instance, flat in the extracted core
proc deck::channel_netlist {path} {
    set netlist [measure::read_text $path]
    set cells [deck::netlist_cells $netlist]
    foreach cell {weicds_bias weicds_ctia weicds_core weicds_diffamp weicds_ls} {
        if {$cell ni $cells} {
            error "the netlist holds no $cell"
        }
    }
    set bank [expr {[regexp -nocase -line {^\S+\s+xbank_ra\s} $netlist] ? "xcore.xbank_" : "xcore.xbank."}]
    return [list $netlist $cells $bank]
}

# A channel bench's clock, pd released in the first slot, and its photocurrent pulses: each
# instance of channel_charge on pix_q is a 250 ns pulse of current from start.
proc deck::channel_drive {} {
    return {vclk clk_src vss pulse(0 {vddl} 0 1n 1n {slot/2 - 1n} {slot})
vpd pd_src vss pwl(0 {vddl} 100n {vddl} 101n 0)
.subckt channel_charge pix vss start=0 current=0
ipulse pix vss pwl(0 0 {start} 0 {start+5n} {current} {start+250n} {current} {start+255n} 0)
.ends channel_charge
vq pix pix_q 0}
}
