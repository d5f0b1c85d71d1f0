# Reference: cascode sources left floating in power-down

With only the cascode gates clamped in power-down, the nodes between the mirrors and their
cascodes (ncasc, pcasc, vbnc, vbpc) floated. In a side run, the gate edges at entry coupled them about 0.4 V past
the rails, where their junctions held them and then leaked for microseconds. The startup bench
read 47.8 nA at tt and 46.2 nA at ff_hot in power-down, against 0.10 and 0.30 nA before (ipd_na,
schematic).

Each of those nodes now has its own clamp to the rail its cascode is referred to (xmc8 to xmc11),
and ipd_na reads 0.16 nA at tt and 0.42 nA at ff_hot. The powerdown bench reads 0.231 uA at
ff_hot, as before.
