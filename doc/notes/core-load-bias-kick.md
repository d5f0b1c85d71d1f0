# Follower loads moved with the shared vbn line

In the first settle runs both buses crept by about 10 mV for 100 ns after either one stepped,
so every settle figure was 76 to 95 ns at tt. A run with an ideal source on the followers' n
units settled in 47 to 62 ns. The difference amplifier's slewing kicks vbn by a few mV through
its mirrors' gate-drain capacitance, and the followers' loads, biased from vbn through a diode,
followed.

Fix: vbn reaches the followers' n units through 100 kOhm of high-po with 1 pF of MIM (100 ns).
At tt the four settle figures dropped to 45 to 56 ns. At ff_hot the reset bus still drifts
0.7 mV after its step, so the amplifier's own bias is being isolated from its output as well.
