# weicds datasheet

weicds is one readout channel of a long linear visible-light sensor on SKY130 (sky130A, g5v0d10v5
devices), delivered as a hard macro. It turns the photodiode's charge into a correlated-double-
sampled voltage at a 6 MHz pixel rate. A CTIA integrates the charge on a 160 fF MIM capacitor, so
1.0 V at its output is one million electrons. Each channel takes its own static gain code, which
leaves part of that capacitor out of use for a conversion gain of 2 or 4 uV/e-. Two banks of 2 pF hold capacitors, A and B,
alternate frame by frame. Each takes a reset sample right after the CTIA's reset and a signal
sample at the end of integration, and is read out while the other bank samples the next frame.
Two PMOS source followers copy the read bank's samples onto 3 pF buses, and a resistive
difference amplifier forms reset minus signal about vref_out. The output falls with light, from
about 2.01 V dark by about 1 mV per thousand electrons.

## Block diagram

```
 pix ─┬─[CTIA]──ctia_out──12k──┬─r1─[C_RA]─sel_a─┐            ┌─ rst bus 3 pF ─┐
      │  Cint 4 x 40 fF        ├─s1─[C_SA]─sel_a─┼─┐ pre→vss  │                │
 0.2 pF + I_pd  reset switch   ├─r2─[C_RB]─sel_b─┘ ├─[SF rst]─┘   [diff amp x1.1]── vout (2 pF)
                               └─s2─[C_SB]─sel_b───┴─[SF sig]── sig bus 3 pF ─┘     vref_out
 clk, rst_n, pd, frame_len, read_slot, gain ─[sequencer, 1.8 V]─[kit buffers]─[11 level shifters]
 [beta-multiplier reference, start-up, power-down] ─ vbn, vbp to every block
```

The bank, the followers and the select switches form the drawn core (doc/layout.png), 40988 um2.
The reference, CTIA, difference amplifier and level shifters are schematics, and the sequencer
(rtl/weicds_seq.sv) is synthesised with the kit's sky130_fd_sc_hd cells.

## Pins

| Pin | Level | Function |
|---|---|---|
| vdda | 3.0 to 3.6 V | analog supply |
| vddl | 1.62 to 1.98 V | logic supply, sequencer and the level shifters' inputs |
| vss | 0 V | the one ground |
| pix | about 0.4 V | CTIA input, the photodiode's cathode (photodiode and its 0.2 pF are off-macro) |
| vref_ctia | 0.4 V | CTIA reference, driven through 1 kOhm or less |
| vref_out | 2.0 V | output reference, driven through 100 Ohm or less |
| vout | about 1.0 to 2.0 V | CDS output, sampled at the falling edge of valid, into 2 pF |
| clk | vddl | 6 MHz pixel clock, one slot of 166.7 ns a period |
| rst_n | vddl | sequencer reset, low active, released on a rising clk edge |
| pd | vddl | power-down request, high is off, asynchronous. Held high at power-up until vdda and vddl have settled. |
| frame_len[11:0] | vddl, static | frame length in slots, 10 to 4095 (smaller values act as 10) |
| read_slot[11:0] | vddl, static | this channel's read slot (values at or past frame_len act as frame_len-1) |
| gain[1:0] | vddl, static in a frame | gain code: 0 is x1 (160 fF), 1 is x2 (80 fF), 2 and 3 are x4 (40 fF) |
| range[1:0] | vddl | range at which the pixel now read was integrated (0, 1 or 2), valid with valid |
| ready | vddl | high once the wake-up count has ended and frames run |
| valid | vddl | high for one slot, vout is sampled at its falling edge |

rst_n has no synchroniser in the sequencer. Its release is timed against clk in the flow, so the
sensor's controller must release it on the clock (within a quarter slot of a rising edge).
frame_len and read_slot must only change in reset or power-down. gain may change from frame to
frame. The sequencer latches it in the middle of slot 0, so the controller must settle it within a
quarter slot of a rising edge, as for rst_n, and keep it there until the next frame's latch.

## Operating conditions

