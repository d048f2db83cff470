# second sizes dict for the layout tests: odd and even finger counts, short
# thin gates, a wider resistor and six capacitor units a side

plan {
    buffer_level 0.85
    swing_pp 0.2
    ibias 20
    source_resistor {model res_high_po_2p85 l 2.3}
}
sampler {
    follower      {model nfet_03v3_nvt w 5 l 0.6 m 7}
    replica       {model nfet_03v3_nvt w 5 l 0.6 m 3}
    track_switch  {model nfet_01v8_lvt w 4 l 0.15 m 6}
    hold_resistor {model res_high_po_0p69 l 6}
    steer         {model nfet_01v8 w 4 l 0.2 m 3}
    hold_switch   {model nfet_01v8 w 3 l 0.15 m 2}
    sink          {model nfet_01v8 w 3 l 0.8}
    bias_units    3
    track_units   24
    hold_units    5
    hold_cap      {model cap_mim_m3_1 w 9 l 10 m 6}
}
