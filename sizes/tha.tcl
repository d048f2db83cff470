# written by bolsiz size from specs/tha.tcl; change the specification, not this file
# widths and lengths in um, currents in uA, voltages in V, capacitances in fF
# w is the width of one device and m the number of devices in parallel

plan {
    buffer_level 0.86
    swing_pp 0.2
    ibias 20
    source_resistor {model res_high_po_2p85 l 2.5}
}
inbuf {
    pair {model nfet_01v8_lvt w 5 l 0.35 m 21}
    degeneration {model res_high_po_2p85 l 2.5}
    tail {model nfet_01v8 w 4 l 1}
    tail_units 80
}
comp {
    alpha_ms 1.168
    voltage_gain 1
    pair {model nfet_01v8_lvt w 2 l 0.5 m 27}
    tail_units 16
}
sampler {
    follower      {model nfet_03v3_nvt w 4 l 0.9 m 10}
    replica       {model nfet_03v3_nvt w 4 l 0.9 m 4}
    track_switch  {model nfet_01v8_lvt w 5 l 0.15 m 9}
    hold_resistor {model res_high_po_0p35 l 32}
    steer         {model nfet_01v8 w 5 l 0.15 m 3}
    hold_switch   {model nfet_01v8 w 4 l 0.15 m 1}
    sink          {model nfet_01v8 w 4 l 1}
    bias_units    2
    track_units   39
    hold_units    9
    hold_cap      {model cap_mim_m3_1 w 11 l 11 m 4}
}
outbuf {
    follower  {model nfet_03v3_nvt w 4 l 0.5 m 17}
    sink      {model nfet_01v8 w 1.5 l 1}
    sink_units 39
    load_cap  {model cap_mim_m3_1 w 11 l 11 m 4}
}
predicted {
    level {tt 0.858 ss_cold 0.821 ss_hot 0.795 ff_cold 0.911 ff_hot 0.892}
    hold_level {tt 0.515 ss_cold 0.469 ss_hot 0.511 ff_cold 0.526 ff_hot 0.573}
    track_gain {tt 0.787 ss_cold 0.801 ss_hot 0.751 ff_cold 0.81 ff_hot 0.769}
    track_bandwidth_mhz {tt 388 ss_cold 413 ss_hot 280 ff_cold 526 ff_hot 357}
    track_bw_ghz {tt 0.333 ss_cold 0.348 ss_hot 0.244 ff_cold 0.443 ff_hot 0.313}
    sfdr_db {tt 62.6 ss_cold 54.7 ss_hot 56.9 ff_cold 56.5 ff_hot 67.2}
    feedthrough_db {tt -84.9 ss_cold -88.9 ss_hot -85.9 ff_cold -83.5 ff_hot -80.7}
    gate_floor {tt 0.0198 ss_cold 0.0143 ss_hot 0.0197 ff_cold 0.02 ff_hot 0.0277}
    buffer_step_mv {tt 10.8 ss_cold 10.7 ss_hot 10.1 ff_cold 11.3 ff_hot 10.7}
    noise_uv 313
    supply_ma 3.57
    offset_mv 11
    sfdr_db 54.7
    feedthrough_db -80.7
}
