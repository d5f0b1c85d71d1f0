# Followers' DC sweep slow in signoff's compatibility mode

The model bench swept both follower gates with a DC sweep from 0.2 V to vdd in 5 mV steps, and
that one run took 107 s at tt and over two minutes at ff_hot, longer than the transistor
channel's run beside it. ngspice started dynamic gmin stepping at about half of the sweep's
points under signoff's compatibility mode (hsa), and a plain `ngspice -b` without that mode did
not, so a side run outside signoff hid the cost. Holding bank B's switches on, so that its hold
nodes no longer float, halved the count of gmin steps, but the run still took 82 s at tt.

The sweep is now a slow transient ramp of the CTIA's output, 0.2 V to vdd in 20 us, which takes
about 4 s. The buses lag their gates by a uniform 0.2 mV at that rate, and the quadratic fit and
the headroom limit see no difference: the model bench with the ramp gave the same judged reads
within 2 uV of the run with the DC sweep at ff_hot (extracted core). On the shared machine the
bench's wall time went from 116, 121 and 156 s at tt, ss_cold and ff_hot to 93, 91 and 80 s,
although the channel's run now reads seven pixels in place of three, and that run is now the
longest of the bench's four.
