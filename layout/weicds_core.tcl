# weicds core layout, drawn from the kit's device generators into build/layout/weicds_core.gds

# device sizes, as in cells/weicds_bank.spice and cells/weicds_sf.spice
set hold_side 15.65
set switch_w 2
set switch_l 0.5
set sample_res_l 24
set filter_res_l 107
set filter_cap_side 22.2
set bias_w 5
set bias_l 2
set diode_finger_w 10
set diode_l 1
set diode_fingers 16
set load_finger_w 25
set load_l 1
set load_fingers 30
set follower_finger_w 20
set follower_l 0.5
set follower_fingers 10
set small_w 1
set small_l 0.5

set top weicds_core

drc off
load $top
set kit_units [units]
set kit_snap [snap]
snap internal
units microns

# drawing helpers, coordinates in um

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um \
        [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc square {layer x y w {h {}}} {
    if {$h eq {}} {
        set h $w
    }
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# A via with its landing pads. Pads are long in y, where a vertical wire leaves them.
proc via {level x y} {
    switch $level {
        1 {
            square metal1 $x $y 0.26 0.32
            square metal2 $x $y 0.26 0.32
            square via1 $x $y 0.26
        }
        2 {
            square metal2 $x $y 0.28 0.37
            square metal3 $x $y 0.5
            square via2 $x $y 0.28
        }
        3 {
            square metal3 $x $y 0.5
            square metal4 $x $y 0.6
            square via3 $x $y 0.32
        }
        4 {
            square metal4 $x $y 1.4
            square metal5 $x $y 1.8
            square via4 $x $y 1.18
        }
    }
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc wire {layer x0 y0 x1 y1 {width 0.2}} {
    set half [expr {$width / 2.0}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $half}] $y0 [expr {$x1 + $half}] $y1
    } else {
        rect $layer $x0 [expr {$y0 - $half}] $x1 [expr {$y1 + $half}]
    }
}

proc label_port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Generators draw about their own origin. Each new cell is placed once at the origin to learn
# its offset, then placed again with its centre on (x, y).
array set offsets {}
proc place {device name x y args} {
    global offsets kit_units kit_snap
    set orient {}
    if {[lindex $args end] eq "h" || [lindex $args end] eq ""} {
        set orient [lindex $args end]
        set args [lrange $args 0 end-1]
    }
    # the generators draw at the wrong scale unless magic is in its own units
    snap $kit_snap
    units {*}$kit_units
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    snap internal
    units microns
    if {![info exists offsets($cell,$orient)]} {
        box values 0 0 0 0
        set probe [getcell $cell {*}$orient]
        select cell $probe
        lassign [box values] x0 y0 x1 y1
        set offsets($cell,$orient) [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        delete
    }
    lassign $offsets($cell,$orient) cx cy
    box values [expr {$x - $cx}]um [expr {$y - $cy}]um [expr {$x - $cx}]um [expr {$y - $cy}]um
    getcell $cell {*}$orient
    identify $name
    select clear
    return [cellname list property $cell FIXED_BBOX]
}

# hold capacitor array
# Every unit has both plates on vss in a ring of dummies, so each active unit sees a unit on all
# four sides. A guard ring would leave the edge units facing a different wall.
# The hold tracks run on m5 in two open gaps, never over a plate, since tracks over the plates
# coupled 75 fF between hold capacitors. A vss line on either side of every track keeps the
# coupling between them under 1 fF. Columns 0, 1 and 3 are mirrored, so that each open gap has
# plates on both sides and the bottom-plate strips face each other in the closed gaps.
# The plate offsets below (8.36, 6.9, 8.735) are those of the generator's 15.65 um unit.
set pitch 17.6
set line_pitch 3.3
set open_gap [expr {16.72 + 3.8 + 8 * $line_pitch}]
set array_y0 0
set column_x {}
set x 8.8
foreach step [list 0 $pitch $open_gap $pitch $open_gap $pitch] {
    set x [expr {$x + $step}]
    lappend column_x $x
}
set column_flip {1 1 0 1 0 0}
set array_x1 [expr {[lindex $column_x 5] + 8.8}]
set array_y1 [expr {$array_y0 + 6 * $pitch}]
set array_x_mid [expr {([lindex $column_x 2] + [lindex $column_x 3]) / 2.0}]
set pattern {ABCD BADC CDAB DCBA}
array set hold_net {A ra B sa C rb D sb}
set hookups {}

# tracks in each open gap, mirrored between the two gaps
set gap_tracks {}
set shields {}
foreach gap {0 1} order {{ra sa rb sb} {sb rb sa ra}} {
    set left_edge [expr {[lindex $column_x [expr {1 + 2 * $gap}]] + 8.36}]
    foreach net $order k {0 1 2 3} {
        set track_x($gap,$net) [expr {$left_edge + 1.5 + (2 * $k + 1) * $line_pitch}]
        lappend gap_tracks $net $track_x($gap,$net)
    }
    for {set k 0} {$k <= 4} {incr k} {
        lappend shields [expr {$left_edge + 1.5 + 2 * $k * $line_pitch}]
    }
}

for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set x [lindex $column_x $column]
        set y [expr {$array_y0 + ($row + 0.5) * $pitch}]
        set flip [lindex $column_flip $column]
        set side [expr {$flip ? -1 : 1}]
        place sky130_fd_pr__cap_mim_m3_1 c_${row}_$column $x $y w $hold_side l $hold_side \
            [expr {$flip ? "h" : ""}]
        if {$row == 0 || $row == 5 || $column == 0 || $column == 5} {
            # dummy: top plate tied across to its own bottom-plate strip
            rect metal4 [expr {$x + $side * 6.9}] [expr {$y - 7.5}] [expr {$x + $side * 8.3}] [expr {$y + 7.5}]
            continue
        }
        set letter [string index [lindex $pattern [expr {4 - $row}]] [expr {$column - 1}]]
        set net $hold_net($letter)
        set gap [expr {$column <= 2 ? 0 : 1}]
        set tab_y [expr {$y + ($column == 1 || $column == 4 ? 5 : -5)}]
        lappend hookups [list [expr {$x - $side * 8.36}] [expr {-$side}] $tab_y $track_x($gap,$net)]
    }
}
rect metal3 -1.5 $array_y0 [expr {$array_x1 + 1.5}] $array_y1

