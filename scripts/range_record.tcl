# runs/ranges-product-frame.md from make range-record: each range's dark product frame against the
# short frames' dark pixel, and the leakage of each off switch on the summing node
# usage: tclsh scripts/range_record.tcl RECORD FOLDER CODES
source [file join [file dirname [info script]] measure.tcl]

if {$argc != 3} {
    error "usage: range_record.tcl RECORD FOLDER CODES"
}
lassign $argv record folder codes

# a make sim output's figure, which must be there
proc sim_figure {text name} {
    if {![regexp -line "^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no $name in the make sim output"
    }
    return $value
}

set rows {}
set gains {}
set shifts {}
foreach code $codes {
    set text [measure::read_text [file join $folder gain$code.txt]]
    set command [lindex [split $text \n] 0]
    set product [sim_figure $text pixel_v]
    set short [sim_figure $text dark_v]
    set gain [sim_figure $text gain_uv_per_e]
    set shift [expr {($short - $product) * 1e3}]
    lappend gains $gain
    lappend shifts $shift
    lappend rows [format "| x%d | %.5f | %.5f | %.2f | %.0f | %.4f | \`%s\` |" [expr {1 << $code}] \
        $product $short $shift [expr {$shift * 1e3 / $gain}] $gain $command]
}

lassign [measure::shift_split $gains $shifts] fixed_mv charge_e

set leakage [measure::read_text [file join $folder leakage.log]]
if {![regexp -line {^ctia_leakage ff_hot: (.*)$} $leakage -> printed]} {
    error "no ctia_leakage figures at ff_hot in [file join $folder leakage.log]"
}
foreach name {series_fa park_fa reset_fa} {
    if {![regexp "(?:^|, )$name=(\[^,\\s\]+)" $printed -> value] || ![string is double -strict $value]} {
        error "no $name in the leakage bench's output"
    }
    set leak($name) $value
}

set handle [open $record w]
puts $handle "Written by `make range-record` (scripts/range_record.tcl) from the make sim runs and the leakage bench below. Do not edit.

# Dark level of the product frame at each range

Each run is one dark 1200-slot frame at ff, 85 C, 3.6 V (vddl 1.98 V) and its read, on the
extracted core with the other blocks from their schematics. The short frames' dark pixel is the
frame bench's bank A dark pixel in 10-slot frames at the same conditions, run beside it. The
shift is how far the product frame's dark pixel lies below it, in mV at the output and in
electrons at the frame bench's gain. Leakage out of the summing node over the 199 us between the
reset and signal samples lowers the output.

| Range | Product frame (V) | Short frames (V) | Shift (mV) | Shift (e-) | Gain (uV/e-) | Run |
|---|---|---|---|---|---|---|
[join $rows \n]

A line through the shifts against each range's gain splits them into a part fixed in volts,
[format %.2f $fixed_mv] mV, which the hold nodes and the read path leave over the long frame at
every range, and a charge, [format %.0f $charge_e] e-, which leaves the summing node in the frame and
grows fourfold in mV at x4.

# Leakage paths on the summing node

Each off switch that touches pix, as the CTIA draws it, with pix at 0.4 V (\`signoff sim
signoff/weicds.toml ctia_leakage --corner ff_hot\`, currents out of pix in fA):

| Path | In use at | Leakage (fA) |
|---|---|---|
| Series range switch of a parked unit, its top plate on vref_ctia 2 mV below pix | x2 (units c, d), x4 (b, c, d) | [format %.1f $leak(series_fa)] |
| Top-plate park switch of a unit in use, to vref_ctia | x1 (b, c, d), x2 (b) | [format %.1f $leak(park_fa)] |
| Reset switch, open, out 50 mV above pix | every range | [format %.1f $leak(reset_fa)] |

Three switches of the first two kinds touch pix at every range, beside the reset switch. Over the
199 us between the samples they would take [format %.0f [expr {(3 * max($leak(series_fa), $leak(park_fa)) + $leak(reset_fa)) * 1e-15 * 199e-6 / 1.602177e-19}]] e- from pix, against the [format %.0f $charge_e] e- that
the product frames show: the bench holds each switch at fixed levels, and in the frame the
reset switch's far side follows out."
close $handle
