# tests of the gain ranges in the noise decks
source [file join [file dirname $here] scripts ranges.tcl]

proc ctia_case {} {
    return [measure::read_text [file join $::cases ranges_ctia.spice]]
}
proc ctia_lines {} {
    return [ranges::subckt_lines [ctia_case] weicds_ctia]
}
# the case's lines with one line changed by a string map
proc ctia_edited {from to} {
    return [ranges::subckt_lines [string map [list $from $to] [ctia_case]] weicds_ctia]
}

# gain code
check gain_code_default {ranges::gain_code {}} 0
check gain_code_x4 {ranges::gain_code {2}} 2
check gain_code_x2 {ranges::gain_code {1}} 1
check_error gain_code_three {ranges::gain_code {3}} "the gain code is 0, 1 or 2, not '3'"
check_error gain_code_garbled {ranges::gain_code {x4}} "the gain code is*"
check_error gain_code_two_arguments {ranges::gain_code {0 2}} "the gain code is*"

# range lines and units
check ctia_range_x1 {ranges::ctia_range 0} {{b c d} vdda vdda}
check ctia_range_x2 {ranges::ctia_range 1} {b vdda vss}
check ctia_range_x4 {ranges::ctia_range 2} {{} vss vss}
check_error ctia_range_unknown {ranges::ctia_range 3} "no range for gain code '3'"

# subcircuit lines, continuation joined
check subckt_lines_count {llength [ctia_lines]} 9
check subckt_lines_joined {
    lindex [ctia_lines] 4
} "xsuc top_c use_cd pix vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
check_error subckt_lines_missing {ranges::subckt_lines [ctia_case] weicds_sf} "no subcircuit weicds_sf*"
check_error subckt_lines_no_ends {
    ranges::subckt_lines [string map {".ends weicds_ctia" ""} [ctia_case]] weicds_ctia
} "*weicds_ctia has no .ends"

# series switches
check series_switches_found {
    set switches [ranges::series_switches [ctia_lines]]
    list [dict keys $switches] [lrange [dict get $switches b] 0 1] [lrange [dict get $switches d] 0 1]
} {{b c d} {top_b use_b} {top_d use_cd}}
check series_switches_size {
    lindex [dict get [ranges::series_switches [ctia_lines]] c] 2
} "w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
check_error series_switches_missing {
    ranges::series_switches [ctia_edited "xsud top_d" "xpud top_d"]
} "no series range switch xsud*"
check_error series_switches_off_pix {
    ranges::series_switches [ctia_edited "use_b pix vss" "use_b out vss"]
} "xsub is not an NMOS from a top plate to pix*"
check_error series_switches_twice {
    ranges::series_switches [ctia_edited "xsud top_d" "xsuc top_d"]
} "two series range switches for unit c"
check_error series_switches_unalike {
    ranges::series_switches [ctia_edited "use_b pix vss sky130_fd_pr__nfet_g5v0d10v5 w=1" \
        "use_b pix vss sky130_fd_pr__nfet_g5v0d10v5 w=2"]
} "the series range switches differ in size*"

# resistive copy: 5 kOhm and 1.6 fF, so 0.8 fF to each side
proc copy_lines {units quiet} {
    split [ranges::resistive_copy [ctia_lines] ctia_copy $units 5000.0 1.6e-15 $quiet] \n
}
proc copy_line {units quiet name} {
    foreach line [copy_lines $units $quiet] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return "no $name"
}
check resistive_copy_resistor {copy_line {b c d} 0 rsub} "rsub top_b pix 5000.0"
check resistive_copy_top_half {
    lassign [copy_line {b c d} 0 csuc_top] - gate top farads
    list $gate $top [format %.4f [expr {$farads * 1e15}]]
} {use_cd top_c 0.8000}
check resistive_copy_pix_half {
    lassign [copy_line {b c d} 0 csud_pix] - gate side farads
    list $gate $side [format %.4f [expr {$farads * 1e15}]]
} {use_cd pix 0.8000}
check resistive_copy_x1_no_switch_left {
    llength [lsearch -all -regexp [copy_lines {b c d} 0] {^xsu}]
} 0
check resistive_copy_x2 {
    list [copy_line b 0 rsub] [lrange [copy_line b 0 xsuc] 0 4] [copy_line b 0 rsuc]
} {{rsub top_b pix 5000.0} {xsuc top_c use_cd pix vss} {no rsuc}}
check resistive_copy_x4_unchanged {
    lrange [copy_lines {} 0] 1 end-1
} [lrange [ctia_lines] 1 end-1]
check resistive_copy_renamed {
    set lines [copy_lines {} 0]
    list [lindex $lines 0] [lindex $lines end]
} {{.subckt ctia_copy vdda vss vbn vbp pix vref_ctia rst unit_b units_cd out} {.ends ctia_copy}}
check resistive_copy_quiet_lines {
    lsearch -all -inline -regexp [copy_lines {b c d} 1] {^cquiet}
} {{cquiet_use_b use_b vss 1} {cquiet_use_cd use_cd vss 1}}
check resistive_copy_quiet_x2 {
    lsearch -all -inline -regexp [copy_lines b 1] {^cquiet}
} {{cquiet_use_b use_b vss 1}}
check_error resistive_copy_no_resistance {
    ranges::resistive_copy [ctia_lines] ctia_copy {b} 0 1.6e-15 0
} "*above 0, not '0'"
check_error resistive_copy_garbled_capacitance {
    ranges::resistive_copy [ctia_lines] ctia_copy {b} 5000.0 {} 0
} "*above 0, not ''"
check_error resistive_copy_unknown_unit {
    ranges::resistive_copy [ctia_lines] ctia_copy {b e} 5000.0 1.6e-15 0
} "no unit e in the CTIA"
check_error resistive_copy_switch_missing {
    ranges::resistive_copy [ctia_edited "xsub top_b" "rsub top_b"] ctia_copy {} 5000.0 1.6e-15 0
} "no series range switch xsub*"

