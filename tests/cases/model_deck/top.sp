* deck for the inline test
.include leaf.spice
.include middle.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/weicds_seq.vvp"]
.end
