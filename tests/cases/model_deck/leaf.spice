* leaf body
.subckt weicds_leaf a b
r1 a b 1k
.ends weicds_leaf
