# settle, attempt 1: the followers' load bias filtered from vbn

Rows: settle_reset_rise, settle_reset_fall, settle_signal_rise, settle_signal_fall (at most
75 ns). Runs: `signoff sim signoff/weicds.toml settle --corner tt`, and `signoff run` at every
corner, schematic.

| Figure (ns) | tt before | tt after | ss_cold after | ff_hot after |
|---|---|---|---|---|
| signal_rise_ns | 94.98 | 51.39 | 73.82 | 44.42 |
| signal_fall_ns | 75.89 | 32.47 | 37.08 | 32.22 |
| reset_rise_ns | 83.49 | 56.19 | 57.49 | 104.23 |
| reset_fall_ns | 80.29 | 45.09 | 45.49 | 107.83 |

Change: 100 kOhm of high-po and 1 pF of MIM between vbn and the followers' n units. At ff_hot
the difference amplifier's output swing still dips vbn by 9 mV, and the reset bus drifts 0.7 mV
over the next 120 ns. Unmet at ff_hot after it.

# settle, attempt 2: amplifier bias isolated, follower load diode at 40 uA

The difference amplifier's tail and sink now take their gates through a local 100 kOhm and 2 pF
filter, so its output swing no longer reaches vbn. That uncovered a slower reset-bus tail at
ss_cold (82 ns): a bus step kicks the followers' shared load bias through the loads' overlap
capacitance. Doubling the load diode's current (40 uA into W/L 80) cut it. A try with 325 uA
loads instead made every figure worse (reset rise 89 ns at ss_cold) and was dropped.

| Figure (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| signal_rise_ns | 31.19 | 46.83 | 21.62 |
| signal_fall_ns | 15.17 | 49.58 | 13.22 |
| reset_rise_ns | 50.49 | 69.93 | 35.33 |
| reset_fall_ns | 37.89 | 48.12 | 29.23 |

Met at every corner after it (schematic; the extracted core is still to come).
