kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vddh = 1.8, vddf = 1.8, vddc = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
res = "high"
cap = "high"
params = {vddh = 1.8, vddf = 1.8, vddc = 1.2}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125
res = "high"
cap = "high"
params = {vddh = 1.8, vddf = 1.8, vddc = 1.2}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40
res = "low"
cap = "low"
params = {vddh = 1.8, vddf = 1.8, vddc = 1.2}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125
res = "low"
cap = "low"
params = {vddh = 1.8, vddf = 1.8, vddc = 1.2}

[[spec]]
name = "sfdr"
figure = "sfdr.sfdr_db"
min = 48
unit = "dB"
cell = "tha"
about = "coherent 64-point FFT, input 0.4 Vpp differential at 31/64 of 200 MS/s"

[[spec]]
name = "fft_agreement"
figure = "sfdr.fft_diff_db"
max = 0.1
unit = "dB"
cell = "tha"
about = "numpy recomputation of the SFDR from the same samples"

[[spec]]
name = "hold_noise"
figure = "noise.hold_noise_uv"
max = 330
unit = "uV"
cell = "tha"
about = "integrated hold-mode output noise, rms, differential"

[[spec]]
name = "feedthrough"
figure = "feedthrough.feedthrough_db"
max = -50
unit = "dB"
cell = "tha"
about = "hold-mode output at the input frequency relative to track"

[[spec]]
name = "supply_current"
figure = "supply.idda_ma"
max = 4
unit = "mA"
cell = "tha"
about = "average current of the analog supplies, VDDA and VDDF where the followers use it"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 12
unit = "mV"
cell = "tha"
samples = 40
statistic = "3sigma"
about = "input-referred offset, 40 fixed-seed mismatch samples"

[[spec]]
name = "jitter"
figure = "jitter.jitter_ps"
max = 2
unit = "ps"
cell = "clkdrv"
about = "clock-path added jitter at the sampling edge, rms"

[[spec]]
name = "trnoise_match"
figure = "jitter.trnoise_ratio"
min = 0.8
max = 1.25
cell = "clkdrv"
about = "transient noise from the sized trnoise sources over .noise, static case"

[[spec]]
name = "trim_step"
figure = "trim.step_err_pct"
max = 20
unit = "%"
cell = "clkdrv"
about = "worst of the 31 trim steps against span/32"

[[spec]]
name = "model_gain"
figure = "model.gain_err_pct"
max = 1
unit = "%"
cell = "tha"
about = "behavioural model against the extracted netlist"

[[spec]]
name = "model_offset"
figure = "model.offset_err_mv"
max = 0.5
unit = "mV"
cell = "tha"
about = "behavioural model against the extracted netlist"

[[spec]]
name = "comp_sfdr_gain"
figure = "comp.sfdr_gain_db"
min = 10
unit = "dB"
cell = "tha"
stretch = true
about = "SFDR with the compensation branches on, less SFDR with them off"
