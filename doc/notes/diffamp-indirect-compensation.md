# Indirect compensation: supply rejection won, noise and gain margin lost

We moved the compensation capacitor off stage1 and into a low-impedance cascode node of the
first stage, as the plan proposes, so that stage1 carries no capacitor to the output and follows
vdda through the mirror. The attempt is not in the cell, because it raised the amplifier's noise
past the noise row and left a gain margin of about 4 dB.

## What was built

| Device | Change |
|---|---|
| xm1, xm2 | drains moved to new nodes fold_out and fold_mirror |
| xm1c, xm2c | new NMOS cascodes, 240/0.5 (nf=24), gates on casc_gate, drains on stage1 and mirror |
| xbpc | new p unit (10/2) from bias_p into casc_gate, 10 uA |
| xcd2, xcd1 | two stacked n units (5/2) as the cascode bias, casc_gate near 2.2 V at tt |
| xccg | 1 pF on casc_gate |
| xcc | 4.8 pF from vout to fold_out in place of stage1 |
| xrz | removed |

## Results

All from the schematic, `signoff sim signoff/weicds.toml BENCH --corner CORNER`, against the
cell of today.

| Figure | Corner | Today | Attempt |
|---|---|---|---|
| vdda_vout_db_10k | tt / ss_cold / ff_hot | -54.0 / -57.9 / -50.8 | -64.0 / -61.7 / -69.2 |
| vdda_vout_db_1meg | tt / ss_cold / ff_hot | -35.4 / -31.7 / -39.9 | -48.8 / -46.0 / -51.8 |
| vdda_vout_db_worst | tt / ss_cold / ff_hot | -35.4 / -31.7 / -39.9 | -48.8 / -46.0 / -51.8 |
| diffamp_pm_deg | tt / ss_cold / ff_hot | 79.0 / not run / 74.8 | 82.5 / 88.7 / 71.1 |
| diffamp_dc_gain_db | tt / ss_cold / ff_hot | 52.8 / not run / 50.9 | 69.1 / 70.6 / 66.1 |
| settle, reset rise / fall, signal rise / fall (ns) | ss_cold | 47.4 / 26.6 / 34.7 / 46.2 | 49.0 / 27.1 / 35.4 / 45.1 |
| diffamp_step, bus rise / fall (ns) | ss_cold | 35.6 / 39.3 | 33.7 / 35.5 |
| noise_diffamp_uv | tt | 112.0 | 166.7 |
| noise_e | tt | 176.1 | 215 (row at most 200) |

With the amplifier alone on the ripple (a split-supply copy of the bench's deck) its own share at
1 MHz fell from -36.4 to -57.0 dB at tt, from -32.5 to -52.6 dB at ss_cold and from -41.3 to
-61.2 dB at ff_hot. What remains at 1 MHz comes mostly from casc_gate, which moves by 68 mV per
V there (the p unit's supply coupling and vbn's ripple through the mirror), and whose ripple
reaches fold_out and then vout through the capacitor. The bus route
(doc/notes/read-path-bus-ripple.md) then sets the total, so even this amplifier leaves the row
at -48.8, -46.0 and -51.8 dB.

## Why it failed

The noise rose between 100 MHz and 1 GHz. Up to 100 MHz the output spectrum matched today's
(97 against 96 uV integrated from 0.1 Hz), but the total to 10 GHz went from 107 to 160 uV
(noise bench's amplifier deck at tt). The loop gain of the
stability bench shows why. The cascode and the capacitor form a left-half-plane zero near
gm_c / (2 pi Cc), about 83 MHz by hand, right at the crossover, so the loop gain stays between
-0.3 and -3 dB from 90 to 210 MHz instead of falling. The phase reaches -180 deg at 252 MHz with the gain
at -4.2 dB, so the gain margin is about 4 dB, and the closed loop peaks there. The phase margin
row (82.5 deg at tt) does not see this, because it reads the first crossing only. The stability
bench now prints diffamp_gm_db, which also counts the highest loop gain wherever the phase lies
beyond -180 deg. Side runs of its deck with this attempt's OTA (ngspice by hand in signoff's
compatibility mode) read 4.2, 4.5 and 4.6 dB at tt, ss_cold and ff_hot.

The shelf sits near beta gm1 / gm_c, where beta is the feedback factor, so it does not move with
Cc. Side runs at tt confirmed this: 6 pF with a 480/0.5 cascode and 4 pF on the output gave
136 uV (amplifier deck alone, against 106 uV today) and a 3.4 dB shelf, and a narrow cascode
(40/1 or 20/2) made the loop unstable. A resistor in series with Cc lowers the zero and made it
unstable too. A cascode with twice the input pair's gm would need its own current of roughly
150 to 200 uA each side, which the power row does not leave.

The cascode's own noise current also reaches stage1 once Cc shorts fold_out above about
700 kHz, so xm1c counted as much as an input device (76 uV at tt, amplifier deck, from the
per-device summary).