# Each unit reaches its track on m3, in a slot cut from the sheet, under a vss m4 cover. A tab
# that passed under the other tracks on m4 coupled about 1 fF between the banks.
# The m3 starts 1.65 um from the plate, clear of the MIM by the 1.34 um that capm.11 asks.
foreach hookup $hookups {
    lassign $hookup edge direction tab_y tx
    set drop [expr {$edge + $direction * 1.9}]
    box values [expr {min($drop, $tx) - 0.65}]um [expr {$tab_y - 0.65}]um \
        [expr {max($drop, $tx) + 0.65}]um [expr {$tab_y + 0.65}]um
    erase metal3
    rect metal4 $edge [expr {$tab_y - 0.3}] [expr {$edge + $direction * 2.2}] [expr {$tab_y + 0.3}]
    via 3 $drop $tab_y
    rect metal3 [expr {$drop - $direction * 0.25}] [expr {$tab_y - 0.25}] \
        [expr {$tx + $direction * 0.25}] [expr {$tab_y + 0.25}]
    via 3 $tx $tab_y
    via 4 $tx $tab_y
    set cover0 [expr {$edge + $direction * 2.5}]
    set cover1 [expr {$tx - $direction * 1.0}]
    if {($cover1 - $cover0) * $direction > 1.0} {
        rect metal4 $cover0 [expr {$tab_y - 1.4}] $cover1 [expr {$tab_y + 1.4}]
        foreach end [list [expr {$cover0 + $direction * 0.3}] [expr {$cover1 - $direction * 0.3}]] {
            via 3 $end [expr {$tab_y - 1.05}]
            via 3 $end [expr {$tab_y + 1.05}]
        }
    }
}

# a vss line in every gap between rows, against the coupling of plate edges
for {set row 1} {$row < 6} {incr row} {
    set y [expr {$array_y0 + $row * $pitch}]
    wire metal4 -1 $y [expr {$array_x1 + 1}] $y 0.6
    stack 3 4 -0.6 $y
    stack 3 4 [expr {$array_x1 + 0.6}] $y
}

# the middle gap holds two bottom-plate strips side by side, joined so they leave no notch
set strip_x $array_x_mid
for {set row 0} {$row < 6} {incr row} {
    set y [expr {$array_y0 + ($row + 0.5) * $pitch}]
    rect metal4 [expr {$strip_x - 0.545}] [expr {$y - 7.965}] [expr {$strip_x + 0.545}] [expr {$y + 7.965}]
}

# rails below the array, m3, one a net
# hold, gate and sample rails lie apart, with a supply between them, to keep their coupling low
# The rail between the gates is vss, because the gate_rst switch strips cross it and gate_sig's don't.
set rail_pitch 1.0
set rail_names {ra vss_h1 sa vss_h2 rb vss_h3 sb vss_h4 gate_rst vss_h7 gate_sig vss_h5 sample vss_h6 r1_b s1_b sel_a_b r2_b s2_b sel_b_b vdda}
set rail_y0 [expr {$array_y0 - 2.5}]
for {set index 0} {$index < [llength $rail_names]} {incr index} {
    set rail_y([lindex $rail_names $index]) [expr {$rail_y0 - $index * $rail_pitch}]
}
set rail_x0 -3
set rail_x1 [expr {$array_x1 + 3}]

