# Banks A and B share their charge differently

With one charge-sharing ratio for both banks, the model read bank B's mid-scale pixel about
1 mV lower than bank A's, while the read-path run read it 0.16 mV higher. Bank B's output
offset at zero signal is 1.1 mV below bank A's, and at mid-scale 0.16 mV above it, so bank B's
gain is about 0.26% lower (tt, extracted core). The drawn core's wiring gives each bank's hold
node and select switch its own parasitics. The model now takes the signal side's sharing of each
bank from its own step (share_sig_a and share_sig_b), and the reset side, which only ever holds
the reset level, keeps one ratio.

The bank difference above was mostly the first read's offset. Bank A's secant started from the
first read after wake-up, whose signal gate sat about 1 mV below later reads in the read-path
run, which then had no pre in the wake count. With the
gains taken from the 20% and 80% pixels (doc/notes/model-calibration-levels.md), the two banks'
signal sharing agrees within 0.04% at every corner (share_sig_a 0.94004 and share_sig_b 0.94039
at tt), and the model keeps one ratio for each bank.
