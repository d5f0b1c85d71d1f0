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

# settle, attempt 3: drawn core, loads at 375 uA and an 80 uA load diode

The rows now run on the extracted core, and the amplifier's reference side is at a quarter of
its former impedance (noise, attempt 3 onward). Both changed the reset bus. The drawn gate lines
(about 85 fF each) lower the charge sharing, and the reference side's current bends the reset
follower, so the bench's reset step fell to 0.925 V at ss_cold. The bench now drives the reset
step from a higher CTIA level (1.64 V against 1.54 V) so that every step is at least 1.0 V again.

Side runs of the ss_cold deck (ngspice by hand in signoff's compatibility mode, extracted
netlist edited, 0.93 to 0.95 V reset steps) separated the causes. At the top of a reset step the
reference side takes about 60 uA of the follower's 165 uA, so the bus slews slowly, and a bus
step kicks the shared load_bias by 16 mV through the loads' gate-drain overlap, which recovers
with the diode's resistance (about 8 ns) and moves both buses.

| Change, side run at ss_cold | reset rise (ns) | signal rise (ns) |
|---|---|---|
| none | 61.7 | 49.6 |
| reset load 1.5 times | 55.9 | 51.6 |
| both loads 1.5 times | 58.9 | 51.6 |
| reset load 1.5 times, load diode at twice the current | 39.8 | 60.5 |
| both loads 1.5 times, load diode at twice the current | 40.4 | 29.8 |

Change: both loads at W 750 (375 uA at tt), eight n units (80 uA) into a 160/1 diode, the same
overdrive as before. Drawn again with the same script (DRC and LVS pass,
`signoff run signoff/weicds_core.toml --only drc,lvs`).

Runs: `signoff sim signoff/weicds.toml settle --corner C`, extracted core.

| Figure (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| signal_rise_ns | 25.23 | 34.51 | 18.38 |
| signal_fall_ns | 44.43 | 48.51 | 41.56 |
| reset_rise_ns | 32.73 | 48.11 | 22.66 |
| reset_fall_ns | 21.03 | 26.71 | 18.26 |
| signal_step_v | 1.045 | 1.035 | 1.041 |
| reset_step_v | 1.029 | 1.009 | 1.021 |

Met at every corner with at least 26 ns to spare. Active power rose to 6.65 mW at tt
(`signoff sim signoff/weicds.toml power --corner tt`).
