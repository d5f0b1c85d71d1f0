# Device generators drew at half scale

The first layout script set Magic's units to microns before calling the kit's generators, and
every transistor came out at half its size (a 2 um switch had a 1 um channel), which showed up
as a wall of diffusion and implant errors. The generators assume Magic's own units and snap.

Fix: the script puts snap and units back to Magic's defaults around every generator call and
returns to microns for its own drawing.
