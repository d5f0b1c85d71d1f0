# Breaking the difference amplifier loop

The OTA output and vout are one net inside a flat cell, so a bench cannot break the loop without
editing the cell. The cell was split into `weicds_diffamp_ota` and `weicds_diffamp_network`, and
the loop bench instantiates both with a Middlebrook probe between the OTA output and vout. A check
with the probe at the inverting input gave the same margin within 0.4 deg. The voltage ratio alone
read 5 to 6 deg high, because neither side of the break is an ideal source or load.

In the ngspice control block each `ac` opens a new plot, so vectors made before it are not found
later. The bench keeps the worst values in control variables and reads the voltage-injection
result through the saved plot name.

Note that the loop bench uses the two subcircuits directly, so it will keep simulating the
schematic even where the extracted `weicds_diffamp` replaces the cell.
