# CTIA: longer boost load and an uncascoded tail cost phase margin

With the pair's wells on the tail, the boost amplifier's input offset under a vdda ripple became
the largest term at ff_hot. Its mirror load sees the ripple across the output device and not
across the diode, so the boost moved fold_r against fold_l by 11 mV per volt of ripple, and the
right sink turned that into an input error. The first fix lengthened the load from W 10 L 2 to
W 20 L 4 for more boost gain. It gained 4.5 dB of supply rejection at ff_hot, but the larger gate
load on boost_load slowed the mirror pole, and both loops lost margin (stability, schematic).

| Corner | Boost loop | CTIA loop |
|---|---|---|
| tt | 58.2 deg | 61.5 deg |
| ss_cold | 58.4 deg | 62.4 deg |
| ff_hot at 3.0 V | 61.7 deg | 59.0 deg |

The load went back to W 10 L 2, and a W 10 L 1 PMOS cascode (gate on casc_p) now sits on the
output side only, so the output device's drain no longer follows vdda. The boost gain is kept and
the offset under ripple falls to 2.6 mV per volt at ff_hot with ideal bias lines. With the final
input pair the boost loop keeps 74.0 deg and the CTIA loop 66.2 deg at worst
(`signoff sim signoff/weicds.toml stability --corner CORNER`, every corner and ff_hot at 3.0 V).

A trial without the tail cascode, with the wells on the tail, read 60.5 deg for the CTIA loop at
tt, against 67.2 deg with it, so the cascode stays in for margin as well as for supply rejection.