# hold tracks down to their rails, shields tied to the sheet in the dummy rows
# The shields run on down beside the tracks to the last hold rail. Where they stopped at the
# array, the bare track ends coupled 0.84 fF between rb and sb, and a bright pixel's signal
# sample then pulled the next reset sample of its bank.
foreach {net tx} $gap_tracks {
    wire metal5 $tx [expr {$rail_y($net) - 0.9}] $tx [expr {$array_y1 - 1}] 1.6
    stack 2 5 $tx $rail_y($net)
}
foreach sx $shields {
    wire metal5 $sx [expr {$rail_y(sb) - 0.5}] $sx [expr {$array_y1 - 1}] 1.6
    foreach y [list [expr {$array_y0 + 0.5 * $pitch}] [expr {$array_y1 - 0.5 * $pitch}]] {
        stack 3 5 $sx $y
    }
}

# bank switches: a pfet row over an nfet row, banks A and B mirrored about the array's axis
set column_pitch 2.72
set p_row_y [expr {$rail_y(vdda) - 4}]
set n_row_y [expr {$p_row_y - 6.2}]
set n_rail_names {r1 s1 sel_a r2 s2 sel_b vss}
for {set index 0} {$index < [llength $n_rail_names]} {incr index} {
    set rail_y([lindex $n_rail_names $index]) [expr {$n_row_y - 3.5 - $index * $rail_pitch}]
}

# name, a, b, on, on_b, for the four switches of bank A from the outside in
set bank_a {
    ssa sa gate_sig sel_a sel_a_b
    sra ra gate_rst sel_a sel_a_b
    s1 sample sa s1 s1_b
    r1 sample ra r1 r1_b
}
set bank_b {
    ssb sb gate_sig sel_b sel_b_b
    srb rb gate_rst sel_b sel_b_b
    s2 sample sb s2 s2_b
    r2 sample rb r2 r2_b
}

proc tgate {name x side a b on on_b ring} {
    global switch_w switch_l p_row_y n_row_y rail_y
    set strip [expr {($switch_l + 0.29) / 2.0}]
    set guard {}
    if {$ring} {
        set guard [expr {$side < 0 ? "viagl" : "viagr"}]
        set guard [list $guard 100]
    }
    place sky130_fd_pr__pfet_g5v0d10v5 xp_$name $x $p_row_y w $switch_w l $switch_l {*}$guard
    place sky130_fd_pr__nfet_g5v0d10v5 xn_$name $x $n_row_y w $switch_w l $switch_l {*}$guard

    # a on the outer strip, b on the inner, so bank B is the mirror image of bank A
    set a_x [expr {$x + $side * $strip}]
    set b_x [expr {$x - $side * $strip}]
    foreach net [list $a $b] strip_x [list $a_x $b_x] {
        via 1 $strip_x $n_row_y
        via 1 $strip_x $p_row_y
        wire metal2 $strip_x $n_row_y $strip_x $rail_y($net)
        via 2 $strip_x $rail_y($net)
    }

    # on_b leaves from the lower gate contact and runs up between the two sides, which keeps
    # the sample node off the hold nodes in the other bank
    set p_gate_y [expr {$p_row_y + $switch_w / 2.0 + 0.32}]
    set p_gate_low [expr {$p_row_y - $switch_w / 2.0 - 0.32}]
    via 1 $x $p_gate_y
    via 1 $x $p_gate_low
    wire metal2 $x $p_gate_low $x [expr {$rail_y(vss_h6) - 0.45}]
    via 2 $x $rail_y($on_b)

    # a vss line between the two sides of the switch, up from the last control rail
    wire metal2 $x $rail_y(vss_h6) $x $rail_y(ra)
    foreach net {vss_h6 vss_h5 vss_h7 vss_h4 vss_h3 vss_h2 vss_h1} {
        via 2 $x $rail_y($net)
    }

    set n_gate_y [expr {$n_row_y - $switch_w / 2.0 - 0.275}]
    via 1 $x $n_gate_y
    wire metal2 $x $n_gate_y $x $rail_y($on)
    via 2 $x $rail_y($on)
}

set index 0
foreach {name a b on on_b} $bank_a {
    set offset [expr {(3.5 - $index) * $column_pitch}]
    tgate $name [expr {$array_x_mid - $offset}] -1 $a $b $on $on_b [expr {$index == 0}]
    incr index
}
set index 0
foreach {name a b on on_b} $bank_b {
    set offset [expr {(3.5 - $index) * $column_pitch}]
    tgate $name [expr {$array_x_mid + $offset}] 1 $a $b $on $on_b [expr {$index == 0}]
    incr index
}

