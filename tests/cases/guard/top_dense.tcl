# 0.95 um without a tap contact low on the left side of block b's ring
pair top_dense dense
outer
strap a
strap b
