# Side runs must not copy a deck's tail from another corner

To sweep sizes quickly, ctia_psrr and startup decks were rebuilt by hand from one signoff run
folder, with the header of each corner and the deck's body from the tt run. The ff_hot and
ss_cold figures then disagreed with `signoff sim` (ideal-bias copy -52.9 dB against -54.1 dB at
ff_hot). signoff writes `.param vdd` and `.param vddl` again at the end of every run.sp, so the
body from the tt run reset the supply to 3.3 V at every corner. Side runs now strip those lines,
and with them the unchanged reference reproduced signoff's figures at all three corners. Every
figure we keep still comes from `signoff sim`.
