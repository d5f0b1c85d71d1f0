# Bare hold track ends coupled the hold capacitors

After a pixel at 3 times full scale on bank B, the next reset sample of bank B dropped by 0.82 mV
while sb fell 2.38 V during its own signal sample (overload bench, ss_cold, every node saved). The
extraction gave these couplings between the hold nodes (fF):

| Pair | Before | After |
|---|---|---|
| rb, sb | 0.84 | 0.33 |
| ra, sa | 0.64 | 0.36 |
| sa, rb | 0.65 | 0.25 |
| ra, rb | 0.38 | 0.35 |
| ra, sb | 0.32 | 0.28 |
| sa, sb | 0.27 | 0.23 |

We found the source by drawing the core with probe labels on the hold rails and extracting it with
parts erased. Doubling the rail pitch or removing the switch rows changed nothing, and removing
the array left 0.63 fF between rb and sb. The m5 shields between the hold tracks stopped at the
bottom of the array, so each track ran bare for 2 to 8 um down to its own rail, beside the other
tracks of its gap. An m4 vss sheet under those track ends took off only 0.09 fF.

Fix: the m5 shields run on down to 0.5 um below the sb rail. They cross the m3 rails with no via
and stay tied to the cap sheet in the dummy rows. DRC and LVS are clean (`make drc lvs`), the area
is unchanged (40988 um2), and the three control couplings of the core's configuration read
0.001, 0.002 and 0.012 fF as before (`make pex`). A signal sample after an overload now pulls the
reset sample of its bank 0.39 times as far on bank B and 0.56 times as far on bank A.
