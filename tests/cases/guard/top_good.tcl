# blocks in rings of their own inside the outer ring, both strapped to it
pair top_good
outer
strap a
strap b
