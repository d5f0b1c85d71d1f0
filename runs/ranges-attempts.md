# Attempts on the CTIA's supply rejection at x4

Row ctia_supply_rejection_x4: the CTIA alone at x4, integrating into a hold capacitor, vdda to the
held sample, worst from 10 kHz to 1 MHz, against -52 dB (the x1 row's limit). Every figure is from
`signoff sim signoff/weicds.toml ctia_psrr --corner C`, schematic CTIA and reference.

## Where it stands

| Figure (dB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| x1, dark and full scale, worst | -54.5 | -53.9 | -53.5 |
| x4, dark and full scale, worst | -44.2 | -44.2 | -42.7 |

The x4 figure is the x1 figure raised by the ratio of the two noise gains. At 100 kHz and tt the
dark copy at x4 has pix 0.33 mV per V away from vref_ctia, while the tail moves 0.09 mV per V
and every bias line far less than pix does, so what reaches the output is the OTA's own
input-referred supply error. A charge amplifier puts that error at its output times
1 + Cp/Cint, where Cp is about 330 fF (the photodiode's 200 fF, the input device and the
switches), about 3.1 at x1 and 9.3 at x4: 9.5 dB, against the 10.0 dB seen at tt. Referred to
the input the two ranges are alike: -54.5 dB at 1 uV/e- is 1.9 e- per mV at x1, and -44.2 dB at
4 uV/e- is 1.5 e- per mV at x4, so the channel's own row at x4 (psrr_vdda_x4, 10 e- per mV) is met
with room (4.6 at tt).

## Attempts

Each attempt decoupled one bias node of the OTA against vdda's ripple, a side run on a temporary
copy of the CTIA, since a bias line that follows vdda imperfectly was the first suspect.

| Attempt | Change | x1 tt / ff_hot | x4 tt / ff_hot |
|---|---|---|---|
| 1 | 1 pF from sink_bias to vss | -54.43 / -53.38 | -44.23 / -42.72 |
| 2 | 1 pF from casc_n to vss | -54.33 / -53.30 | -44.12 / -42.63 |
| 3 | 1 pF from casc_p to vdda | -54.16 / -53.23 | -43.97 / -42.57 |

None moved either range by more than 0.3 dB, which agrees with the analysis above: the error is
made in the OTA's core, not carried in on its bias lines. Meeting -52 dB at x4 needs the OTA's
input-referred supply error about 9 dB lower, which is a redesign of its folding and mirror
branches and is left with the row in signoff/pending, at -42.7 dB (ff_hot).

These attempts ran on the CTIA before its parked units moved off vss; the x1 and x4 figures in the
table at the top are from the final CTIA.
