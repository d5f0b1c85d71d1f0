# CTIA: measuring the loop gain

Cint and the reset switch are inside the cell, so the loop cannot be cut by an inductor and
capacitor or a series source from the testbench. Two other methods were tried first.

Driving the non-inverting input and taking v(pix) / (v(inp) - v(pix)) left a floor near
-11 dB above 200 MHz. That floor is the common-mode path from the input through the tail node
into pix, and it corrupted the phase near crossover. Taking the plain node-splitting ratio
-Zop Zpo / (Zoo Zpp) from two current injections counts the switch as part of the loop. In
reset it read 2 dB instead of the amplifier's gain.

The loop bench (first `ctia_loop`, now the CTIA part of `benches/stability.sp`) injects a current at out and then at pix, inverts the 2x2 impedance matrix, and
takes the return ratio of the non-reciprocal part Yop - Ypo. Its low-frequency value equals gm
times the output resistance. Each copy has its own bias diodes, because the two copies interfered
through shared bias nodes at the 10 Hz resonance of the DC-feedback inductor with Cint.
