# A gate line beside vbn_quiet kicked the follower loads

With the followers' rails first placed, vbn_quiet ran next to gate_sig in two bands and in the
m4 join column, and extraction (`signoff extract signoff/weicds_core.toml weicds_core`) gave 7.8 fF between them. A 1 V step on gate_sig then moved the
filtered bias by about 8 mV, which decays with the filter's 100 ns. load_bias undershot by 2 mV
and both buses crept for 300 ns after every read step, which alone would have failed the
settling rows.

Fix: vbn_quiet has a vss rail on each side in every band and sits last in the join column,
next to vss. Its coupling to any gate line is now under 1 fF.
