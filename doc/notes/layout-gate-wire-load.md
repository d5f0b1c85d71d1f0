# The drawn gate lines are heavier than the schematic's estimate

The schematic put 15 fF of wire on each follower gate. The drawn gate_rst and gate_sig run from
the bank's switches to the followers, the precharge switches and the pull-ups, and the first
extraction gave them 121 fF each. Rails cut to the length each net needs brought that to 81 and
85 fF. Because the gates are precharged to vss, this is a fixed gain loss through charge
sharing with the 2 pF hold capacitors, about 3% more than the schematic's. In core_step at tt
the extracted buses step 1.040 V (signal) and 0.972 V (reset) in `signoff run
signoff/weicds_core.toml`, where the schematic gives 1.059 and 1.022 V (`signoff sim
signoff/weicds_core.toml core_step --corner tt --schematic`). The channel's conversion-gain
rows should be rerun once the channel simulates the drawn core.
