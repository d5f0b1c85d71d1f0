# Model photon transfer curve at tt

Written by `make model-records` (scripts/model_records.tcl) from the real-number model. Do not edit.

The model's parameters come from `signoff sim signoff/weicds.toml model --corner tt`, at x1,
and the read noise from `signoff sim signoff/weicds.toml noise --corner tt`. These are model figures.
Shot noise is drawn from each step's charge and the read noise of the noise bench's estimate at
tt, 178.8 uV at the CTIA's output, is added to each signal sample, both from seed 7.
Each level is 64 frames of frame_len 10. Signal and noise are in electrons at the model's
gain of 0.9817 uV/e- at the output, fitted from 100 to 1,000,000 electrons.
A shot-noise-limited pixel has noise near the square root of its signal. The noise is each bank's
own variance, averaged over the two banks, so the banks' offset difference stays out of it. With
32 frames a bank the variance is known to about 25% (one sigma).

| Charge (e-) | Signal (e-) | Noise (e- rms) | Square root of signal |
|---|---|---|---|
| 0 | 0 | 172.4 | - |
| 100 | 127 | 178.5 | 11.3 |
| 300 | 322 | 178.9 | 18.0 |
| 1000 | 994 | 190.2 | 31.5 |
| 3000 | 3040 | 202.9 | 55.1 |
| 10000 | 10012 | 225.7 | 100.1 |
| 30000 | 29999 | 233.7 | 173.2 |
| 100000 | 100115 | 381.4 | 316.4 |
| 200000 | 200173 | 528.1 | 447.4 |
| 400000 | 400141 | 565.3 | 632.6 |
| 600000 | 600107 | 906.1 | 774.7 |
| 800000 | 799927 | 783.1 | 894.4 |
| 1000000 | 999726 | 1014.5 | 999.9 |
| 1200000 | 1199758 | 1322.1 | 1095.3 |