| Condition | Range |
|---|---|
| Analog supply vdda | 3.0 to 3.6 V |
| Logic supply vddl | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Pixel clock | 6 MHz |
| Product frame | 1200 slots (200 us), read_slot 0 |
| Full scale | 1.0 V at the CTIA's output: 1,000,000 e- at x1, 500,000 at x2, 250,000 at x4 |

Every figure below holds at three corners: tt (3.3 V, 27 C, vddl 1.8 V), ss_cold (slow
transistors, 3.0 V, -20 C, high resistance and capacitance, vddl 1.62 V) and ff_hot (fast
transistors, 3.6 V, 85 C, low resistance and capacitance, vddl 1.98 V).

## Timing

One clk period is one slot. A frame is frame_len slots, and frame k samples bank X (A for even k,
B for odd k) while bank Y, which holds frame k-1's pixel, is read. The diagram shows frame_len 12
and read_slot 4, in half slots. rst, rX and sX change on rising clk edges and pre on falling
edges, so a precharge edge never meets a sampling or select edge. vout is sampled at the falling
edge of valid, while sel still holds the follower gates on their hold capacitors.

```
slot      | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |10 |11 | 0
rst       ‾‾‾‾‾‾‾‾\_______________________________________/‾‾‾
rX        ____________/‾‾‾‾‾‾‾\_______________________________
sX        ________________________________/‾‾‾‾‾‾‾‾‾‾‾\_______
pre       ______________/‾‾‾\_________________________________
sel of Y  ____________________/‾‾‾‾‾‾‾‾‾\_____________________
valid     ________________________/‾‾‾\_______________________
unit lines══X═══════════════════════════════════════════════X═
```

| Event | Slots |
|---|---|
| CTIA reset | 0 and 1 |
| reset sample rX | 3 and 4 |
| signal sample sX | frame_len-4 to frame_len-2 |
| CDS interval | frame_len-6 slots |
| pre | middle of read_slot-1 to middle of read_slot |
| sel of the read bank | start of read_slot+1 to middle of read_slot+3 |
| valid | read_slot+2, output sampled at its end |
| gain latched onto the unit lines (range switches) | middle of slot 0, while rst is high |

sX closes a slot earlier than the sample needs. When a bank samples again, its signal hold
capacitor still holds the pixel of two frames before, and after an overload that is up to 3.2 V
away from the new level. With three slots the kick decays to about 0.02 mV at ss_cold, and only
the opening edge at the end of slot frame_len-2 sets the sample.

The first frame after rst_n or a wake-up has sampled nothing on bank Y, so neither sel nor valid
rises in it. Power-down sets pd_a at once, with no clock edge, and so turns the reference off,
holds the CTIA in reset, opens every sampling and select switch and pulls both follower gates to
vdda. In power-down the difference amplifier holds vout at vss (within 4 uV at every corner in
the wake bench), the signal bus follows it to within 30 uV of vss, and the reset bus rests at
vref_out through the resistor network, so that a channel wakes from the same levels however long
it slept. pd is released through two flip-flops, then the sequencer counts 12 slots before it starts
frame 0 and raises ready.

At power-up, pd must be held high until vdda and vddl have settled. The reference then starts on
the release of pd, as in a wake-up. With pd low through a slow supply ramp the reference stayed
off at 85 C on fast devices, and the channel then gives no output until pd is pulsed.

## Performance

Each figure is the worst over the three corners, from CI's `signoff run signoff/weicds.toml` (and
signoff/weicds_core.toml for the drawn core's rows) on a clean clone of commit 61fd72a, bench
named, unless the run column says otherwise. "Extracted core" means that the channel ran
with the drawn core's extracted netlist and the other blocks as schematics, "schematic" that the
block's schematic alone was simulated, "estimate" that the figure comes from `.noise` and kT/C
terms, and "model" that it comes from the real-number model. The sequencer's figures come from
Icarus and from its routed layout.

