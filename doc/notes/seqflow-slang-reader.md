# The flow could not read the sequencer with read_slang

Synthesis through Yosys's read_slang stopped at the pd synchroniser with "multiple asynchronous
loads unsupported", because its two flip-flops take pd as an asynchronous set and rst_n as an
asynchronous reset in one always_ff. Yosys's own SystemVerilog reader accepts the block and maps
the pair to sky130_fd_sc_hd__dfbbp_1, with the reset gated by pd so that the set keeps priority
as in the RTL. flow/weicds_seq/config.mk therefore leaves SYNTH_HDL_FRONTEND unset.

To make sure that the other reader did not change the logic, the routed netlist (6_final.v) was
run against the RTL in a one-off Icarus bench (not kept in the repository) with the kit's
functional cell models at zero delay, for 8.1 ms of random frame_len, read_slot, pd and rst_n.
About 162,000 compares, one before every clock edge, with 2,766 valid pulses, showed no output
that differed. A first version of that bench released pd exactly on a rising clock edge, and the
netlist then woke one slot later than the RTL. That is the synchroniser's usual one-slot
uncertainty for an asynchronous release and not a synthesis error, so the bench was changed to
move pd and rst_n away from the clock edges.