# switch row taps, at both ends of each row
# The rings stand 0.3 um apart, because rings that share a side leave the tip implants too close
# and rings that abut put contacts edge to edge across cells. Local interconnect joins them.
# A vss line runs up each of these gaps too, between the hold and sample wires of neighbours.
for {set index 0} {$index < 7} {incr index} {
    set gap_x [expr {$array_x_mid + ($index - 3) * $column_pitch}]
    rect locali [expr {$gap_x - 0.25}] [expr {$p_row_y - 1.5}] [expr {$gap_x + 0.25}] [expr {$p_row_y + 1.5}]
    rect locali [expr {$gap_x - 0.25}] [expr {$n_row_y - 1.5}] [expr {$gap_x + 0.25}] [expr {$n_row_y + 1.5}]
    wire metal2 $gap_x [expr {$n_row_y - 1.5}] $gap_x $rail_y(ra)
    foreach net {vss_h6 vss_h5 vss_h7 vss_h4 vss_h3 vss_h2 vss_h1} {
        via 2 $gap_x $rail_y($net)
    }
}
foreach side {-1 1} {
    set ring_x [expr {$array_x_mid + $side * (3.5 * $column_pitch + 1.065)}]
    via 1 $ring_x $n_row_y
    wire metal2 $ring_x $n_row_y $ring_x $rail_y(vss)
    via 2 $ring_x $rail_y(vss)
    via 1 $ring_x $p_row_y
    wire metal2 $ring_x $p_row_y $ring_x $rail_y(vdda)
    via 2 $ring_x $rail_y(vdda)
}

# sampling resistor, left of bank A, from ctia_out up to the sample rail
set res_x [expr {$array_x_mid - 4 * $column_pitch - 4}]
set res_top_y [expr {$rail_y(sample) - 1}]
set res_y [expr {$res_top_y - $sample_res_l / 2.0 - 1}]
place sky130_fd_pr__res_high_po_0p69 xrs $res_x $res_y w 0.69 l $sample_res_l viagl 100
set res_end [expr {$sample_res_l / 2.0 + 1}]
via 1 $res_x [expr {$res_y + $res_end}]
wire metal2 $res_x [expr {$res_y + $res_end}] $res_x $rail_y(sample)
via 2 $res_x $rail_y(sample)
set ctia_out_y [expr {$res_y - $res_end}]
via 1 $res_x $ctia_out_y
wire metal2 $res_x $ctia_out_y $res_x [expr {$ctia_out_y - 2}]
set res_ring_x [expr {$res_x - 0.91}]
stack 1 3 $res_ring_x $rail_y(vss)

# rails, each only as long as its net needs, since the gate lines add to the hold capacitors
# and cost gain
set switch_x0 [expr {$array_x_mid - 4 * $column_pitch}]
set switch_x1 [expr {$array_x_mid + 4 * $column_pitch}]
set track_xs {}
foreach {net tx} $gap_tracks {
    lappend track_xs $tx
}
foreach net [concat $rail_names $n_rail_names] {
    switch -glob $net {
        ra - sa - rb - sb {
            set span [list [expr {min($switch_x0, [tcl::mathfunc::min {*}$track_xs]) - 1}] \
                [expr {max($switch_x1, [tcl::mathfunc::max {*}$track_xs]) + 1}]]
        }
        gate_* {
            set span [list $switch_x0 $rail_x1]
        }
        sample {
            set span [list [expr {$res_x - 1}] $switch_x1]
        }
        r* - s* {
            set span [list $rail_x0 $switch_x1]
        }
        default {
            set span [list $rail_x0 $rail_x1]
        }
    }
    wire metal3 [lindex $span 0] $rail_y($net) [lindex $span 1] $rail_y($net) 0.5
}

# vss: the cap sheet, the switch row and the resistor's ring, joined on m2 at the left
set vss_x -0.5
wire metal2 $vss_x $rail_y(vss) $vss_x [expr {$array_y0 + 1}] 0.4
via 2 $vss_x $rail_y(vss)
via 2 $vss_x [expr {$array_y0 + 1}]
foreach net {vss_h1 vss_h2 vss_h3 vss_h4 vss_h7 vss_h5 vss_h6} {
    via 2 $vss_x $rail_y($net)
}

# vdda of the switch row
wire metal2 [expr {$vss_x - 1.5}] $rail_y(vdda) [expr {$vss_x - 1.5}] [expr {$rail_y(vss) - 2}] 0.4
via 2 [expr {$vss_x - 1.5}] $rail_y(vdda)

# followers and their load bias, in rows right of the array
# Each transistor has its strips on m2 to one bar above and one below, its gate brought out on
# the left on m1, and its ring tied to its source on the right. Every net then runs on m3 rails
# in the bands between the rows, and the bands are joined on m4 in a column left of the rows.

proc outline {device args} {
    global kit_units kit_snap
    snap $kit_snap
    units {*}$kit_units
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    snap internal
    units microns
    return [cellname list property $cell FIXED_BBOX]
}

