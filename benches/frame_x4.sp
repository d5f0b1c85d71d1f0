* weicds frame bench at x4: dark, a charge and a bright frame, lag of the dark pixel after it
.param frame_len=10 read_slot=5 gain=2
.include frame.inc
