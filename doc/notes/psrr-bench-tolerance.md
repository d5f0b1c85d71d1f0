# Supply-rejection bench: dark pixels wandered at the default tolerance

The psrr bench's short frames compare dark pixels under a 10 mV ripple. At ngspice's default
reltol of 1e-3 the same dark pixel of one bank moved by up to 0.17 mV from frame to frame in a
run with no ripple at all (tt, frame_len 10, reads 3 to 10), as much as the ripple moved it once
the CTIA and the reference had been mended. The absolute dark level also sat 1.9 mV away from
the level at 1e-5.

The short-frame runs now set reltol to 1e-5, where the same pixels repeat within 10 uV. They take
about 2.5 times as long (2.5 minutes a run at tt). The row benches keep the default, because they
judge differences of millivolts between pixels of one run.
