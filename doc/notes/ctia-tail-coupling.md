# CTIA: reference noise through the tail node

The reference's noise on vbp reached the CTIA output with a gain of 0.74 V/V from 1 kHz to
100 kHz, almost all of it through the tail mirror. A tail current change divides evenly between
the two inputs and cancels in the folded cascode, as it should. What does not cancel is the tail
node itself. It moves by the current change over the pair's transconductance, and with the pair's
bodies on the tail, both the gate-to-source and the gate-to-body capacitance of the pix-side
device tie that node to pix. The loop holds pix still, so Cint takes the charge and out moves by
about (Cgs + Cgb) / Cint times the tail voltage, which is flat in frequency. With 1 V on the tail
gate alone (tt, schematic, integrating) the tail moved 0.38 V, pix 9 mV and out 0.76 V, while the
two input currents differed by less than 2 % of their common change.

The pair's bodies now go to vdda and the pair has half its former gate area (W 134, L 0.5). That
removes the gate-to-body path and lowers the input capacitance on pix, which also lowers the
noise gain for every other source. The reference's share of the CTIA line fell from 99 uV to
about 25 uV (noise bench, tt, schematic). The tail still has about 1.2 V at ss_cold with the body
effect.

The wells later went back to the tail, because on vdda the gate-to-body capacitance put vdda on
pix at -14.7 dB. The tail is now cascoded, its gate filtered to vdda, and the pair is W 100, which
keeps the CTIA line at 113.3 uV (doc/notes/ctia-supply-paths.md).
