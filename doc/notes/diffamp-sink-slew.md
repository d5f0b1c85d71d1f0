# Output sink slewing on the falling edge

Moving current from the output sink to the tail (tail 250 uA, sink 200 uA) made the output stage
slew when vout falls. The inverting input then moved by 650 mV at tt and 890 mV at ss_cold, and
bus_sig took 60 to 110 ns to settle. On a falling edge the sink carries the current through the
input resistor, the 2 pF load and the Miller capacitor together, about 230 uA at tt. The sink was
put back to 25 n units (250 uA at tt).

With Cc at 2.5 pF the same problem came back at ss_cold with bus_rst at 1.7 V. The first stage
drove stage1 high to turn off the output PMOS, and the Miller capacitor pushed that current back
into vout against the 162 uA sink. bus_sig then took 56 ns to settle. Cc was reduced to 2.1 pF,
with the zero resistor raised to 1.45 kOhm to hold the margin, and the bus now settles in 22 ns
there.
