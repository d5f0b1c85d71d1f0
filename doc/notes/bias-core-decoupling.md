# Reference: decoupling the core nodes slowed the start

We tried a 30 x 30 um MIM capacitor from ncore to vss and another from pcore to vdda (about
1.8 pF each) to hold the core nodes to their rails at 1 MHz. The core then settled from its
start-up overshoot much more slowly, because its loop gain near the operating point is close to
one. startup read 2.57 us at ss_cold against 2 us (`signoff sim signoff/weicds.toml startup
--corner ss_cold`, schematic), and with the cancellation capacitors in place ctia_psrr gained
nothing from them (-53.9 dB at ss_cold, against -54.0 dB without).

The capacitors were removed. xcc (about 9 fF from vdda to the n cascode's source) cancels the
vss-side coupling onto pcore and costs no time, and start_us is 1.64 us at ss_cold.
