Written by `make sim-record` from the output of each `make sim` below. Do not edit.

# make sim

## make sim CORNER=tt TEMP=27 VDD=3.3

```
conditions: tt, 27 C, vdda 3.3 V, vddl 1.8 V
passives: res nom (as the tt corner), cap nom (as the tt corner)
netlists: core extracted from build/layout/weicds_core.gds, the other blocks from their schematics
pixel_v = 1.50961 V (output at the end of valid, 5e5 electrons in a 1200-slot frame)
dark_v = 1.99964 V (dark pixel of bank A, frame bench)
signal_mv = 490.03 mV
gain_uv_per_e = 0.9796 uV/e- (frame bench)
signal_e = 500218 e- at that gain
valid_us = 202.835 us (end of the first valid pulse)
ready_us = 2.334 us
ctia_peak_v = 3.3075 V
idda_ma = 2.0635 mA (vdda, 5 to 150 us)
power_mw = 6.809 mW (vdda only)
```

## make sim CORNER=ss TEMP=-20 VDD=3.0

```
conditions: ss, -20 C, vdda 3.0 V, vddl 1.8 V
passives: res high (as the ss_cold corner), cap high (as the ss_cold corner)
netlists: core extracted from build/layout/weicds_core.gds, the other blocks from their schematics
pixel_v = 1.56880 V (output at the end of valid, 5e5 electrons in a 1200-slot frame)
dark_v = 2.00225 V (dark pixel of bank A, frame bench)
signal_mv = 433.44 mV
gain_uv_per_e = 0.8665 uV/e- (frame bench)
signal_e = 500235 e- at that gain
valid_us = 202.835 us (end of the first valid pulse)
ready_us = 2.334 us
ctia_peak_v = 3.0058 V
idda_ma = 1.3370 mA (vdda, 5 to 150 us)
power_mw = 4.011 mW (vdda only)
```

## make sim CORNER=ff TEMP=85 VDD=3.6

```
conditions: ff, 85 C, vdda 3.6 V, vddl 1.8 V
passives: res low (as the ff_hot corner), cap low (as the ff_hot corner)
netlists: core extracted from build/layout/weicds_core.gds, the other blocks from their schematics
pixel_v = 1.43689 V (output at the end of valid, 5e5 electrons in a 1200-slot frame)
dark_v = 1.99515 V (dark pixel of bank A, frame bench)
signal_mv = 558.26 mV
gain_uv_per_e = 1.1102 uV/e- (frame bench)
signal_e = 502868 e- at that gain
valid_us = 202.835 us (end of the first valid pulse)
ready_us = 2.334 us
ctia_peak_v = 3.6098 V
idda_ma = 3.4098 mA (vdda, 5 to 150 us)
power_mw = 12.275 mW (vdda only)
```
