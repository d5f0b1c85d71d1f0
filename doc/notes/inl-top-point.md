# INL lost its point near 95%

The first INL runs placed charges at 90%, 94.5% and 96% of full scale on the corner's Cint. The
read path's gain is close to one but slightly above it at some corners, so 94.5% became 95.1%
at the output at ss_cold and fell outside the judged range, leaving 90% as the top point.

Fix: the top charges are 93% and 94%, so one lands just under 95% at every corner. The constant
light bench was changed the same way.
