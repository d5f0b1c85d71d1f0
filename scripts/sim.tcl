# make sim: the channel over one 1200-slot frame at any process, temperature and supply, and the
# frame bench beside it for the dark level and conversion gain at the same conditions
# usage: tclsh scripts/sim.tcl CORNER TEMP VDD VDDL RES CAP GAIN CHARGE (RES and CAP empty for the
# corner's own, CHARGE empty for half of the range's full scale)
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]

if {$argc != 8} {
    error "usage: sim.tcl CORNER TEMP VDD VDDL RES CAP GAIN CHARGE"
}
lassign $argv corner temp vdd vddl res cap gain_code charge
if {$corner ni {tt ss ff sf fs}} {
    error "CORNER is one of tt ss ff sf fs, not $corner"
}
foreach value [list $temp $vdd $vddl] {
    if {![string is double -strict $value]} {
        error "TEMP, VDD and VDDL take numbers, not $value"
    }
}
if {$gain_code ni {0 1 2}} {
    error "GAIN is 0 (x1), 1 (x2) or 2 (x4), not $gain_code"
}
set full_scale [expr {1e6 / (1 << $gain_code)}]
if {$charge eq ""} {
    set charge [expr {$full_scale / 2}]
} elseif {![string is double -strict $charge] || $charge < 0} {
    error "CHARGE takes electrons, not $charge"
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) sky130A]]} {
    error "PDK_ROOT must hold sky130A"
}

# passives of the locked corner with this process, unless RES or CAP name others
set passives_from [dict get {tt tt ss ss_cold ff ff_hot sf none fs none} $corner]
set corner_passives [dict get {tt nom ss high ff low sf nom fs nom} $corner]
foreach name {res cap} {
    if {[set $name] eq ""} {
        set $name $corner_passives
        set ${name}_source "as the $passives_from corner"
        if {$passives_from eq "none"} {
            set ${name}_source "no locked corner has this process"
        }
    } elseif {[set $name] in {nom high low}} {
        set ${name}_source "set by [string toupper $name]="
    } else {
        error "[string toupper $name] is one of nom high low, not [set $name]"
    }
}

set root [file normalize [file join [file dirname [info script]] ..]]
set kit [file join $env(PDK_ROOT) sky130A]
set folder [file join $root build sim ${corner}_${temp}_${vdd}_${res}_${cap}_x[expr {1 << $gain_code}]_$charge]
file mkdir $folder

set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
close $handle

# the sequencer, linked into the run's folder for the decks
set built [file join $root build rtl weicds_seq.vvp]
if {![file exists $built]} {
    error "no sequencer at $built: run make build"
}
file delete [file join $folder weicds_seq.vvp]
file link -symbolic [file join $folder weicds_seq.vvp] $built

# the drawn core once it is laid out, extracted again whenever the layout is newer
set gds [file join $root build layout weicds_core.gds]
set extracted [file join $root build extracted weicds_core.spice]
if {[file exists $gds]} {
    if {![file exists $extracted] || [file mtime $extracted] < [file mtime $gds]} {
        exec sh -c "cd $root && signoff extract signoff/weicds_core.toml weicds_core" >@ stdout 2>@ stderr
    }
    set core_include ".include $extracted"
    set skip {weicds_core}
    set core_source "core extracted from build/layout/weicds_core.gds"
} else {
    set core_include ""
    set skip {}
    set core_source "core from its schematic (no build/layout/weicds_core.gds, make layout draws it)"
}

# the kit's models at this process and these passives, as signoff writes them
proc kit_models {} {
    global kit corner res cap
    set combined [file join $kit libs.tech combined]
    set rescap res_[dict get {nom typical high high low low} $res]__cap_[dict get {nom typical high high low low} $cap]
    set lines {}
    foreach parameter {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $parameter=0"
    }
    foreach parameter {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $parameter=1"
    }
    foreach name [list parameters_fet_$corner parameters_res_$res parameters_cap_$cap models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $combined/continuous/$name.spice"
    }
    lappend lines ".include $combined/corners/$corner.spice"
    lappend lines ".include $combined/corners/$corner/specialized_cells.spice"
    lappend lines ".include $combined/rescap/$rescap.spice"
    lappend lines ".include $combined/rescap/${rescap}__lin.spice"
    return [join $lines \n]
}

# one bench as a plain deck at these conditions and this range, started in the background
# Its own parameter lines are replaced, and a deck that no longer has them fails here.
proc start {name settings} {
    global root folder kit corner temp vdd vddl core_include skip
    set body [deck::local_sequencer [deck::inline [file join $root benches $name.sp] $root $skip] $root]
    dict for {line replacement} $settings {
        if {[string first $line $body] < 0} {
            error "benches/$name.sp has no line \"$line\""
        }
        set body [string map [list $line $replacement] $body]
    }
    set body [regsub {^[^\n]*\n} $body ""]
    set body [regsub {\n\.end\s*$} $body ""]
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* weicds make sim, $name, $corner $temp C $vdd V"
    puts $handle [kit_models]
    puts $handle ".include $kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    puts $handle ".temp $temp"
    puts $handle ".param vdd=$vdd vddl=$vddl"
    puts $handle $core_include
    puts $handle $body
    puts $handle ".end"
    close $handle
    return [deck::start $name $deck]
}

set product [start sim [dict create \
    ".param frame_len=1200 read_slot=0 gain=0" ".param frame_len=1200 read_slot=0 gain=$gain_code" \
    ".param nq=5e5 " ".param nq=$charge "]]
set frame [start frame [dict create \
    ".param frame_len=10 read_slot=5 gain=0" ".param frame_len=10 read_slot=5 gain=$gain_code"]]
set frame_text [deck::finish $frame]
set text [deck::finish $product]

# the pixel's signal against the frame bench's dark pixel of the same bank, in electrons at the
# frame bench's conversion gain
foreach name {pixel_v valid_us ready_us ctia_peak_v idda_ma} {
    set figure($name) [measure::printed $text $name]
}
set dark [measure::printed $frame_text v_dark_a]
set gain [measure::printed $frame_text gain_uv_per_e]
set signal [expr {$dark - $figure(pixel_v)}]

puts "conditions: $corner, $temp C, vdda $vdd V, vddl $vddl V, gain code $gain_code (x[expr {1 << $gain_code}])"
puts "passives: res $res ($res_source), cap $cap ($cap_source)"
puts "netlists: $core_source, the other blocks from their schematics"
puts [format "pixel_v = %.5f V (output at the end of valid, %.0f electrons in a 1200-slot frame)" $figure(pixel_v) $charge]
puts [format "dark_v = %.5f V (dark pixel of bank A, frame bench)" $dark]
puts [format "signal_mv = %.2f mV" [expr {$signal * 1e3}]]
puts [format "gain_uv_per_e = %.4f uV/e- (frame bench)" $gain]
puts [format "signal_e = %.0f e- at that gain" [expr {$signal / ($gain * 1e-6)}]]
puts [format "valid_us = %.3f us (end of the first valid pulse)" $figure(valid_us)]
puts [format "ready_us = %.3f us" $figure(ready_us)]
puts [format "ctia_peak_v = %.4f V" $figure(ctia_peak_v)]
puts [format "idda_ma = %.4f mA (vdda, 5 to 150 us)" $figure(idda_ma)]
puts [format "power_mw = %.3f mW (vdda only)" [expr {$figure(idda_ma) * $vdd}]]
