# written by bolsiz size from specs/tha.tcl; change the specification, not this file
# widths and lengths in um, currents in uA, voltages in V, capacitances in fF
# w is the width of one device and m the number of devices in parallel

plan {
    buffer_level 0.87
    swing_pp 0.2
    ibias 20
    source_resistor {model res_high_po_2p85 l 22.9 m 8}
}
inbuf {
    pair {model nfet_01v8_lvt w 5 l 0.35 m 28}
    degeneration {model res_high_po_2p85 l 22.9 m 8}
    tail {model nfet_01v8 w 4 l 1}
    tail_units 79
    bias_units 2
}
comp {
    alpha_ms 1.454
    voltage_gain 0.9744
    pair {model nfet_01v8_lvt w 4 l 0.5 m 14}
    tail_units 17
    sense_cap {model cap_mim_m3_1 w 11 l 11 m 8}
    shunt_cap {model cap_mim_m3_1 w 11 l 11 m 3}
    sense_resistor {model res_xhigh_po_0p35 l 35}
    switch {model nfet_01v8 w 5 l 0.15 m 4}
}
sampler {
    follower      {model nfet_03v3_nvt w 4 l 0.9 m 10}
    replica       {model nfet_03v3_nvt w 4 l 0.9 m 4}
    track_switch  {model nfet_01v8_lvt w 5 l 0.15 m 13}
    hold_resistor {model res_high_po_0p35 l 19}
    steer         {model nfet_01v8 w 5 l 0.15 m 3}
    hold_switch   {model nfet_01v8 w 4 l 0.15 m 1}
    sink          {model nfet_01v8 w 4 l 1}
    bias_units    2
    track_units   39
    hold_units    12
    hold_cap      {model cap_mim_m3_1 w 11 l 11 m 4}
}
outbuf {
    follower  {model nfet_03v3_nvt w 4 l 0.5 m 17}
    sink      {model nfet_01v8 w 1.5 l 1}
    sink_units 39
    load_cap  {model cap_mim_m3_1 w 11 l 11 m 4}
    bias_units 2
    trim_units 16
}
bias {
    sink   {model nfet_01v8 w 8 l 4 m 4}
    source {model pfet_01v8_lvt w 8 l 4 m 16}
}
predicted {
    level {tt 0.87 ss_cold 0.836 ss_hot 0.804 ff_cold 0.925 ff_hot 0.901}
    hold_level {tt 0.523 ss_cold 0.477 ss_hot 0.52 ff_cold 0.535 ff_hot 0.581}
    track_gain {tt 0.787 ss_cold 0.802 ss_hot 0.751 ff_cold 0.81 ff_hot 0.769}
    track_bandwidth_mhz {tt 388 ss_cold 413 ss_hot 280 ff_cold 525 ff_hot 357}
    track_bw_ghz {tt 0.339 ss_cold 0.355 ss_hot 0.248 ff_cold 0.453 ff_hot 0.318}
    sfdr_db {tt 59.3 ss_cold 53.3 ss_hot 57.9 ff_cold 56.1 ff_hot 59.7}
    feedthrough_db {tt -82.7 ss_cold -86.7 ss_hot -83.8 ff_cold -81.2 ff_hot -78.4}
    gate_floor {tt 0.0252 ss_cold 0.0182 ss_hot 0.0248 ff_cold 0.0257 ff_hot 0.035}
    buffer_step_mv {tt 14.4 ss_cold 14.3 ss_hot 13.6 ff_cold 14.9 ff_hot 14.3}
    buffer_sfdr_db {tt 74.3 ss_cold 71.4 ss_hot 74.5 ff_cold 68.4 ff_hot 67.3}
    buffer_sfdr_share_db 53.6
    noise_uv 279
    supply_ma 3.68
    offset_mv 13.7
    sfdr_db 53.3
    feedthrough_db -78.4
}