proc mosfet {kind name x y w l nf top_parity source} {
    global dev
    set fb [place sky130_fd_pr__${kind}_g5v0d10v5 $name $x $y w $w l $l nf $nf viagr 100]
    lassign $fb fx0 fy0 fx1 fy1
    set ring_left [expr {$x + $fx0}]
    set ring_right [expr {$x + $fx1}]
    set top_bar [expr {$y + $fy1 + 0.8}]
    set bottom_bar [expr {$y + $fy0 - 0.8}]
    set pitch [expr {$l + 0.29}]
    set gate_y [expr {$y + $w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}]

    set top_x {}
    set bottom_x {}
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set strip_x [expr {$x + ($strip - $nf / 2.0) * $pitch}]
        for {set via_y [expr {$y - $w / 2.0 + 0.25}]} {$via_y <= $y + $w / 2.0 - 0.25 + 1e-6} \
            {set via_y [expr {$via_y + 0.5}]} {
            via 1 $strip_x $via_y
        }
        if {$strip % 2 == $top_parity} {
            wire metal2 $strip_x [expr {$y - $w / 2.0}] $strip_x $top_bar 0.26
            lappend top_x $strip_x
        } else {
            wire metal2 $strip_x [expr {$y + $w / 2.0}] $strip_x $bottom_bar 0.26
            lappend bottom_x $strip_x
        }
    }

    # source bar reaches the ring on the right, which ties the body
    if {$source eq "top"} {
        lappend top_x $ring_right
        set tie_y [expr {$y + $w / 2.0 - 0.3}]
        wire metal2 $ring_right $tie_y $ring_right $top_bar 0.26
    } else {
        lappend bottom_x $ring_right
        set tie_y [expr {$y - $w / 2.0 + 0.3}]
        wire metal2 $ring_right $tie_y $ring_right $bottom_bar 0.26
    }
    via 1 $ring_right $tie_y
    foreach bar [list $top_bar $bottom_bar] xs [list $top_x $bottom_x] {
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$bar - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$bar + 0.25}]
    }

    set gate_x [expr {$ring_left - 0.7}]
    set last_gate [expr {$x + ($nf / 2.0 - 0.5) * $pitch + ($l - 0.04) / 2.0}]
    rect metal1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.115}] $last_gate [expr {$gate_y + 0.115}]
    via 1 $gate_x $gate_y

    set dev($name,top) [list $top_bar $top_x]
    set dev($name,bottom) [list $bottom_bar $bottom_x]
    set dev($name,gate) [list $gate_x $gate_y]
    set dev($name,ring) [list $ring_left $ring_right [expr {$y + $fy0}] [expr {$y + $fy1}]]
}

# m2 from a bar, or from the gate, to the net's rail, with a via onto it
proc stub {name side net} {
    global dev frail reach
    if {$side eq "gate"} {
        lassign $dev($name,gate) x y
        set xs [list $x]
    } else {
        lassign $dev($name,$side) y xs
        set xs [lsort -real $xs]
        set xs [lsort -unique -real [list [lindex $xs 0] [lindex $xs end] \
            [lindex $xs [expr {[llength $xs] / 2}]]]]
    }
    foreach x $xs {
        wire metal2 $x $y $x $frail($net) 0.26
        via 2 $x $frail($net)
        lappend reach($net) $x
    }
}

# In a pair of alike switches, the first one's gate-line stub has the second's control stub on its
# right. We draw a dummy control stub at the same distance right of the second's gate-line stub,
# and run the control rail 8.5 um past both (the extraction's halo is 8 um), so that the control
# line couples alike to the two gate lines.
proc echo_stub {first second net} {
    global dev frail reach
    lassign $dev($first,gate) x1 y
    lassign $dev($second,gate) x2
    set x [expr {2 * $x2 - $x1}]
    square metal2 $x $y 0.26 0.32
    wire metal2 $x $y $x $frail($net) 0.26
    via 2 $x $frail($net)
    lappend reach($net) $x
    foreach name [list $first $second] {
        set top [lindex $dev($name,top) 1 0]
        lappend reach($net) [expr {$top - 8.5}] [expr {$top + 8.5}]
    }
}

proc band {start nets} {
    global frail
    foreach net $nets {
        set frail($net) $start
        set start [expr {$start + 1.0}]
    }
    return $start
}

proc top_of {names} {
    global dev
    set top -1e9
    foreach name $names {
        set top [expr {max($top, [lindex $dev($name,top) 0])}]
    }
    return $top
}

set join_x0 [expr {$rail_x1 + 1.5}]
set rows_x0 [expr {$join_x0 + 12}]
set row_gap 3.2

