# both rings joined on metal1 and labelled VSS, with nothing around them
pair top_no_outer
fill m1 1700 850 2700 1050
label VSS 2100 900 2200 1000
