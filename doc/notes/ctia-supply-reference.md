# CTIA: supply rejection held back by the reference

After the changes in doc/notes/ctia-supply-paths.md, ctia_psrr reads -44.8 dB at tt, -45.3 dB at
ss_cold and -43.6 dB at ff_hot at worst from 10 kHz to 1 MHz, against -50 dB (goal -52 dB)
(`signoff sim signoff/weicds.toml ctia_psrr --corner CORNER`, schematic). The row is missed by
4.7 to 6.4 dB. The copy with ideal bias lines reads -54.4, -53.4 and -54.1 dB, so the CTIA on its
own meets the goal and the rest comes from the reference.

The beta multiplier's current rises with vdda by about 5% per volt below 100 kHz and by 14 to 23%
per volt at 1 MHz, and vbn and vbp carry it alike. Every current of the CTIA follows, and the
tail node, which now carries the pair's wells, moves with the pair's Vsg. No filter inside the
CTIA can reach down to 10 kHz, because its settling after power-down must stay under about
0.3 us for the lag and wake-up rows. A 40 kOhm filter resistor gained only 1.6 dB (-46.4 dB at tt,
-45.2 dB at ff_hot) and was not kept.

Not mended here. Two ways are open. The reference could follow vdda about 10 dB better up to
1 MHz (cascoded mirrors in its core and outputs, and its core nodes decoupled to their own rails),
which would reach the other blocks' bias lines too. Or the pair's wells could sit on a node that follows the
tail only very slowly (for example through a pseudo-resistor onto a capacitor to vss), which
would take the gate-to-body capacitance off the tail. That needs its own study of leakage at 85 C
and of power-down, and an estimate from the probes puts the gain near 4 dB.

The reference now has cascoded core and output mirrors and cancels vbp's capacitive load current,
and ctia_psrr reads -54.7, -54.0 and -53.8 dB at tt, ss_cold and ff_hot
(doc/notes/bias-supply-rejection.md).