| Row | Limit | Worst | Corner | Source | Run |
|---|---|---|---|---|---|
| Conversion gain, typical | 0.95 to 1.05 uV/e- | 0.982 | tt | extracted core | frame |
| Conversion gain, every corner | 0.8 to 1.2 uV/e- | 0.851 to 1.137 | ss_cold, ff_hot | extracted core | frame |
| INL, 2% to 95% of full scale | 0.3% | 0.086% | ss_cold | extracted core | inl |
| Input-referred noise | 200 e- rms | 178.4 | tt | estimate, extracted wiring | noise |
| Bus settling to 1 mV, reset rise / fall | 75 ns | 47.1 / 26.9 | ss_cold | extracted core | settle |
| Bus settling to 1 mV, signal rise / fall | 75 ns | 34.2 / 44.8 | ss_cold | extracted core | settle |
| Bank A to B offset at mid-scale, sigma of 30 samples | 2 mV | 0.122 | tt | extracted core | offset |
| Active power at 3.3 V | 7.5 mW | 6.65 | tt | extracted core | power |
| Power-down current, vdda + vref_out + vref_ctia | 2 uA | 0.276 | ff_hot | extracted core | powerdown |
| Wake-up to first pixel within 1 mV | 5 us | 4.42 | ss_cold | extracted core | wake |
| CTIA phase margin, reset and integrating | 60 deg | 66.3 | ss_cold | schematic | stability |
| Difference amplifier phase margin, 2 pF | 60 deg | 74.3 | ff_hot | schematic | stability |
| Reference start-up, 1 us supply ramp with pd low, and pd release | 2 us | 1.64 | ss_cold | schematic | startup |
| Noise, stretch | 140 e- rms | 178.4 (missed) | tt | estimate, extracted wiring | noise |
| Dynamic range, stretch | 74 dB | 73.39 (missed) | ff_hot | estimate, extracted wiring | noise |
| Lag, dark after bright, read slot 5 (own row) | 1 mV | 0.697 | ff_hot | extracted core | frame |
| Dark spread, read slot frame_len-1 (own row) | 1 mV | 0.316 | ss_cold | extracted core | frame_late |
| INL under constant light, 40-slot frames (own row) | 0.3% | 0.132% | ss_cold | extracted core | inl_light |
| CTIA phase margin at ff, 85 C, 3.0 V (own row) | 60 deg | 68.3 | ff_hot at 3.0 V | schematic | stability |
| CTIA gain-boost loop phase margin (own row) | 60 deg | 73.9 | ff_hot | schematic | stability |
| Difference amplifier gain margin, 2 pF (own row) | 10 dB | 24.96 | ff_hot | schematic | stability |
| Overload recovery, next two dark pixels of each bank after 1.5 to 10 times full scale (own row) | 1 mV | 0.583 | ss_cold | extracted core | overload |
| vdda ripple against a dark pixel of the 1200-slot frame, 10 kHz to 1 MHz (own row) | 10 e-/mV | 12.59 (missed, open) | ss_cold | .ac and short frames, extracted core | psrr |
| vddl ripple against a dark pixel, 10 kHz to 1 MHz (own row) | 10 e-/mV | 1.638e-09 | ss_cold | .ac, extracted core | psrr |
| Short frames under vdda ripple, worst misfit against the fitted ripple (own row) | 25% | 1.2% | ss_cold | extracted core | psrr |
| CTIA alone, vdda to the held sample, 10 kHz to 1 MHz (own row) | -52 dB | -53.4 | ff_hot | schematic | ctia_psrr |
| Read path, vdda to vout, 10 kHz to 1 MHz (own row) | -46 dB | -49.4 | ff_hot | schematic | diffamp_psrr |
| Drift before wake-up release, vout / buses / hold nodes (own rows) | 0.1 mV | -0.0004 / 0.0032 / 0.0141 | ff_hot | extracted core | wake |
| Model against the channel, mid-scale output | 3 mV | 0.91 | ss_cold | model and extracted core | model |
| Model against the channel at 25% / 90% of full scale (own rows) | 3 mV | 0.71 / 1.36 | ss_cold / ff_hot | model and extracted core | model |
| Sequencer testbench failures | 0 | 0 | none | RTL and model in Icarus | seqbench |
| Sequencer reset test, unknown outputs | 0 | 0 | none | RTL in Icarus | seqbench |
| Sequencer setup / hold slack, ss 100 C 1.60 V, 5% derate | 0 ns | 15.135 / 0.919 | slow | routed layout | seqflow |
| Sequencer setup / hold slack, ff -40 C 1.95 V, 5% derate | 0 ns | 17.924 / 0.208 | fast | routed layout | seqflow |
| Sequencer routed DRC violations | 0 | 0 | none | routed layout | seqflow |
| Gain ratio x2 / x1, error against 2.00 (own row) | 1% | 0.021% | tt | extracted core | ranges |
| Gain ratio x4 / x1, error against 4.00 (own row) | 1% | -0.035% | ss_cold | extracted core | ranges |
| CTIA alone, Cint ratio x1 / x2 and x1 / x4, error (own rows) | 1% | 0.007% / 0.074% | ss_cold | schematic | ctia_range |
| Spread of the CTIA's ratio x2 / x4, sigma of 30 samples (printed) | 1% | 0.082% / 0.127% | tt | schematic | ctia_range |
| INL at x4, 2% to 95% of full scale (own row) | 0.3% | 0.238% | ss_cold | extracted core | inl_x4 |
| Input-referred noise at x4 (own row) | 100 e- rms | 80.8 | tt | estimate, extracted wiring | noise_x4 |
| Lag at x4, dark after bright (own row) | 1 mV | -0.085 | ff_hot | extracted core | ranges |
| First pixel of each bank after a range change (own row) | 1 mV | 0.440 | ff_hot | extracted core | ranges |
| Reads with a wrong range tag (own row) | 0 | 0 | tt | extracted core | ranges |
| CTIA phase margin integrating at x2 and x4 (own row) | 60 deg | 87.0 | ss_cold | schematic | stability |
| Model against the channel at x4, mid-scale (own row) | 3 mV | 2.15 | ss_cold | model and extracted core | model_x4 |
| vdda ripple at x4, 10 kHz to 1 MHz (own row) | 10 e-/mV | 5.27 | ss_cold | .ac and short frames, extracted core | psrr_x4 |
| vddl ripple at x4 (own row) | 10 e-/mV | 4.504e-10 | ss_cold | .ac, extracted core | psrr_x4 |
| Short frames at x4, worst misfit (own row) | 25% | 2.2% | ss_cold | extracted core | psrr_x4 |
| CTIA alone at x4, vdda to the held sample (own row) | -52 dB | -42.7 (missed, open) | ff_hot | schematic | ctia_psrr |
| Drawn core, bus settling to 1 mV, own loads | 75 ns | 38.3 | ss_cold | extracted core | core_step (signoff/weicds_core.toml) |
| Drawn core, pre / pd_a_b / load_bias coupling to gate_rst less gate_sig | 0.1 fF | 0.001 / 0.002 / 0.012 | none | extracted core | couplings (signoff/weicds_core.toml) |