# row N: bias units, precharge switches
set frail(vss) $rail_y(vss)
set nfet_names {xnb1 xnb2 xnb3 xnb4 xnb5 xnb6 xnb7 xnb8 xprr xprs}
set n_half 0
foreach name $nfet_names {
    set n_half [expr {max($n_half, [lindex [outline sky130_fd_pr__nfet_g5v0d10v5 w $bias_w l $bias_l nf 1 viagr 100] 3])}]
}
set n_y [expr {$frail(vss) + 1.6 + $n_half}]
set x $rows_x0
foreach name $nfet_names {
    if {[string match xnb* $name]} {
        set size [list $bias_w $bias_l]
    } else {
        set size [list $small_w $small_l]
    }
    lassign $size w l
    set half [lindex [outline sky130_fd_pr__nfet_g5v0d10v5 w $w l $l nf 1 viagr 100] 2]
    set x [expr {$x + $half + 0.9}]
    mosfet nfet $name $x $n_y $w $l 1 1 bottom
    set x [expr {$x + $half + $row_gap}]
}

# band B4
# Each gate line has vss on both sides, and pre, pd_a_b and load_bias sit behind vss lines of
# their own, so that a control edge reaches the two gates alike. load_bias lies at the bottom,
# where its stubs cross no gate line. The two gate lines swap places from band to band, so that
# neither gate takes all the longer stubs.
band [expr {[top_of $nfet_names] + 1.0}] {load_bias vss_n1 vbn_quiet vss_n2 pre vss_n4 gate_sig_n vss_n3 gate_rst_n vss_n5 vdda_p}
foreach name {xnb1 xnb2 xnb3 xnb4 xnb5 xnb6 xnb7 xnb8} {
    stub $name top load_bias
    stub $name gate vbn_quiet
    stub $name bottom vss
}
foreach name {xprr xprs} net {gate_rst_n gate_sig_n} {
    stub $name top $net
    stub $name gate pre
    stub $name bottom vss
}
echo_stub xprr xprs pre

# row P: load diode, its power-down switch and the gate pull-ups
set pfet_rows {
    xpd diode
    xpo small
    xpur small
    xpus small
}
set p_half 0
set sizes(diode) [list $diode_finger_w $diode_l $diode_fingers]
set sizes(small) [list $small_w $small_l 1]
foreach {name size} $pfet_rows {
    lassign $sizes($size) w l nf
    set p_half [expr {max($p_half, [lindex [outline sky130_fd_pr__pfet_g5v0d10v5 w $w l $l nf $nf viagr 100] 3])}]
}
set p_y [expr {$frail(vdda_p) + 1.6 + $p_half}]
set x $rows_x0
foreach {name size} $pfet_rows {
    lassign $sizes($size) w l nf
    set half [lindex [outline sky130_fd_pr__pfet_g5v0d10v5 w $w l $l nf $nf viagr 100] 2]
    set x [expr {$x + $half + 0.9}]
    mosfet pfet $name $x $p_y $w $l $nf 1 bottom
    set x [expr {$x + $half + $row_gap}]
}
foreach {name size} $pfet_rows {
    stub $name bottom vdda_p
}

# band B3
band [expr {[top_of {xpd xpo xpur xpus}] + 1.0}] {load_bias_f vss_p1 vbn_quiet_f vss_p2 pd_a_b vss_p4 gate_rst_f vss_p3 gate_sig_f vss_f}
stub xpd top load_bias_f
stub xpd gate load_bias_f
stub xpo top load_bias_f
stub xpo gate pd_a_b
stub xpur top gate_rst_f
stub xpur gate pd_a_b
stub xpus top gate_sig_f
stub xpus gate pd_a_b
echo_stub xpur xpus pd_a_b

# row F: the two followers side by side, each in its own well tied to its bus
set load_fb [outline sky130_fd_pr__pfet_g5v0d10v5 w $load_finger_w l $load_l nf $load_fingers viagr 100]
set follower_fb [outline sky130_fd_pr__pfet_g5v0d10v5 w $follower_finger_w l $follower_l nf $follower_fingers viagr 100]
set load_half_x [lindex $load_fb 2]
set follower_half_x [lindex $follower_fb 2]
set pair_mid [expr {$rows_x0 + 2 * $load_half_x + 0.9 + 2.0}]
set f_y [expr {$frail(vss_f) + 1.6 + [lindex $follower_fb 3]}]
mosfet pfet xfr [expr {$pair_mid - 1.6 - $follower_half_x}] $f_y $follower_finger_w $follower_l $follower_fingers 0 top
mosfet pfet xfs [expr {$pair_mid + 1.6 + $follower_half_x + 0.8}] $f_y $follower_finger_w $follower_l $follower_fingers 0 top
stub xfr bottom vss_f
stub xfs bottom vss_f

# vbn filter capacitor, right of the followers
# 8 um clear of the signal follower's gate, beyond the extraction's halo
set filter_x [expr {$pair_mid + 2 * $follower_half_x + 21}]
set filter_y [expr {$frail(vss_f) + 12.8}]
place sky130_fd_pr__cap_mim_m3_1 xcf $filter_x $filter_y w $filter_cap_side l $filter_cap_side
set plate_x [expr {$filter_x - 0.73}]
rect metal4 [expr {$plate_x - 0.8}] $frail(vbn_quiet_f) [expr {$plate_x + 0.8}] [expr {$filter_y - $filter_cap_side / 2.0 + 0.5}]
stack 3 4 $plate_x $frail(vbn_quiet_f)
lappend reach(vbn_quiet_f) $plate_x
rect metal3 [expr {$filter_x - 3}] [expr {$frail(vss_f) - 0.25}] [expr {$filter_x + 3}] [expr {$filter_y - $filter_cap_side / 2.0}]

