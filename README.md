# weicds

weicds is one readout channel of a long linear visible-light sensor on SKY130 (sky130A, the
g5v0d10v5 devices). A CTIA integrates the photodiode current on a 160 fF MIM capacitor, so 1.0 V
of output is one million electrons. Two banks of hold capacitors alternate frame by frame, each
taking a reset sample right after reset and a signal sample at the end of integration
(four-sampling CDS). While one bank samples, the other is read through two PMOS source followers
onto 3 pF buses, and a resistive difference amplifier forms reset minus signal about vref_out.
Every pixel subtracts its own reset level, at a 6 MHz pixel rate. A beta-multiplier reference
biases the channel and turns it off in power-down, nine level shifters lift the sequencer's 1.8 V
controls to the analog supply, and a SystemVerilog sequencer runs the timing.

```
 pix ─┬─[CTIA]──ctia_out──12k──┬─r1─[C_RA]─sel_a─┐            ┌─ rst bus 3 pF ─┐
      │  Cint 160 fF           ├─s1─[C_SA]─sel_a─┼─┐ pre→vss  │                │
 0.2 pF + I_pd  reset switch   ├─r2─[C_RB]─sel_b─┘ ├─[SF rst]─┘   [diff amp x1.1]── vout (2 pF)
                               └─s2─[C_SB]─sel_b───┴─[SF sig]── sig bus 3 pF ─┘     vref_out
 clk, rst_n, pd, frame_len, read_slot ─[sequencer, 1.8 V]─[kit buffers]─[9 level shifters]
 [beta-multiplier reference, start-up, power-down] ─ vbn, vbp to every block
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), from one `signoff run
signoff/weicds.toml` over the three locked corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C,
high resistance and capacitance) and ff_hot (ff, 3.6 V, 85 C, low resistance and capacitance).
The worst corner is given. The noise figure is an estimate from `.noise` and kT/C terms, because
ngspice has no periodic noise analysis and its devices are silent in transient.

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| Conversion gain, typical | 0.95 to 1.05 uV/e- | 1.007 | tt | frame |
| Conversion gain, every corner | 0.8 to 1.2 uV/e- | 0.886 to 1.147 | ss_cold, ff_hot | frame |
| INL, 2% to 95% of full scale | 0.3% | 0.101% | ss_cold | inl |
| Input-referred noise | 200 e- rms | 198.8 | tt | noise |
| Bus settling to 1 mV, reset rise / fall | 75 ns | 69.9 / 48.1 | ss_cold | settle |
| Bus settling to 1 mV, signal rise / fall | 75 ns | 46.8 / 49.6 | ss_cold | settle |
| Bank A to B offset, sigma of 30 samples | 2 mV | 0.118 | tt | offset |
| Active power at 3.3 V | 7.5 mW | 5.01 | tt | power |
| Power-down current, vdda + vref_out + vref_ctia | 2 uA | 0.235 | ff_hot | powerdown |
| Wake-up to first pixel within 1 mV | 5 us | 4.42 | every corner | wake |
| CTIA phase margin, reset and integrating | 60 deg | 67.7 | ff_hot | stability |
| Difference amplifier phase margin, 2 pF | 60 deg | 68.4 | ff_hot | stability |
| Reference start-up, supply ramp and pd release | 2 us | 1.64 | ss_cold | startup |
| Noise, stretch | 140 e- rms | 198.8 (missed) | tt | noise |
| Dynamic range, stretch | 74 dB | 72.7 (missed) | ff_hot | noise |
| Lag, dark after bright, read slot 5 (own row) | 1 mV | 0.149 | ff_hot | frame |
| Dark spread, read slot frame_len-1 (own row) | 1 mV | 0.148 | ff_hot | frame_late |
| INL under constant light, 40-slot frames (own row) | 0.3% | 0.174% | ss_cold | inl_light |

The noise at tt is made of the CTIA (115 uV after CDS over 199 us), the kT/C of the reset and
signal samples (45.6 uV each), the precharge kT/C after charge sharing (8.1 uV each gate), the
followers and buses (18 uV) and the difference amplifier (147 uV), all referred to the CTIA
output, where 1 uV is one electron. The margin to 200 electrons is small, and the difference
amplifier is the largest line. The first pixel after wake-up lies within 0.13 mV of its settled
value at every corner.

The real-number model, the sequencer's own bench and flow, the drawn core and the datasheet are
not built yet. signoff/pending lists them, with every other open item.

## Using it

On a fresh machine of this workplace, which carries ngspice with d_cosim, Icarus Verilog, the
sky130A PDK and signoff:

    make sim CORNER=tt TEMP=27 VDD=3.3    # one 1200-slot frame and its read, any corner
    make check                            # builds the sequencer and runs the measurement tests

`make sim` takes about 4 minutes and prints the pixel's output, when it was valid, when the
channel was ready, the CTIA's peak and the supply current. `make noise` and `make wake` run those
benches, and `make signoff` the whole sign-off. `make layout`, `make drc lvs pex` and
`make model-check` stop with a message until their parts exist.

Full scale under constant light needs frame_len of at least 40. The CTIA integrates from the end
of reset to the next reset (frame_len-2 slots) while CDS sees frame_len-6 of them, so in shorter
frames the CTIA output outruns the followers' headroom before the signal reaches full scale.

## Sign-off

`signoff` is a tool this project needs; it is installed on the machine and is not part of the
repository. It runs the benches at every corner and holds each figure to the specification.
Only its last line `SIGNOFF PASS` is signed off. While items stand in signoff/pending the verdict
is `SIGNOFF OPEN`. CI (`.ci/run`) builds the sequencer, runs `make check`, prints
signoff/pending and runs `signoff run signoff/weicds.toml` whole. CI's wall time on 8 cores was
328 s on a clean clone, with the benches of every corner and the 30 offset samples running side
by side.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one block a file: reference, CTIA, bank, followers, core, difference amplifier, level shifter, and the channel |
| rtl | the sequencer and its co-simulation wrapper |
| benches | ngspice decks, one for each row, and block benches |
| scripts | Tcl measurements (settling, INL, noise estimate) and `make sim` |
| tests | tests of the measurements, with their input records in tests/cases |
| signoff | the configuration, the locked limits and the open items |
| runs | records of the attempts at rows that were missed |
| doc | the design review and one note for each design failure met |
