# CTIA: RC filter on vbp

A 100 kOhm and 5 pF filter between vbp and every p unit in the CTIA took a further 4 uV off the
CTIA line (noise bench, tt, schematic). It failed the frame bench at tt. The first dark pixel of
bank A read 1.0 mV away from the others (lag -1.03 mV), because the filtered node starts at vdda
after power-down and is still settling by 0.1 mV a few microseconds later. That drift reaches
out by the same tail-node path as the noise. A 20 kOhm version gained only 2 uV, so the filter
was removed.

A faster filter (20 kOhm and 10 pF, 0.26 us) is now in place for supply rejection. It passes the
frame and wake benches (lag 0.651 mV at ff_hot, first pixel 0.15 mV after 4.42 us at ss_cold) and
takes about 2.4 uV off the CTIA line (doc/notes/ctia-supply-paths.md).