# band B2
band [expr {[top_of {xfr xfs}] + 1.5}] {vss_l0 gate_rst_l vss_l gate_sig_l vss_l2 bus}
stub xfr gate gate_rst_l
stub xfs gate gate_sig_l

# row L: the two current-source loads
# 6 um above the bus, so that the loads' gates and sources sit about as far from both gate lines
set load_gap 6
set l_y [expr {$frail(bus) + $load_gap + [lindex $load_fb 3]}]
set load_rst_x [expr {$rows_x0 + 0.9 + $load_half_x}]
set load_sig_x [expr {$pair_mid + 2.0 + $load_half_x + 0.9}]
mosfet pfet xlr $load_rst_x $l_y $load_finger_w $load_l $load_fingers 0 top
mosfet pfet xls $load_sig_x $l_y $load_finger_w $load_l $load_fingers 0 top

# the bus rail is cut between the pair, one piece a bus
set frail(bus_rst) $frail(bus)
set frail(bus_sig) $frail(bus)
stub xlr bottom bus_rst
stub xfr top bus_rst
stub xls bottom bus_sig
stub xfs top bus_sig

# band B1
band [expr {[top_of {xlr xls}] + 1.0}] {vdda_l load_bias_l}
stub xlr top vdda_l
stub xls top vdda_l
stub xlr gate load_bias_l
stub xls gate load_bias_l

# vbn filter resistor, up the right side
set rows_x1 [expr {$load_sig_x + $load_half_x + 1.0}]
set filter_res_x [expr {max($rows_x1, $filter_x + 13.5) + 2.0}]
set filter_res_end [expr {$filter_res_l / 2.0 + 1}]
set filter_res_y [expr {$frail(vbn_quiet) + $filter_res_end + 1.5}]
place sky130_fd_pr__res_high_po_0p35 xrf $filter_res_x $filter_res_y w 0.35 l $filter_res_l viagl 100
via 1 $filter_res_x [expr {$filter_res_y - $filter_res_end}]
wire metal2 $filter_res_x [expr {$filter_res_y - $filter_res_end}] $filter_res_x $frail(vbn_quiet) 0.26
via 2 $filter_res_x $frail(vbn_quiet)
lappend reach(vbn_quiet) $filter_res_x
set vbn_y [expr {$filter_res_y + $filter_res_end}]
via 1 $filter_res_x $vbn_y
wire metal2 $filter_res_x $vbn_y $filter_res_x [expr {$vbn_y + 2}] 0.26
stack 1 3 [expr {$filter_res_x - 0.74}] $frail(vss_f)
set rail_end [expr {$filter_res_x + 1.0}]

# follower rails and the m4 join column
# Each gate line runs between two vss lines, and the two span the same height, so that their
# neighbours in the column are alike. vdda comes first, where the bank's vdda rails reach it
# without passing under the gate lines. vbn_quiet sits last, next to vss, since a kick on it
# lasts for its filter's 100 ns.
set vss_rails {vss}
foreach net [lsort [array names frail]] {
    if {[string match vss_* $net]} {
        lappend vss_rails $net
    }
}
set gate_rails(gate_rst) {gate_rst gate_rst_n gate_rst_f gate_rst_l}
set gate_rails(gate_sig) {gate_sig gate_sig_n gate_sig_f gate_sig_l}
set joins [list \
    vdda {vdda vdda_p vdda_l} \
    vss $vss_rails \
    gate_rst $gate_rails(gate_rst) \
    vss $vss_rails \
    gate_sig $gate_rails(gate_sig) \
    vss $vss_rails \
    load_bias {load_bias load_bias_f load_bias_l} \
    vss $vss_rails \
    vbn_quiet {vbn_quiet vbn_quiet_f}]
proc rail_at {rail} {
    global rail_y frail
    if {[info exists rail_y($rail)]} {
        return $rail_y($rail)
    }
    return $frail($rail)
}
set gate_span {}
foreach rail [concat $gate_rails(gate_rst) $gate_rails(gate_sig)] {
    lappend gate_span [rail_at $rail]
}
set gate_span [lsort -real $gate_span]
set join_x $join_x0
set vss_columns {}
foreach {net rails} $joins {
    set ys {}
    foreach rail $rails {
        set rail_join($rail) $join_x
        lappend ys [rail_at $rail]
    }
    set ys [lsort -real $ys]
    set span [list [lindex $ys 0] [lindex $ys end]]
    if {$net eq "gate_rst" || $net eq "gate_sig"} {
        set span [list [lindex $gate_span 0] [lindex $gate_span end]]
    }
    if {$net eq "vss"} {
        lappend vss_columns $join_x
    }
    wire metal4 $join_x [lindex $span 0] $join_x [lindex $span 1] 0.4
    # rails closer than a via's pad are one piece of m3 (vdda and vdda_p), and take one via
    set last {}
    foreach y $ys {
        if {$last eq {} || $y - $last > 0.9} {
            via 3 $join_x $y
            set last $y
        }
    }
    set join_x [expr {$join_x + 1.0}]
}
set vss_x0 [lindex $vss_columns 0]

