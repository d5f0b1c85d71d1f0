# Banks A and B share their charge differently

With one charge-sharing ratio for both banks, the model read bank B's mid-scale pixel about
1 mV lower than bank A's, while the read-path run read it 0.16 mV higher. Bank B's output
offset at zero signal is 1.1 mV below bank A's, and at mid-scale 0.16 mV above it, so bank B's
gain is about 0.26% lower (tt, extracted core). The drawn core's wiring gives each bank's hold
node and select switch its own parasitics. The model now takes the signal side's sharing of each
bank from its own step (share_sig_a and share_sig_b), and the reset side, which only ever holds
the reset level, keeps one ratio.
