# written by bolsiz size from specs/tha.tcl; change the specification, not this file
# widths and lengths in um, currents in uA, voltages in V, capacitances in fF
# w is the width of one device and m the number of devices in parallel

plan {
    buffer_level 0.86
    swing_pp 0.2
    ibias 20
    source_resistor {model res_high_po_2p85 l 1.9}
}
inbuf {
    pair {model nfet_01v8_lvt w 5 l 0.35 m 12}
    degeneration {model res_high_po_2p85 l 1.9}
    tail {model nfet_01v8 w 4 l 1}
    tail_units 57
    bias_units 2
}
comp {
    alpha_ms 1.39
    voltage_gain 0.8036
    pair {model nfet_01v8_lvt w 4 l 0.5 m 41}
    tail_units 39
    sense_cap {model cap_mim_m3_1 w 11 l 11 m 8}
    shunt_cap {model cap_mim_m3_1 w 11 l 11 m 6}
    sense_resistor {model res_xhigh_po_0p35 l 35}
    switch {model nfet_01v8 w 5 l 0.15 m 4}
}
sampler {
    follower      {model nfet_03v3_nvt w 4 l 0.9 m 10}
    replica       {model nfet_03v3_nvt w 4 l 0.9 m 4}
    track_switch  {model nfet_01v8_lvt w 5 l 0.15 m 8}
    hold_resistor {model res_high_po_0p35 l 20}
    steer         {model nfet_01v8 w 5 l 0.15 m 3}
    hold_switch   {model nfet_01v8 w 4 l 0.15 m 1}
    sink          {model nfet_01v8 w 4 l 1}
    bias_units    2
    track_units   39
    hold_units    11
    hold_cap      {model cap_mim_m3_1 w 11 l 11 m 4}
}
outbuf {
    follower  {model nfet_03v3_nvt w 4 l 0.5 m 17}
    sink      {model nfet_01v8 w 1.5 l 1}
    sink_units 39
    load_cap  {model cap_mim_m3_1 w 11 l 11 m 4}
}
predicted {
    level {tt 0.855 ss_cold 0.818 ss_hot 0.794 ff_cold 0.908 ff_hot 0.89}
    hold_level {tt 0.515 ss_cold 0.469 ss_hot 0.511 ff_cold 0.526 ff_hot 0.573}
    track_gain {tt 0.787 ss_cold 0.802 ss_hot 0.751 ff_cold 0.81 ff_hot 0.769}
    track_bandwidth_mhz {tt 388 ss_cold 413 ss_hot 280 ff_cold 526 ff_hot 357}
    track_bw_ghz {tt 0.34 ss_cold 0.357 ss_hot 0.249 ff_cold 0.454 ff_hot 0.318}
    sfdr_db {tt 62.9 ss_cold 54.1 ss_hot 56.7 ff_cold 56.2 ff_hot 63.2}
    feedthrough_db {tt -82.3 ss_cold -86.4 ss_hot -83.5 ff_cold -80.8 ff_hot -78.1}
    gate_floor {tt 0.0258 ss_cold 0.0185 ss_hot 0.0255 ff_cold 0.0262 ff_hot 0.036}
    buffer_step_mv {tt 14 ss_cold 14 ss_hot 13.1 ff_cold 14.7 ff_hot 13.9}
    buffer_sfdr_db {tt 81.6 ss_cold 68.2 ss_hot 90.3 ff_cold 79.5 ff_hot 72}
    buffer_sfdr_share_db 52.4
    noise_uv 304
    supply_ma 3.59
    offset_mv 11.5
    sfdr_db 54.1
    feedthrough_db -78.1
}
