# Reference noise dominated the CTIA line

The first noise estimate gave 270 uV for the CTIA line at tt against about 85 uV planned.
ngspice's per-device summary between 10 kHz and 100 kHz put the reference's own n diode on top
(its 1/f noise), ahead of every CTIA device.

Fix so far: the reference's core devices grew to four times W and L each (same W/L, 16 times the
area), and the CTIA line fell to 186 uV. The output diodes stay unit devices so that vbn and vbp
still bias the mirrors exactly. An AC check then showed 0.74 V/V from vbp to the CTIA output,
mostly through the tail, so the CTIA itself passes bias noise that a balanced folded cascode
should reject. The noise row is still open.