The sequencer's Liberty corners are the kit's nearest to the logic supply's range (sky130_fd_sc_hd
ss at 100 C and 1.60 V, ff at -40 C and 1.95 V), with the flow's own parasitics of the routed
layout.

## Conditions on the figures

Full scale under constant light needs frame_len of at least 40. The CTIA integrates from the end
of reset to the next reset (frame_len-2 slots) while CDS sees frame_len-6 of them, so in shorter
frames its output runs past the followers' headroom before the signal reaches full scale. The
row benches inject each charge as a 250 ns pulse between the samples, and the inl_light row holds
the constant-light case at 40 slots.

The wake-up time grows with frame_len and read_slot, because the first frame after wake-up is
never read. From the release of pd it is two synchroniser edges, the 12-slot wake count, the whole
first frame and the read in the second frame:

    t_wake = (about 13.5 + frame_len + read_slot + 3) x 166.7 ns

which is 4.4 us with frame_len 10 and read_slot 0, as the wake row runs it after a 10 us sleep,
and about 203 us in a 1200-slot product frame. The 5 us of the specification holds for frame_len + read_slot up to 12.

Noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise bench adds the CTIA's noise after CDS weighting, from `.noise` with the
sampling path replaced by its on-resistance, to a kT/C term for every switch that opens before
the output sample and to the thermal noise of the select switches, which stay on through it
(doc/noise.png). Both resistances are measured at the corner at the dark hold level. The read path takes the followers' schematic with the
extracted gate and bus wiring. The dynamic range row divides the linear full scale by this
estimate.

