* weicds INL at x4: dark and thirteen charges up to 110% of full scale, one a frame
.param frame_len=10 read_slot=0 gain=2
.include inl.inc
