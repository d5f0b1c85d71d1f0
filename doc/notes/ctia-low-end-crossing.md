# CTIA low end at ff, 85 C and 3.0 V

At the crossing of fast transistors and 85 C with the low supply (passives low), ctia_dc with the
reference's own bias reads a low end of 0.377 V, above the 0.3 V that the CTIA should reach. It
is the same failure as at ff_hot (0.397 V), covered in the note on the low end of the output
range. The reference gives 1.5 times its nominal current there, the folding sinks' drains sit
near 0.2 V, and the output cascode leaves saturation a little above 0.3 V. The low supply does
not cause it, and the top end still reads 2.30 V.

Scratch copies of the bench tell the static part from the recovery. With the nodes probed at
this crossing, fold_r sits at 0.209 V once the loop regulates. While the low copy's output is
under about 0.33 V, the output cascode is in triode, the boost amplifier drives casc_r to
2.5 V and pix sags 7 mV below its reset level. The loop takes hold again near 0.33 V, and the
1% slope test is passed at 0.377 V while pix recovers. Reset to 0.1 V the copy reads 0.376 V,
and reset to 0.3 V it reads 0.336 V (0.341 V at ff_hot). In operation the output starts at the
0.4 V reset level and only rises, so the channel uses the range above about 0.35 V, where
the loop regulates. The inl bench at this crossing reads 0.0425% against 0.3%
(`signoff sim benches/crossings.toml inl --corner ff_hot_low_supply`, schematic).

Not mended. Lowering the sinks' drain level costs their output resistance at ff_hot and the CTIA
carries most of the noise budget, which has 1.2 e- of margin at tt.
