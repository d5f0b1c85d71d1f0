# Hold tracks over the plates coupled the four hold capacitors

The first drawn core ran each capacitor's m5 track straight down the array, over the plates of
the other three. Extraction gave 75 fF between sa and ra, rb and sa, and sb and rb. Every
sample then moved the floating hold nodes by about 3% of its step: sa lost 100 mV while ra, rb
and sb were sampled, and the core_step signal bus kept drifting after its step, so it settled
in 153 ns (rise) and 275 ns (fall) at tt against 34 and 20 ns for the schematic (`signoff sim
signoff/weicds_core.toml core_step --corner tt`, extracted, and the same with `--schematic`).

Fix: the tracks moved into two open gaps between mirrored column pairs, with a vss m5 line on
both sides of every track. Each unit reaches its track on m3, in a slot in the bottom-plate
sheet, under a vss m4 cover, and vss lines run in the gaps between rows and between the
switch columns. Hold-to-hold coupling is now under 1 fF, and the sample node couples 0.85 fF
to sb. The array is 26 um wider for it. core_step settles in 20 to 36 ns at tt on the
extracted core (`signoff run signoff/weicds_core.toml`).
