# first-cut sizes of the track-and-hold, read by the schematics, the layout
# generators and the benches; bolsiz size will write this same dict
# widths and lengths in um, currents in uA, voltages in V
# w is the width of one device and m the number of devices in parallel

plan {
    buffer_level 0.85
    swing_pp 0.2
    ibias 20
    source_resistor {model res_high_po_2p85 l 2.3}
}
sampler {
    follower      {model nfet_03v3_nvt w 4 l 0.9 m 9}
    replica       {model nfet_03v3_nvt w 4 l 0.9 m 4}
    track_switch  {model nfet_01v8_lvt w 5 l 0.15 m 8}
    hold_resistor {model res_high_po_0p35 l 12}
    steer         {model nfet_01v8 w 5 l 0.15 m 2}
    hold_switch   {model nfet_01v8 w 4 l 0.15 m 1}
    sink          {model nfet_01v8 w 4 l 1}
    bias_units    2
    track_units   35
    hold_units    10
    hold_cap      {model cap_mim_m3_1 w 11 l 11 m 4}
}
