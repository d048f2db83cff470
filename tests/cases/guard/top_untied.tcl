# block b's ring has no strap, so only its own label names it VSS
pair top_untied
outer
strap a
