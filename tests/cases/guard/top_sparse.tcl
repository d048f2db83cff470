# 1.05 um without a tap contact low on the left side of block b's ring
pair top_sparse sparse
outer
strap a
strap b