INL is the largest distance of a pixel's output from the least-squares line through the pixels
from 2% to 95% of full scale, in percent of full scale.

The kit's ngspice model of res_high_po has no voltage coefficient (it is commented out in the
model file), so the simulated linearity of the difference amplifier does not see one. In silicon
the amplifier's linearity rests on its resistors being drawn from one matched unit, so that a
voltage coefficient tracks between the input and feedback legs.

The offset row is the sigma of 30 fixed-seed mismatch samples at tt, on one mid-scale pixel
(5e5 e-) of each bank in 10-slot frames. The bank difference depends on the signal level and is
larger on dark pixels, which the row does not measure. The other rows are single runs at each
corner.

The channel has no protection against light far beyond full scale. A steady photocurrent large
enough to drive the CTIA to its rail before the reset sample leaves the two samples nearly equal,
so such a pixel reads close to dark (the eclipse effect).

## Supply rejection

A long sensor puts thousands of channels on one vdda, so we give the worst change of a dark
pixel for 1 mV of sine ripple on a supply, referred to the input. In the 1200-slot frame the
reset sample, the signal sample and the read lie hundreds of microseconds apart and take the
ripple at unrelated phases, so CDS cancels nothing above a few kHz and the three shares add.

The curve below comes from .ac runs of the whole channel held in its sampling and read phases.
.ac cannot see what a switch samples as it opens, so short frames under 10 mV at 683 kHz, run in
three timings, separate the shares at the reset sample, the signal sample and the read. Their sum
exceeds the .ac figure by about 4.5 e- per mV at every corner, almost all of it in the two
samples, and that excess is added to the whole curve as if it were flat. Figures from `make
psrr-record` (runs/psrr.md), extracted core, on the channel before the gain ranges. That record
has not been rewritten for the ranged channel, whose figures from CI stand in the performance
table:

| Figure (e- per mV of ripple) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdda, worst from 10 kHz to 1 MHz (limit 10, missed) | 10.46 | 12.13 | 10.52 |
| vdda, .ac alone | 5.93 | 7.70 | 5.98 |
| short frames at 683 kHz: reset sample / signal sample / read | 4.05 / 4.29 / 1.70 | 4.45 / 4.75 / 1.81 | 3.95 / 4.16 / 2.27 |
| vddl, worst from 10 kHz to 1 MHz | 1.1e-9 | 1.5e-9 | 9.2e-10 |

The vdda row is missed by 5 to 21% after three design steps (the CTIA's supply paths, the
reference's mirrors and the amplifier's Miller path, runs/psrr-attempts.md) and stays open. Above
1 MHz the figure rises with the read path and the CTIA, to 62 to 131 e- per mV at 6.3 MHz. vddl
reaches the analog nodes only through level shifters whose outputs sit on vdda or vss.

![supply rejection](psrr.png)

