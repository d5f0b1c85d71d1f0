# Noise bench: what lies under the sweeps

The CTIA deck sets its DC level with a 1 GH inductor from out to pix, which resonates with Cint
near 13 Hz. Below that the inductor closes the loop, and the density that ngspice gives there
falls by about 20 times (S f is flat at 8e-11 V2 from 30 Hz to 1 kHz and 4e-12 V2 below 3 Hz).
The CTIA sweep therefore starts at 100 Hz. Under it, the density is extrapolated as 1/f from its
value at 100 Hz and weighted with (2 pi f T)^2, which bounds the CDS weight from above. That
term is noise_ctia_below_uv, 0.70 uV at tt against 108.9 uV above 100 Hz.

The read path (followers and amplifier) is not CDS-weighted, so its 1/f noise grows by the
same amount in every decade. Its sweeps start at 0.1 Hz, and the 1/f extrapolation from the
density at 0.1 Hz down to 1 mHz (about a quarter hour of reading) is noise_read_below_uv, of
which noise_diffamp_below_uv is the amplifier's part. It reads 10.5 uV at tt. Both below-start
terms are added to the total.

| Figure (tt, schematic) | Sweeps from 10 Hz and 1 kHz | Sweeps from 100 Hz and 0.1 Hz, with the terms under them |
|---|---|---|
| noise_ctia_uv | 109.44 | 108.89 |
| noise_ctia_below_uv | | 0.70 |
| noise_followers_uv | 21.92 | 22.59 |
| noise_diffamp_uv | 106.72 | 108.38 |
| noise_read_below_uv | | 10.53 |
| noise_e | 167.7 | 168.8 |

Both columns come from `signoff sim signoff/weicds.toml noise --corner tt` on the same cells,
before and after the change to scripts/noise_bench.tcl. Going from 1 mHz down to 0.1 mHz would add
about 7 uV per decade in quadrature, about 0.3 e- on the total.
