# one contact pitch of block b's left band without p+
pair top_gap gap
outer
strap a
strap b
