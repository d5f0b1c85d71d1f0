* weicds INL at x2: dark and thirteen charges up to 110% of full scale, one a frame
.param frame_len=10 read_slot=0 gain=1
.include inl.inc
