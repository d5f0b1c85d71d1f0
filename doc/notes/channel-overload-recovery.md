# Recovery from overload

A pixel far beyond full scale drives the CTIA to its rail, so the signal hold capacitor of its
bank samples 2.4 to 3.2 V above the dark level. That charge stays on the capacitor until the bank
samples again two frames later, and the dark pixel taken then read as a little light. The overload bench
reads the next two pixels of each bank after pixels at 1.5, 3 and 10 times full scale (1.5x on
bank A, 3x on B, 10x on A) and prints the worst distance from the quiet dark level as
overload_mv. Before the fix it read 1.075 mV at tt, 1.741 mV at ss_cold and 1.183 mV at ff_hot,
each on the second pixel after the 3x overload, which is the next one sampled on the overloaded
bank B.

## Finding the node

We saved every node of the channel in the overload bench at ss_cold and compared each level in a
dark frame after the overload with the same slot of a dark frame after a dark one. pix, vbn, vbp,
vref_ctia and the CTIA's internal nodes were back within 3 uV by the end of the next reset
sample, so nothing in the CTIA or the reference keeps the overload. The hold nodes did:

| Frame after the 3x pixel (bank) | Node | Moved by | When |
|---|---|---|---|
| second (B) | sb | +1.04 mV | still settling from the kick when s2 opened, while ctia_out was within 0.07 mV |
| second (B) | rb | -0.82 mV | while sb fell 2.38 V during its own sample, after rb had been sampled |
| first (A) | sa | -0.69 mV | when pre pulled gate_sig down from the overload level before the read |

The first two add up to the 1.74 mV of the second pixel. The third is the 0.41 mV of the first
pixel, on the other bank.

## Signal sample one slot longer

s1 and s2 now close in slot frame_len-4 instead of frame_len-3 and still open at the end of slot
frame_len-2, so the CTIA and the sampling path get three slots instead of two to bring the old
charge of the hold capacitor back. The sampling edge, the CDS interval and every timing row stay
where they were. The kick decays by about 64 times a slot at ss_cold, so the sb term drops from
1.04 mV to about 0.02 mV. With this alone the bench read 1.013 mV at tt, 0.757 mV at ss_cold and
1.334 mV at ff_hot, each on the same pixel. The rb term was now the larger one and grows with the
swing, which is widest at ff_hot. At ff_hot the kick had already settled in two slots, and the
figure rose from 1.183 mV. We did not trace that rise, because the shields below brought it down
to 0.730 mV.

## Coupling between the hold tracks

The rb term is coupling from sb. The extraction gave 0.84 fF between rb and sb and 0.64 fF
between ra and sa, and the shields between the hold tracks ended at the bottom of the array, so
the tracks ran bare from there down to their rails (doc/notes/layout-hold-track-ends.md). With the
shields carried down to the last hold rail, these couplings are 0.33 and 0.36 fF.

## Result

| Corner | Before | Longer sample only | Longer sample and shields |
|---|---|---|---|
| tt | 1.075 | 1.013 | 0.418 |
| ss_cold | 1.741 | 0.757 | 0.520 |
| ff_hot | 1.183 | 1.334 | 0.730 |

Every figure is overload_mv in mV from `signoff sim signoff/weicds.toml overload --corner
CORNER` on the extracted core. The worst is now the first pixel read after an overload on the
other bank (0.56 mV at ff_hot) and the second pixel of bank A after the 10x pixel (0.73 mV at
ff_hot).

The second of these is the hold coupling that is left on bank A (0.36 fF). The first is the sa
term, which neither change touches. The follower gate keeps the last pixel it read until pre pulls
it to vss before the next read, and that step reaches the signal hold capacitor of the next bank
through the 0.75 fF between gate_sig and each signal hold node. The same path fits the lag row of
the frame bench (0.80 mV at ff_hot), where a dark pixel is read right after a bright one of the
other bank.
