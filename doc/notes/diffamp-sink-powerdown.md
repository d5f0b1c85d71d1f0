# Output sink left on in power-down

With the sink on its own diode, the powerdown bench at ff_hot read 2.95 uA against 2 uA. When
vbn fell, nothing pulled the sink's gate down. The diode discharged the 2 pF filter capacitor in
subthreshold, so 4 us after entry the gate still sat at 0.69 V and the output stage drew
2.7 uA from vdda.

Fix: an inverter on vbn_quiet (a weak 1/20 PMOS pull-up against two n units) drives a small
NMOS that pulls the sink's gate to vss once the reference is off. The powerdown bench now reads
0.27 uA at ff_hot (`signoff sim signoff/weicds.toml powerdown --corner ff_hot`, schematic).
