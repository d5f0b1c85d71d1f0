* middle body
.subckt weicds_middle a b
xleaf a b weicds_leaf
.ends weicds_middle
