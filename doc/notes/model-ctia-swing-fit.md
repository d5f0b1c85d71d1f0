# CTIA swing limits fitted on the ramp's lag

The model bench finds the CTIA's swing limits where a charge ramp leaves its straight line by
10 mV. Its line was fitted to the rising ramp from 0.1 to 0.8 V above the reset level and to the
falling ramp from 50 to 10 mV below it. Run at x4, the bench gave a top limit of 1.64 V at tt
(x2 2.46 V, x1 3.12 V) and could not find the bottom one, which stopped the bench. The ramps
themselves are straight to within a few mV from about 0.3 V above reset to 2.6 V at every range.

Each ramp lags its current by the CTIA's closed-loop time constant when it starts, and that
constant is three times longer at x4, where the feedback factor falls to a third. The rising fit
took in the first 100 ns, where the slope is still 1% low, so the line left the settled ramp
early. The falling ramp started 0.1 us after a short reset, from 0.42 V at x1 and 0.46 V at x4,
and its whole fit window lay in the lag (at x4 the slope takes about 150 ns to settle, by which
time it has fallen to 0.3 V). The old bottom limit at x1, 0.35 V, was the same artefact.

The rising fit now starts 0.3 V above the reset level (0.3 to 1.0 V above it). The falling ramp
starts from about 1.3 V, which a rising pulse of 0.3 us after its reset gives, and its line is
fitted from 0.5 to 0.1 V above the reset level. At tt the limits are then 3.07 / 3.04 / 3.04 V
at the top and 0.15 / 0.16 / 0.17 V at the bottom (x1 / x2 / x4). The ranges differ by at most
0.1 V at every corner (ff_hot: 3.21 V at x1 against 3.12 V at x4), so the model carries one pair,
from the range it is judged at. No read reaches either limit, and the bench's judged figures at
x1 did not move (0.433, 0.213 and 0.609 mV at tt before and after).
