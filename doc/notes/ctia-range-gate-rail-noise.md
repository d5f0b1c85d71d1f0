# CTIA: noise of the range gate rail

An on series switch's channel is part of the summing node, so its gate couples the gate rail's
noise into pix. With W 2 switches and rail diodes of W/L 20 at L 1, the CTIA term of the noise
estimate rose from 114.6 uV (switches as noiseless resistors) to 117.6 uV with the switches'
gate capacitance standing in, a share of about 26 uV at the hold. Its spectrum fell as 1/f up to
about 300 kHz, from the reference's lines through the rail's p unit and from the diodes' own
flicker noise. Wider switches made it worse (129.5 uV at W 6).

The switches are now W 1, which halves the coupling, and the diodes are W 80, L 4 at the same
W/L, 16 times the area against their flicker noise. The noise bench reads the rail's share as
noise_ctia_rail_uv, 13.18 uV at tt. A 0.5 pF capacitor on each in-use gate line keeps the kT/C of
its driver's on-resistance off the gates.

Runs: `signoff sim signoff/weicds.toml noise --corner tt` on temporary copies of the CTIA, schematic
CTIA with the core extracted.
