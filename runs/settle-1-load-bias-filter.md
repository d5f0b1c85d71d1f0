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