# the bank's gate lines come into the column side by side, between the bank's vss rails
# vss_h4 and vss_h5, and each gate's rails in the bands run over the same length as the other's
set gate_end [expr {max($rail_join(gate_rst), $rail_join(gate_sig)) + 0.5}]
set gate_start [expr {min($rail_join(gate_rst), $rail_join(gate_sig)) - 0.5}]
foreach {one two} {gate_rst_n gate_sig_n gate_rst_f gate_sig_f gate_rst_l gate_sig_l} {
    set xs {}
    foreach net [list $one $two] {
        lappend xs {*}$reach($net)
    }
    set pair_end [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    set rail_span($one) [list $gate_start $pair_end]
    set rail_span($two) [list $gate_start $pair_end]
}

set bus_cut [expr {$pair_mid + 0.4}]
foreach net [array names frail] {
    switch -glob $net {
        bus_rst - bus_sig - bus {}
        vss {
            wire metal3 $rail_x1 $frail(vss) $rail_end $frail(vss) 0.5
        }
        vss_* {
            wire metal3 $vss_x0 $frail($net) $rail_end $frail($net) 0.5
        }
        default {
            if {[info exists rail_span($net)]} {
                lassign $rail_span($net) x0 x1
            } else {
                # pre and pd_a_b have no join: their rails reach only their own switches
                set xs {}
                if {[info exists rail_join($net)]} {
                    set xs [list $rail_join($net)]
                }
                if {[info exists reach($net)]} {
                    lappend xs {*}$reach($net)
                }
                set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
                set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
            }
            set rail_x0s($net) $x0
            wire metal3 $x0 $frail($net) $x1 $frail($net) 0.5
        }
    }
}
wire metal3 [expr {$rows_x0 - 1}] $frail(bus) [expr {$bus_cut - 0.4}] $frail(bus) 0.5
wire metal3 [expr {$bus_cut + 0.4}] $frail(bus) $rail_end $frail(bus) 0.5
# the bank's vdda rail ends just under vdda_p, at the top of band B4: one piece of m3, clear of
# the vss line below vdda_p
wire metal3 $rail_x1 $rail_y(vdda) [expr {$rail_join(vdda) + 0.25}] $rail_y(vdda) 0.5
rect metal3 [expr {$rail_join(vdda) - 0.5}] $rail_y(vdda) [expr {$rail_join(vdda) + 0.25}] $frail(vdda_p)
foreach net {gate_rst gate_sig} {
    wire metal3 $rail_x1 $rail_y($net) $gate_end $rail_y($net) 0.5
}
set shield_end [lindex $vss_columns 2]
foreach net {vss_h4 vss_h7 vss_h5} {
    wire metal3 $rail_x1 $rail_y($net) [expr {$shield_end + 0.25}] $rail_y($net) 0.5
    foreach x [lrange $vss_columns 0 2] {
        via 3 $x $rail_y($net)
    }
}

# ports on metal, in the top cell, numbered in the schematic's order
set pins(ctia_out) [list metal2 $res_x [expr {$ctia_out_y - 1.8}]]
foreach net {r1 r1_b s1 s1_b r2 r2_b s2 s2_b sel_a sel_a_b sel_b sel_b_b vdda vss} {
    set pins($net) [list metal3 [expr {$rail_x0 + 0.3}] $rail_y($net)]
}
set pins(pre) [list metal3 [expr {$rail_x0s(pre) + 0.3}] $frail(pre)]
set pins(pd_a_b) [list metal3 [expr {$rail_x0s(pd_a_b) + 0.3}] $frail(pd_a_b)]
set pins(vbn) [list metal2 $filter_res_x [expr {$vbn_y + 1.8}]]
set pins(bus_rst) [list metal3 [expr {$rows_x0 - 0.5}] $frail(bus)]
set pins(bus_sig) [list metal3 [expr {$rail_end - 0.5}] $frail(bus)]
foreach net {vdda vss vbn ctia_out r1 r1_b s1 s1_b r2 r2_b s2 s2_b sel_a sel_a_b sel_b sel_b_b
        pre pd_a_b bus_rst bus_sig} {
    label_port $net {*}$pins($net)
}

writeall force
gds write $top
quit -noprompt
