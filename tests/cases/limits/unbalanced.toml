kit = "sky130"

[[corner]]
name = "tt"
params = {vddh = 1.8, vddf = 1.8
