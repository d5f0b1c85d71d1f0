* weicds INL: dark and thirteen charges up to 110% of full scale, one a frame
.param frame_len=10 read_slot=0 gain=0
.include inl.inc
