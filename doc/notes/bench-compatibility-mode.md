# Side runs must use the same ngspice compatibility mode as signoff

Decks rerun by hand from a signoff run folder, with one cell swapped, gave bus settling
figures that disagreed with `signoff sim` by up to 30 ns at ss_cold. signoff's runs print
"Compatibility modes selected: hs a", and a plain `ngspice -b` does not. With
`set ngbehavior=hsa` in a .spiceinit beside the deck, the unchanged cell reproduced
signoff's settle figures exactly (46.834, 49.579, 69.931 and 48.120 ns at ss_cold). Any side
run must set it, and every figure we keep still comes from `signoff sim`.
