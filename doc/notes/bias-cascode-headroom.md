# Reference: p cascode bias out of headroom

The first p cascode bias stacked a wide diode (W 40, L 1) with its well on vdda over a p unit.
At ss_cold and 3.0 V the wide diode's body effect made the stack about 2.9 V tall, so pcb sat near
0.13 V and its sink xmn9 was in triode. pcb then moved with vdda, the p cascodes no longer held
xmp1's drain, and the unit currents still changed by 0.56% per volt at 10 kHz, with 0.045 V
between xmn9's drain voltage and vdsat (bias_psrr, ss_cold, schematic, run on that stack).

The wide diode now has its well on its own source. With a wide bottom diode (W 40, L 1) in the
stack, the other corner failed instead. At ff_hot the low thresholds left xmp1 and xmp3 only
0.084 V above vdsat, and the 10 kHz figure was 0.23% per volt (bias_psrr, ff_hot). The bottom
diode is now half a p unit (W 5, L 2), which leaves at least 0.31 V at the three corners (xmn9 at
ss_cold is the least).