Worst dark-pixel change per mV of vdda ripple against frequency at tt, ss_cold and ff_hot,
extracted core, .ac with the short frames' excess at 683 kHz added. Run: `signoff sim
signoff/weicds.toml psrr --corner C --out build/psrr/C` (`make psrr-record`).

## Gain ranges

Each channel takes its own static gain code, so the columns of a sensor run their ranges side by
side and the controller can pick each column's range from the last line. Cint is four 40 fF MIM
units (4.32 um squares). Unit a is always in use, b joins it at x2, and c and d at x1.

| gain[1:0] | Cint | Conversion gain at the CTIA | Full scale (1.0 V at the CTIA's output) |
|---|---|---|---|
| 0 | 160 fF | 1 uV/e- | 1,000,000 e- |
| 1 | 80 fF | 2 uV/e- | 500,000 e- |
| 2 and 3 | 40 fF | 4 uV/e- | 250,000 e- |

A unit out of use leaves both pix and ctia_out. Its top plate rests on vref_ctia and its bottom
plate on vss, so it neither raises the CTIA's noise gain nor floats, and every off switch on pix
has only the CTIA's offset across it. The switches on pix are NMOS whose gates swing between vss
and a rail of two diodes fed from the reference, so an on switch carries no vdda ripple onto pix,
and they move only at the latch in the middle of slot 0, while the CTIA is in reset. The bottom
plates' switches are transmission gates at vdda on the driven output. Two more level shifters
carry the unit lines, eleven in all. range[1:0] names the range at which the pixel now read was
integrated, which each bank keeps across the frame boundary, so a read right after a change is
tagged with its own range.

The rows of the ranges stand in the performance table above, from CI's run on commit 61fd72a.

The CTIA alone at x4 puts vdda on the held sample at -44.2 dB (tt) to -42.7 dB (ff_hot) against
the -52 dB of its x1 row, which stays open. The OTA's input-referred supply error is the same at
both ranges and the noise gain triples at x4; referred to the input, x4 takes 1.5 e- per mV
against 1.9 at x1 (runs/ranges-attempts.md).

In the 1200-slot frame at ff, 85 C, 3.6 V, the dark pixel lies 11.1 mV (x1), 13.0 mV (x2) and
16.6 mV (x4) below the short frames' dark pixel. A line through the three splits this into 9.35 mV
that the hold nodes and read path leave over the long frame at every range and about 1,600 e- that
leaks out of the summing node (runs/ranges-product-frame.md, `make range-record`).

![transfer at each range](ranges.png)

Output against charge at x1, x2 and x4 at tt, with the INL of each over 2% to 95% of its full
scale, extracted core. Runs: `signoff sim signoff/weicds.toml inl --corner tt --out
build/plots/inl.tt`, and inl_x2 and inl_x4 likewise (`make plots`).

## Real-number model

model/weicds_model.sv models the channel as its equations, driven by the sequencer's own
controls (model/weicds_model_run.sv runs it with rtl/weicds_seq.sv, the gain code given as
+gain). The CTIA's output is its reset level plus the integrated charge over Cint, clipped at its
swing limits. Cint, the reset level and the CTIA's square term are taken for each range, and the
model uses those of the range that unit_b and units_cd select. Each read the model prints
carries the sequencer's range tag. Each hold
capacitor follows the CTIA through its sampling path, then shares its charge with a follower gate
that pre left at vss. The buses follow their gates with a first-order settle up to the followers'
headroom, and the output is vref_out plus the amplifier's gain times reset bus minus signal bus,
plus the read bank's offset, with its own time constant.

The model bench (`make model-check`, or `signoff sim signoff/weicds.toml model --corner C`) takes
each parameter from block runs at the corner: the CTIA alone in 10-slot frames (Cint, its square
term, reset levels, swing), the drawn core with the difference amplifier read frame by frame
(charge sharing of each bank, the followers' gain and shift, the amplifier's gain, each bank's
offset, the time constants) and a slow ramp of the followers (their square terms and headroom).
The gains are chords between the 20% and 80% pixels and the offsets come from each bank's second
dark pixel. Every control in those runs goes through a kit buffer and a level shifter, as in the
channel. It then runs the model and the transistor channel on the same pixels and prints the
worst difference at mid-scale, at 25% and at 90% of full scale, none of them a calibration point.
The bench takes the gain code as its argument (0 when none is given) and scales every level to
that range's full scale. It runs the CTIA alone at all three ranges, so its parameter file holds
each range's Cint, reset level and square term, and it counts the reads of the model and the
channel whose range tag, or whose range lines in the channel, differ from the range asked for.
Any such read fails the bench. The model row is judged at x1 (bench model) and at x4 (bench
model_x4, `tclsh scripts/model_bench.tcl 2`).

The parameters at each corner below come from the model bench runs of `make model-records`
(bench model, at x1), which use the drawn core's extracted netlist. The swing limits are where a
charge ramp leaves its straight line by 10 mV (1% of full scale), and the followers' headroom
where the bus leaves its line by 10 mV in the ramp.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cint, x1 / x2 / x4 (fF) | 159.7 / 79.9 / 39.9 | 185.7 / 92.8 / 46.4 | 136.2 / 68.1 / 34.1 |
| CTIA square term, x1 / x2 / x4 (1/V) | -8.2e-04 / -8.0e-04 / -7.9e-04 | -1.1e-03 / -1.4e-03 / -2.1e-03 | -6.2e-04 / -5.9e-04 / -5.6e-04 |
| CTIA level in reset (V) | 0.4003 | 0.4008 | 0.4001 |
| CTIA level after reset, x1 / x2 / x4 (V) | 0.4284 / 0.4565 / 0.5127 | 0.4205 / 0.4400 / 0.4788 | 0.4384 / 0.4766 / 0.5529 |
| CTIA linear swing, low / high (V) | 0.15 / 3.07 | 0.11 / 2.85 | 0.22 / 3.21 |
| Sampling time constant (ns) | 30.0 | 36.1 | 24.6 |
| Charge sharing, reset side | 0.9364 | 0.9433 | 0.9292 |
| Charge sharing, signal side, bank A / B | 0.9374 / 0.9384 | 0.9445 / 0.9448 | 0.9308 / 0.9312 |
| Follower gain, reset / signal | 0.9453 / 0.9531 | 0.9513 / 0.9561 | 0.9375 / 0.9473 |
| Follower square term, reset / signal (1/V) | -3.6e-03 / -1.6e-04 | -8.6e-03 / -1.9e-03 | -1.3e-04 / 1.3e-03 |
| Follower shift, reset / signal (V) | 1.1295 / 1.1148 | 1.2156 / 1.2021 | 1.0489 / 1.0328 |
| Followers' headroom, bus (V) | 3.147 | 2.893 | 3.388 |
| Bus time constant, reset / signal (ns) | 5.04 / 3.87 | 6.31 / 5.01 | 3.84 / 2.96 |
| Difference amplifier gain | 1.0961 | 1.0953 | 1.0954 |
| Output offset, bank A / B (mV) | -12.05 / -11.49 | -8.79 / -8.99 | -17.08 / -16.87 |
| Output time constant (ns) | 36.3 | 45.6 | 28.8 |

Cint, the reset level and the square term come from the CTIA alone at each range. The CTIA's
level in reset is the same at every range within 0.1 mV and its swing limits within 0.1 V, so
the model carries those of the range that the bench judges (x1 above).

Records too long for CI use the model with these parameters: runs/model-transfer.md holds the
transfer curve and INL at 1% steps from 0 to 120% of full scale at each corner and range, and
runs/model-ptc.md a photon transfer curve at tt, with shot noise drawn from each step's charge and
the noise estimate as read noise (`make model-records`).

## Curves

Each plot is drawn by `make plots` from the run named in its caption.

![transfer curve and INL](transfer.png)

Transfer curve and INL from 2% to 95% of full scale at tt, ss_cold and ff_hot, extracted core. Each
corner's charges are fractions of its own Cint. Run: `signoff sim signoff/weicds.toml inl --corner C
--out build/plots/inl.C`.

![noise](noise.png)

Noise terms at the CTIA's output at tt (1 uV is one electron) and their root sum, an estimate
from `.noise` and kT/C with the extracted gate and bus wiring. Run: `signoff sim
signoff/weicds.toml noise --corner tt --out build/plots/noise.tt`.

![bus settling](settling.png)

Reset and signal bus through 1 V steps at ss_cold, extracted core, with each step's error to its
final value against the 1 mV line and the 75 ns mark. Run: `signoff sim signoff/weicds.toml
settle --corner ss_cold --out build/plots/settle.ss_cold`.

![wake-up](wakeup.png)

vout and valid after power-down release at tt, extracted core. The first valid pixel comes
4.42 us after release, 0.04 mV from the sixth. Run: `signoff sim signoff/weicds.toml wake --corner
tt --out build/plots/wake.tt`.

![drawn core](layout.png)

The drawn core, metal layers, from `make layout-png`.