# on-resistance: 1 mV drives 200 nA, in either sign
check switch_ohm_known {ranges::switch_ohm 1e-3 -2e-7} 5000.0 1e-6
check switch_ohm_positive_current {ranges::switch_ohm 1e-3 2e-7} 5000.0 1e-6
check switch_ohm_step_scales {ranges::switch_ohm 2e-3 2e-7} 10000.0 1e-6
check_error switch_ohm_off {ranges::switch_ohm 1e-3 0} "switch_ohm needs a step above 0*"
check_error switch_ohm_swapped {ranges::switch_ohm -2e-7 1e-3} "switch_ohm needs a step above 0*"
check_error switch_ohm_garbled {ranges::switch_ohm 1e-3 nan} "switch_ohm takes numbers*"

# gate capacitance: 1.6 fF at 1 MHz draws 2 pi 1.6 nA
check gate_farads_known {
    expr {[ranges::gate_farads [expr {-2 * acos(-1) * 1.6e-9}] 1e6] * 1e15}
} 1.6 1e-9
check gate_farads_frequency {
    expr {[ranges::gate_farads [expr {2 * acos(-1) * 1.6e-9}] 2e6] * 1e15}
} 0.8 1e-9
check_error gate_farads_no_frequency {ranges::gate_farads 1e-8 0} "gate_farads needs a frequency*"
check_error gate_farads_garbled {ranges::gate_farads {} 1e6} "gate_farads takes numbers*"

# rail share: 100 with it, 64 without, leaves 36
check share_known {ranges::share 100e-12 64e-12} 36e-12 1e-18
check share_equal {ranges::share 64e-12 64e-12} 0.0
check_error share_swapped {ranges::share 64e-12 100e-12} "*more noise than the run with it"
check_error share_garbled {ranges::share 100e-12 -1} "a variance is*"

# bottom-plate gates: found in pairs, each on unit as one resistor from out, the PMOS dropped
proc bottom_text {} {
    return [measure::read_text [file join $::cases ranges_bottom.txt]]
}
check bottom_gates_found {dict keys [ranges::bottom_gates [split [bottom_text] \n]]} {b c d}
check bottom_copy_x1 {
    regexp -all -line {^rbt[bcd] out bottom_[bcd] 1500.0$} [ranges::bottom_copy [bottom_text] {b c d} 1500.0]
} 3
check bottom_copy_x1_no_gate_left {regexp -all -line {^xb[np][bcd] } [ranges::bottom_copy [bottom_text] {b c d} 1500.0]} 0
check bottom_copy_x2 {
    set copy [ranges::bottom_copy [bottom_text] {b} 1500.0]
    list [regexp -all -line {^rbt} $copy] [regexp -all -line {^xb[np][cd]} $copy]
} {1 4}
check bottom_copy_x4_unchanged {ranges::bottom_copy [bottom_text] {} 1500.0} [bottom_text]
check bottom_copy_keeps_others {regexp -all -line {^(xcib|xsub|xbpr) } [ranges::bottom_copy [bottom_text] {b c d} 1500.0]} 3
check_error bottom_copy_no_resistance {ranges::bottom_copy [bottom_text] {b} 0} "*above 0*"
check_error bottom_copy_garbled {ranges::bottom_copy [bottom_text] {b} x} "*above 0*"
check_error bottom_gates_pmos_missing {
    ranges::bottom_gates [split [string map {"xbpc out" "xqpc out"} [bottom_text]] \n]
} "*no p-channel bottom switch xbpc*"
check_error bottom_gates_wrong_node {
    ranges::bottom_gates [split [string map {"out unit_b bottom_b vss" "pix unit_b bottom_b vss"} [bottom_text]] \n]
} "*not an NMOS from out*"
check_error bottom_gates_unalike {
    ranges::bottom_gates [split [string map {"out units_cd bottom_d vss sky130_fd_pr__nfet_g5v0d10v5 w=2" \
        "out units_cd bottom_d vss sky130_fd_pr__nfet_g5v0d10v5 w=4"} [bottom_text]] \n]
} "*differ in size*"
