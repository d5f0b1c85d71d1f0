# Reference: supply rejection

The beta multiplier's current used to rise with vdda by about 5% per volt at 10 kHz and by 10 to
23% per volt at 1 MHz, and vbn and vbp carried it into every block. ctia_psrr read -44.8 dB at tt
against -54.4 dB for its copy with ideal bias lines, so the reference set the CTIA's supply
rejection. Two things caused it. At low frequency the drains of xmp1 and xmn2 (and of the output
mirrors xmp3 and xmn4) followed vdda, and channel-length modulation of xmp1 alone (1.6% per volt)
was multiplied about four times by the core loop, whose gain is near 0.8 at the operating point.
Above about 300 kHz the drain junctions and overlaps of those devices (tens of fF) coupled vdda
onto core nodes of about 2 pF.

## What changed

| Device | Before | After | Why |
|---|---|---|---|
| xmn6, xmp6 | none | n cascode W 4 L 1, p cascode W 5 L 1 | hold the core drains of xmn2 and xmp1 against vdda; narrow so that their own drain junctions on pcore and ncore stay a few fF |
| xmp7, xmn7 | none | W 10 L 1 and W 8 L 1 | the same for the output mirrors |
| xmp8, xmn8a, xmn8b | none | W 10 L 4, W 20 L 1, W 5 L 2 | ncb: half a p unit's current into an n unit under a wide diode |
| xmn9, xmp9a, xmp9b | none | W 5 L 4, W 40 L 1 (well on its source), W 5 L 2 | pcb: half an n unit's current from vbn, out of a wide diode over half a p unit |
| xcv | none | MIM 6 x 6 um (about 75 fF), vdda to vbpc | cancels the current that vbp's capacitance to vss draws from the vbp diode |
| xcc | none | MIM 2 x 2 um (about 9 fF), vdda to ncasc | the same for pcore's capacitance to vss-side nodes |
| xms5 | none | W 1 L 1 on kick | pulls pcb down at start, since pcb comes from vbn and would hold the p cascodes off |
| xmc5 to xmc11 | none | W 1 L 0.5 | power-down clamps on the cascode gates, the stack node and the cascode sources |
| xr1 | L 34.7 um | L 33.3 um | keeps the unit current at 9.6 uA at tt now that xmp1's drain sits near xmp2's |

The ports, the power-down state (vbn at vss, vbp at vdda) and the start-up are as before. The
reference now takes 67.5 uA at tt in place of 57.3 uA (startup bench, irun_ua), because the two
cascode bias branches take half a unit each.

The cancellation works like this. vbp follows vdda, so any capacitance from vbp to vss (the 50 fF
of wire the benches give the line, the CTIA's filter resistor, this cell's cascode drain) carries
a current that the vbp diode must supply, and at 1 MHz that current is a few percent of the
diode's 20 uA. xcv injects the same current into the source of the vbp cascode, so the cascode
draws that much less from the diode and the two cancel. Its size was taken where vbp's ripple
against vdda is smallest, not where ctia_psrr is best. A larger xcv also cancels part of the
CTIA's own supply path (150 fF gives -55.5 dB at tt), but that ties the reference to the CTIA's
internals, so we did not use it. xcv must be sized again once the vbp line is drawn and
extracted, and so must xcc.

## Results

bias_psrr prints the change of an n unit and a p unit current per volt of vdda, each unit with its
drain held from its own rail, and a copy that starts on a 1 ms supply ramp. All figures are from
`signoff sim signoff/weicds.toml BENCH --corner CORNER` on the schematic. The before figures come
from the same benches run on the reference as it was.

| bias_psrr | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| n unit at 10 kHz (%/V) | 4.59 | 0.060 | 5.83 | 0.093 | 3.56 | 0.069 |
| p unit at 10 kHz (%/V) | 4.88 | 0.067 | 6.20 | 0.102 | 3.80 | 0.081 |
| n unit at 1 MHz (%/V) | 13.7 | 0.131 | 19.5 | 0.298 | 9.19 | 0.162 |
| p unit at 1 MHz (%/V) | 15.9 | 0.551 | 22.6 | 1.46 | 10.6 | 0.128 |
| least drain voltage over vdsat (V) | | 0.561 | | 0.313 | | 0.368 |
| 1 ms ramp, end current against the operating point | 1.000 | 1.000 | 0.999 | 1.000 | 1.000 | 1.000 |

The p unit at ss_cold is the weakest figure left. There the vbp diode carries only 12.7 uA, so
the same capacitive currents weigh more.

| ctia_psrr, worst from 10 kHz to 1 MHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| before | -44.8 dB | -45.3 dB | -43.6 dB |
| cascodes only, no xcv or xcc | -52.0 dB | -51.5 dB | -51.4 dB |
| cascodes and xcc, no xcv | -52.6 dB | -52.0 dB | -52.0 dB |
| after | -54.7 dB | -54.0 dB | -53.8 dB |
| copy with ideal bias lines | -54.4 dB | -53.4 dB | -54.1 dB |

The other rows that the reference feeds, before and after:

| Bench | Corner | Before | After |
|---|---|---|---|
| startup, start_us | tt / ss_cold / ff_hot | 1.50 / 1.64 / 1.26 us | 1.45 / 1.64 / 0.97 us |
| startup, unit current | tt / ss_cold / ff_hot | 9.60 / 6.31 / 15.59 uA | 9.62 / 6.34 / 15.69 uA |
| powerdown, idd_ua | ff_hot | 0.23 uA | 0.231 uA |
| wake, wake_us | ss_cold / ff_hot | 4.418 / 4.418 us | 4.418 / 4.418 us |
| wake, first pixel error | ss_cold / ff_hot | -0.152 / -0.173 mV | -0.084 / -0.043 mV |
| noise, noise_e (CTIA line) | tt | 176.0 e- (113.33 uV) | 176.1 e- (113.55 uV) |
| power, active_mw | tt | 6.57 mW | 6.62 mW |
| frame, gain | tt / ss_cold / ff_hot | 0.9789 / 0.8656 / 1.1098 | 0.9789 / 0.8658 / 1.1097 |
| frame, lag_mv | tt / ss_cold / ff_hot | 0.415 / 0.142 / 0.651 | 0.364 / 0.137 / 0.573 |
| frame_late, dark_spread_mv | ff_hot | 0.522 | 0.550 |

stability (CTIA 68.6 / 66.2 / 69.2 deg, boost 74.9 / 78.9 / 74.0 deg, amplifier 79.0 / 82.4 /
74.8 deg at tt / ss_cold / ff_hot, CTIA 68.3 deg at ff_hot and 3.0 V), inl (0.052% at ss_cold,
0.028% at ff_hot), settle at ss_cold (47.2 ns at worst), inl_light at ss_cold (0.114%) and the
wake drift rows (0.014 mV at worst) were all met after the change.

The noise rose by 0.1 e-. A side run of the noise bench's CTIA deck, with ngspice's per-device
summary, puts the reference's devices at 19.1 uV against 18.6 uV before (unweighted, 100 Hz to
10 GHz at the hold node). Almost all of it is the core's own devices (xmn1, xmp1, xmp2), about
3% louder each. The new devices add nothing that shows.
