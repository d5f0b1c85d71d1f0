# Block benches chose their bias from the supply

ctia_dc and diffamp_step fed their block from ideal bias currents picked by the supply voltage
(6.5 uA below 3.15 V, 16 uA above 3.45 V, else 10 uA), which stands for the reference's current
at the three locked corners only. At the crossings it gave the wrong current. The reference's
own figures (startup bench, schematic) against what the benches applied:

| Crossing | Reference | Bench |
|---|---|---|
| ff, 85 C, 3.0 V, passives low | 15.3 uA | 6.5 uA |
| ss, -20 C, 3.0 V, passives low | 10.3 uA | 6.5 uA |
| ff, 85 C, 3.6 V, passives high | 9.4 uA | 16 uA |

With 16 uA at ff and high passives, ctia_dc read 606 uA of CTIA current and a low end of
0.367 V, a case that no channel can reach. With 6.5 uA, diffamp_step showed 640 mV on the
amplifier's inverting input and 67 ns of bus settling at ss with low passives, against 116 mV
and 15 ns when the same deck is biased from the reference.

ctia_dc now takes vbn and vbp from a weicds_bias copy with the channel's mirror load on both
lines, so it follows process, temperature and the resistors as the channel does. At the locked
corners it moved little (tt 357 against 372 uA, low end 0.236 against 0.237 V). diffamp_step
still picks its bias from the supply, and its figures at the crossings should be read with that
in mind until it gets the same change.
