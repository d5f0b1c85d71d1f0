# Supply rejection of the read path

While a pixel is read, ripple on vdda reaches vout through two routes. The first is the
amplifier itself, whose Miller capacitor ties stage1 (which follows vdda through the PMOS mirror)
to the output. The second is the pair of buses. Both followers' loads hang on vdda, so both
buses carry the ripple, and vout sees whatever part of it does not cancel in the network. The
read path may take about 5 e- per mV of the channel's 10 e- per mV, which is at most -46 dB
from vdda to vout from 10 kHz to 1 MHz at every corner. We aim at -50 dB.

## The cancellation capacitor

In a Miller OTA with a PMOS output stage, xm6 keeps its current only while stage1 moves with
vdda. The Miller capacitor and the stage1 node then need a current of s (Cc + C1) vdda, and
without help that current has to come from the input pair, so the loop moves its inputs to
supply it. That left vdda to vout at about 1/(1 + T), -35 dB at 1 MHz at tt.

xcm (45/45, about 4.1 pF) from the mirror gate to vss delivers that current from the mirror
instead. The diode xm3 charges xcm, so the mirror gate lags vdda by s Cm vdda / gm3, and xm4
turns this into s Cm vdda into stage1. Since gm4 = gm3 the current depends only on Cm, which
tracks Cc over the corners. No gm enters, and the cell draws no more current. Note that the
null is in the band only as long as gm3 stays well above 2 pi f Cm, which holds up to tens of
MHz.

The capacitor alone put a mirror pole near 40 MHz, under the loop crossover. The phase margin
fell by 7 to 10 deg and noise_e rose by 1.2 e-. xrm (about 0.7 kOhm, the zero resistor's size)
in series with it bounds the capacitor's impedance above about 55 MHz, so the mirror keeps most
of its gain near the crossover. That brought back most of the margin and all but 0.1 e- of the
noise. More resistance adds phase error to the cancelled current, and at ss_cold the ripple
came back (-49.1 dB with 1.3 kOhm, against -50.3 dB with 0.7 kOhm). The
sizes were found with side runs, recorded in runs/psrr-attempts.md.

## Bench

`benches/diffamp_psrr.sp` builds the read path as it sits in the channel: the reference with
its mirror load, both hold nodes at the dark level of 0.42 V on 2 pF (the DC level comes through
a 1 GH inductor, so the hold nodes float in the band), the select switches as 1.25 kOhm, 15 fF
of gate wiring, the followers, 3 pF on each bus, vref_out through 100 Ohm, the amplifier and
2 pF on vout. vdda carries the AC source. It prints vdda to vout in dB at 10 kHz, 100 kHz,
300 kHz, 1 MHz, 1.13 MHz, 3 MHz and 6 MHz, the worst from 10 kHz to 1 MHz, the worst ripple on
each bus and the worst of 1.1 times the bus difference (bus_mismatch_db_worst), which is what a
bus mismatch alone would put on vout. Its worst figure is the own row
read_path_supply_rejection (at most -46 dB). Because xcm changes the loop near its crossover,
the stability bench also prints diffamp_gm_db, the own row diffamp_gain_margin (at least 10 dB).

## Results

From the schematic, `signoff sim signoff/weicds.toml diffamp_psrr --corner CORNER`, before and
after xcm and xrm.

| Figure (dB) | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| vdda_vout_db_10k | -54.0 | -54.0 | -57.9 | -58.1 | -50.8 | -50.8 |
| vdda_vout_db_100k | -52.7 | -54.5 | -52.0 | -59.2 | -50.8 | -51.1 |
| vdda_vout_db_300k | -46.2 | -57.6 | -42.5 | -71.4 | -49.1 | -52.4 |
| vdda_vout_db_1meg | -35.4 | -58.1 | -31.7 | -50.3 | -39.9 | -53.8 |
| vdda_vout_db_3meg | -26.0 | -34.1 | -22.7 | -30.6 | -30.7 | -37.8 |
| vdda_vout_db_6meg | -19.4 | -24.0 | -16.6 | -21.3 | -23.1 | -26.9 |
| vdda_vout_db_worst | -35.4 | -54.0 | -31.7 | -50.3 | -39.9 | -50.8 |
| bus_mismatch_db_worst | -54.4 | -54.6 | -52.6 | -52.9 | -56.4 | -56.6 |

The worst now lies at 10 kHz at tt and ff_hot and at 1 MHz at ss_cold. The low-frequency share
comes from a DC loop gain of 51 to 53 dB, with the output sink's bias (a PMOS mirror from vdda
into the sink diode) moving sink_gate by 13 mV per V. At 1 MHz at ss_cold the bus route
(doc/notes/read-path-bus-ripple.md) is of the same size as what is left of the amplifier's share.

## Where it comes from

We split the supply in copies of the same deck, so that only some blocks saw the ripple while
the others ran from a quiet copy of vdda, and the amplifier took its bias from a second, quiet
reference where noted (side runs of the diffamp_psrr deck, schematic).

| vdda to vout (dB) | tt 10 kHz | tt 1 MHz | ss_cold 1 MHz | ff_hot 1 MHz |
|---|---|---|---|---|
| amplifier alone on the ripple, before | -50.2 | -36.4 | -32.5 | -41.3 |
| amplifier alone on the ripple, after | -50.2 | -50.9 | -52.9 | -48.1 |
| followers and reference on the ripple, amplifier and its bias quiet, after | -60.8 | -52.4 | -50.7 | -54.3 |

What is left of the amplifier's own share is flat from 10 kHz to 1 MHz, like the low-frequency
share above, so a sink bias that does not come from vdda would be the next step there. The two shares
partly cancel in the full bench, which is why its figures lie below either one at some corners.

## Power-down

xcm slows the mirror gate's climb toward vdda once the tail is off, because xm3 charges it in
subthreshold. The powerdown bench at ff_hot reads 0.230 uA against 0.187 uA before, and side
runs of its deck put the difference on that charging current, which falls with time asleep.

Indirect compensation through NMOS cascodes was tried first and not kept, because it raised the
noise and left a gain margin near 4 dB (doc/notes/diffamp-indirect-compensation.md).
