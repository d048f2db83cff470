signoff run signoff/tha.toml --only =spec -j 1 --seed 0 --items=sampler_feedthrough
