* weicds frame bench: whole channel with the sequencer, dark, a charge and a bright frame
.param frame_len=10 read_slot=5 gain=0
.include frame.inc
