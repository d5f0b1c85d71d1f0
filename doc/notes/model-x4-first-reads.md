# First reads after wake-up at x4

model_x4 met its 3 mV at every corner, but at ss_cold its mid-scale figure (2.16 mV) is twice
that of its 25% and 90% pixels (0.68 and 0.69 mV) and of x1 at the same corner (0.91 mV). The
worst reads are the first two after wake-up, the dark pixel on A (-2.23 mV) and the first
mid-scale pixel, on B (-2.16 mV). The second mid-scale pixel, on A two frames later, is 0.73 mV
off.

A run of the bench's channel deck at x4, ss_cold, with the CTIA's output saved shows where it
comes from. From the end of rX to the end of sX the CTIA's output moves by 1.12 mV in the dark
frame 0, against 0.14 mV in the CTIA-alone run. Frame 1 comes up 1.43 mV short of its charge,
frame 2, with the same charge, 0.70 mV short, and the later pairs agree with each other within
10 uV. So for about two frames after wake-up some charge still reaches the summing node. The
same shift is there at x1, a quarter the size in volts: the first mid-scale read lies 0.65 mV
from the second at x1 and 2.88 mV at x4 at ss_cold, and 0.14 against 0.60 mV at tt. It is a
charge, not a property of x4, and 40 fF shows it four times larger.

The model has no such settling, since its parameters come from steady frames (the offsets from
each bank's second zero pixel). We leave the bench's pixel order as it is, because it is the one
that the x1 figures and their history use, and the row still holds at x4 with 0.84 mV to spare.
A pixel taken within two frames of wake-up at x4 and ss_cold should be expected to read up to
about 2 mV high.
