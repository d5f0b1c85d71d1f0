Written by `make psrr-record` from `signoff sim signoff/weicds.toml psrr --corner CORNER` at each corner below. Do not edit.

# Supply rejection

Each figure is the worst change of a dark pixel of the 1200-slot frame for 1 mV of sine ripple on the supply, referred to the input in electrons. The curve comes from .ac runs of the whole channel (extracted core) held in its sampling and read phases, with the reset and signal samples and the read taking the ripple at any phase, so that their shares add. Short frames under 10 mV at 683 kHz on vdda, in three timings, separate the shares at the reset sample, the signal sample and the read, switch injection included. What their sum exceeds the .ac figure by at 683 kHz is added to the whole vdda curve, as if it were flat. vddl gets no transient.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdda, worst from 10 kHz to 1 MHz (e-/mV) | 10.5 | 12.1 | 10.5 |
| at (kHz) | 802 | 802 | 802 |
| .ac alone, worst from 10 kHz to 1 MHz (e-/mV) | 5.92 | 7.7 | 5.98 |
| .ac, the sampled CTIA output at the worst (e-/mV) | 4.12 | 5.04 | 3.79 |
| .ac, the read path at the worst (e-/mV) | 1.8 | 2.65 | 2.19 |
| vdda, worst to 6.3 MHz (e-/mV) | 90.9 | 131 | 62.3 |
| vddl, worst from 10 kHz to 1 MHz (e-/mV) | 1.09e-09 | 1.45e-09 | 9.23e-10 |
| short frames, reset sample share at 683 kHz (e-/mV) | 4.05 | 4.45 | 3.95 |
| short frames, signal sample share (e-/mV) | 4.29 | 4.75 | 4.16 |
| short frames, read share (e-/mV) | 1.7 | 1.81 | 2.27 |
| short frames, sum (e-/mV) | 10 | 11 | 10.4 |
| .ac at 683 kHz (e-/mV) | 5.5 | 6.57 | 5.84 |
| short frames, worst misfit (%) | 0.5 | 0.8 | 0.5 |
| Cint (fF) | 160.23 | 182.47 | 139.61 |

## The curves (e- per mV)

| Frequency (kHz) | vdda tt | vdda ss_cold | vdda ff_hot | vddl tt | vddl ss_cold | vddl ff_hot |
|---|---|---|---|---|---|---|
| 10 | 10.2 | 10.6 | 10.5 | 6.91e-15 | 8.59e-15 | 9.61e-14 |
| 13 | 10.2 | 10.6 | 10.5 | 1.16e-14 | 1.47e-14 | 1.3e-13 |
| 16 | 10.2 | 10.6 | 10.5 | 1.97e-14 | 2.53e-14 | 1.77e-13 |
| 20 | 10.2 | 10.6 | 10.5 | 3.42e-14 | 4.43e-14 | 2.46e-13 |
| 25 | 10.2 | 10.6 | 10.5 | 6.03e-14 | 7.87e-14 | 3.46e-13 |
| 32 | 10.2 | 10.6 | 10.5 | 1.08e-13 | 1.42e-13 | 4.95e-13 |
| 40 | 10.2 | 10.6 | 10.5 | 1.96e-13 | 2.58e-13 | 7.21e-13 |
| 50 | 10.2 | 10.6 | 10.5 | 3.62e-13 | 4.78e-13 | 1.07e-12 |
| 63 | 10.2 | 10.6 | 10.5 | 6.76e-13 | 8.95e-13 | 1.62e-12 |
| 80 | 10.2 | 10.5 | 10.5 | 1.28e-12 | 1.7e-12 | 2.51e-12 |
| 101 | 10.2 | 10.5 | 10.5 | 2.45e-12 | 3.25e-12 | 4.01e-12 |
| 127 | 10.2 | 10.4 | 10.5 | 4.73e-12 | 6.29e-12 | 6.58e-12 |
| 159 | 10.1 | 10.3 | 10.4 | 9.22e-12 | 1.23e-11 | 1.12e-11 |
| 201 | 10.1 | 10.2 | 10.4 | 1.81e-11 | 2.41e-11 | 1.96e-11 |
| 253 | 9.99 | 10 | 10.4 | 3.56e-11 | 4.75e-11 | 3.55e-11 |
| 319 | 9.9 | 9.84 | 10.3 | 7.05e-11 | 9.4e-11 | 6.6e-11 |
| 401 | 9.82 | 9.68 | 10.3 | 1.4e-10 | 1.86e-10 | 1.25e-10 |
| 506 | 9.79 | 9.82 | 10.3 | 2.77e-10 | 3.7e-10 | 2.41e-10 |
| 637 | 9.93 | 10.6 | 10.3 | 5.51e-10 | 7.34e-10 | 4.7e-10 |
| 802 | 10.5 | 12.1 | 10.5 | 1.09e-09 | 1.45e-09 | 9.23e-10 |
| 1010 | 11.7 | 14.5 | 10.9 | 2.16e-09 | 2.87e-09 | 1.82e-09 |
| 1272 | 13.8 | 18.1 | 11.8 | 4.27e-09 | 5.62e-09 | 3.58e-09 |
| 1603 | 17 | 23.4 | 13.5 | 8.35e-09 | 1.09e-08 | 7.03e-09 |
| 2019 | 21.9 | 31 | 16.3 | 1.62e-08 | 2.09e-08 | 1.37e-08 |
| 2543 | 28.9 | 41.6 | 20.5 | 3.09e-08 | 3.92e-08 | 2.65e-08 |
| 3203 | 38.6 | 56 | 26.7 | 5.78e-08 | 7.18e-08 | 5.06e-08 |
| 4034 | 51.7 | 74.9 | 35.3 | 1.06e-07 | 1.28e-07 | 9.45e-08 |
| 5081 | 68.9 | 99.5 | 47 | 1.88e-07 | 2.23e-07 | 1.73e-07 |
| 6400 | 90.9 | 131 | 62.3 | 3.26e-07 | 3.78e-07 | 3.07e-07 |
