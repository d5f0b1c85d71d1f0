# Supply rejection of the read path

While a pixel is read, ripple on vdda reaches vout through two routes. The first is the
amplifier itself, whose Miller capacitor ties stage1 (which follows vdda through the PMOS mirror)
to the output. The second is the pair of buses. Both followers' loads hang on vdda, so both
buses carry the ripple, and vout sees whatever part of it does not cancel in the network. The
read path's share of the channel's 10 e- per mV is about 2 uV per mV of ripple at vout, which is
-54 dB (goal -56 dB) from 10 kHz to 1 MHz at every corner.

## Bench

`benches/diffamp_psrr.sp` builds the read path as it sits in the channel: the reference with
its mirror load, both hold nodes at the dark level of 0.42 V on 2 pF (the DC level comes through
a 1 GH inductor, so the hold nodes float in the band), the select switches as 1.25 kOhm, 15 fF
of gate wiring, the followers, 3 pF on each bus, vref_out through 100 Ohm, the amplifier and
2 pF on vout. vdda carries the AC source. It prints vdda to vout in dB at 10 kHz, 100 kHz,
300 kHz, 1 MHz, 1.13 MHz, 3 MHz and 6 MHz, the worst from 10 kHz to 1 MHz, the worst ripple on
each bus and the worst of 1.1 times the bus difference (bus_mismatch_db_worst), which is what a
bus mismatch alone would put on vout.

## Today's amplifier

From the schematic, `signoff sim signoff/weicds.toml diffamp_psrr --corner CORNER`:

| Figure (dB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdda_vout_db_10k | -54.0 | -57.9 | -50.8 |
| vdda_vout_db_100k | -52.7 | -52.0 | -50.8 |
| vdda_vout_db_1meg | -35.4 | -31.7 | -39.9 |
| vdda_vout_db_6meg | -19.4 | -16.6 | -23.1 |
| vdda_vout_db_worst | -35.4 | -31.7 | -39.9 |
| vdda_bus_rst_db_worst | -34.9 | -35.0 | -34.4 |
| vdda_bus_sig_db_worst | -34.1 | -34.0 | -33.8 |
| bus_mismatch_db_worst | -54.4 | -52.6 | -56.4 |

## Where it comes from

We split the supply in copies of the same deck, so that only some blocks saw the ripple while
the others ran from a quiet copy of vdda, and the amplifier took its bias from a second, quiet
reference where noted.

| vdda to vout (dB), schematic | tt 10 kHz | tt 1 MHz | ss_cold 1 MHz | ff_hot 1 MHz |
|---|---|---|---|---|
| amplifier alone on the ripple | -50.2 | -36.4 | -32.5 | -41.3 |
| followers and reference on the ripple, amplifier and its bias quiet | -60.8 | -52.4 | -50.7 | -54.4 |

The amplifier's own share is the larger one today, and it is the Miller path of the plan, about
-36 dB at 1 MHz. Its low-frequency share (-50 dB) comes from a DC loop gain of 53 dB, with the
output sink's bias (a PMOS mirror from vdda into the sink diode) moving sink_gate by 13 mV per V.

The bus route alone misses -54 dB at 1 MHz at tt and ss_cold, whatever the amplifier does.
doc/notes/read-path-bus-ripple.md describes it.

The attempt at indirect compensation, and why it was not kept, is in
doc/notes/diffamp-indirect-compensation.md.
