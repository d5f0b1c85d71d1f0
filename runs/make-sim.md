Written by `make sim-record` from the output of each `make sim` below. Do not edit.

# make sim

## make sim CORNER=tt TEMP=27 VDD=3.3

```
conditions: tt, 27 C, vdda 3.3 V, vddl 1.8 V
passives: res nom (as the tt corner), cap nom (as the tt corner)
netlists: core extracted from build/layout/weicds_core.gds, the other blocks from their schematics
pixel_v = 1.51316 V (output at the end of valid, 5e5 electrons in a 1200-slot frame)
dark_v = 1.99978 V (dark pixel of bank A, frame bench)
signal_mv = 486.62 mV
gain_uv_per_e = 0.9791 uV/e- (frame bench)
signal_e = 497005 e- at that gain
valid_us = 202.835 us (end of the first valid pulse)
ready_us = 2.334 us
ctia_peak_v = 0.9714 V
idda_ma = 2.0717 mA (vdda, 5 to 150 us)
power_mw = 6.837 mW (vdda only)
```

## make sim CORNER=ss TEMP=-20 VDD=3.0

```
conditions: ss, -20 C, vdda 3.0 V, vddl 1.8 V
passives: res high (as the ss_cold corner), cap high (as the ss_cold corner)
netlists: core extracted from build/layout/weicds_core.gds, the other blocks from their schematics
pixel_v = 1.57146 V (output at the end of valid, 5e5 electrons in a 1200-slot frame)
dark_v = 2.00210 V (dark pixel of bank A, frame bench)
signal_mv = 430.65 mV
gain_uv_per_e = 0.8649 uV/e- (frame bench)
signal_e = 497887 e- at that gain
valid_us = 202.835 us (end of the first valid pulse)
ready_us = 2.334 us
ctia_peak_v = 0.9220 V
idda_ma = 1.3455 mA (vdda, 5 to 150 us)
power_mw = 4.036 mW (vdda only)
```

## make sim CORNER=ff TEMP=85 VDD=3.6

```
conditions: ff, 85 C, vdda 3.6 V, vddl 1.8 V
passives: res low (as the ff_hot corner), cap low (as the ff_hot corner)
netlists: core extracted from build/layout/weicds_core.gds, the other blocks from their schematics
pixel_v = 1.44147 V (output at the end of valid, 5e5 electrons in a 1200-slot frame)
dark_v = 1.99523 V (dark pixel of bank A, frame bench)
signal_mv = 553.76 mV
gain_uv_per_e = 1.1098 uV/e- (frame bench)
signal_e = 498972 e- at that gain
valid_us = 202.835 us (end of the first valid pulse)
ready_us = 2.334 us
ctia_peak_v = 1.0614 V
idda_ma = 3.4071 mA (vdda, 5 to 150 us)
power_mw = 12.266 mW (vdda only)
```
