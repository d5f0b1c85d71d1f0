Written by `make range-record` (scripts/range_record.tcl) from the make sim runs and the leakage bench below. Do not edit.

# Dark level of the product frame at each range

Each run is one dark 1200-slot frame at ff, 85 C, 3.6 V (vddl 1.98 V) and its read, on the
extracted core with the other blocks from their schematics. The short frames' dark pixel is the
frame bench's bank A dark pixel in 10-slot frames at the same conditions, run beside it. The
shift is how far the product frame's dark pixel lies below it, in mV at the output and in
electrons at the frame bench's gain. Leakage out of the summing node over the 199 us between the
reset and signal samples lowers the output.

| Range | Product frame (V) | Short frames (V) | Shift (mV) | Shift (e-) | Gain (uV/e-) | Run |
|---|---|---|---|---|---|---|
| x1 | 1.98409 | 1.99523 | 11.14 | 9797 | 1.1371 | `make sim CORNER=ff TEMP=85 VDD=3.6 VDDL=1.98 GAIN=0 CHARGE=0` |
| x2 | 1.98186 | 1.99487 | 13.01 | 5722 | 2.2738 | `make sim CORNER=ff TEMP=85 VDD=3.6 VDDL=1.98 GAIN=1 CHARGE=0` |
| x4 | 1.97736 | 1.99396 | 16.60 | 3650 | 4.5483 | `make sim CORNER=ff TEMP=85 VDD=3.6 VDDL=1.98 GAIN=2 CHARGE=0` |

A line through the shifts against each range's gain splits them into a part fixed in volts,
9.35 mV, which the hold nodes and the read path leave over the long frame at
every range, and a charge, 1597 e-, which leaves the summing node in the frame and
grows fourfold in mV at x4.

# Leakage paths on the summing node

Each off switch that touches pix, as the CTIA draws it, with pix at 0.4 V (`signoff sim
signoff/weicds.toml ctia_leakage --corner ff_hot`, currents out of pix in fA):

| Path | In use at | Leakage (fA) |
|---|---|---|
| Series range switch of a parked unit, its top plate on vref_ctia 2 mV below pix | x2 (units c, d), x4 (b, c, d) | 559.2 |
| Top-plate park switch of a unit in use, to vref_ctia | x1 (b, c, d), x2 (b) | 559.1 |
| Reset switch, open, out 50 mV above pix | every range | 682.7 |

Three switches of the first two kinds touch pix at every range, beside the reset switch. Over the
199 us between the samples they would take 2932 e- from pix, against the 1597 e- that
the product frames show: the bench holds each switch at fixed levels, and in the frame the
reset switch's far side follows out.
