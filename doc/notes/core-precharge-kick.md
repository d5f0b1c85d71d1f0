# Precharge kicked the CTIA's reference

The first dark pixel after wake-up read 4.8 mV away from the later ones (frame bench, tt, read
slot 5). The follower gates were precharged to vref_ctia, and vref_ctia is also the CTIA's
non-inverting input behind its 1 kOhm source. With read slot 5, pre rises in the middle of slot 4
while the reset sample r1 is still closed. The first precharge pulled both gates down from vdda,
about 70 fF each, and the charge lifted vref_ctia long enough that the CTIA output was still
moving when r1 opened 83 ns later. Smaller kicks follow every bright pixel.

Fix: the gates are precharged to vss. Any fixed precharge level turns the charge sharing into a
fixed gain loss, so nothing else changes. After the change the first dark pixel matches the
later ones within 0.2 mV and the lag row reads 0.05 mV.
