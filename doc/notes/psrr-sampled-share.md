# Supply rejection: what .ac of the phases cannot see

The psrr bench first took the long frame's worst pixel from .ac alone: the transfer from vdda to
a hold capacitor while it samples, counted twice, and to vout while a pixel is read. A transient
of ten short frames under 10 mV at 1.13 MHz agreed with that prediction pixel by pixel within 5%
on the old channel (2.6 mV of change at tt). Once the CTIA, the reference and the amplifier were
mended, the same check was off by 94 to 168%: the changes were about 0.02 mV, with the right size
but shifted by about 85 degrees from frame to frame.

So something that .ac does not hold was as large as what it does. The bench now runs the short
frames in three timings (frame_len 10 and 12, read_slot 0 and 3), fits each run's pixels with a
sine of the ripple and the two banks' dark levels (misfit under 1.3%), and solves the three fits
for the shares at the reset sample, the signal sample and the read. At 683 kHz each sample
carries about 4 e- per mV where .ac puts about 2, while the read matches .ac. The sampling
switch's channel charge follows its gate's high level, vdda, and explains about a third of the
difference by hand. The rest is not found yet. The bench adds the excess at 683 kHz across the
curve, which leaves the vdda row at 10.5 to 12.1 e- per mV (runs/psrr.md).
