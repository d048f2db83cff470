# block b drawn without its ring
pair top_no_inner bare
outer
strap a
