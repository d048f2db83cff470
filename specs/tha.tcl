# design targets of the track-and-hold; every limit is read from the file
# named by limits, so none is written here
# frequencies in MHz, voltages in V, currents in uA, capacitances in fF

limits signoff/tha.limits.toml
pending signoff/pending

converter {
    sample_rate 200
    input_cycles 31
    record 64
    resolution 8
    gap_ps 100
}
input {
    swing_vpp 0.4
    common_mode 1.0
    common_mode_range 0.05
}
load_ff 200
supplies {vdda 1.2 vddh 1.8 vddc 1.2}
ibias 20
gain 1

# the share of each limit that the sizes aim for, and the design choices
# that the equations need
design {
    noise_share 0.84
    offset_share 0.84
    sfdr_margin_db 6
    supply_share 0.92
    track_memory 0.05
    bandwidth_margin 0.1
    slew_share 0.25
    switch_sfdr_db 64
    switch_width_max 70
    pair {model nfet_01v8_lvt l 0.35 finger 5 multiple 4}
    pair_margin 0.05
    tail_margin 0.04
    sink {model nfet_01v8 l 1 gmid 12.5 gmid_floor 5 margin 0.05 current 10}
    follower {model nfet_03v3_nvt l 0.9 finger 4 gmid 6.5}
    output_follower {model nfet_03v3_nvt l 0.5 finger 4 gmid 8}
    track_switch {model nfet_01v8_lvt l 0.15 finger 5}
    steer {model nfet_01v8 l 0.15 finger 5 drop 0.05}
    hold_switch {model nfet_01v8 l 0.15 finger 4 drop 0.05}
    branch {
        model nfet_01v8_lvt l 0.5 finger 4 gmid 18 alpha_share 0.5 sense_units 8 wiring_ff 20
        resistor {model res_xhigh_po_0p35 l 35}
        switch {model nfet_01v8 l 0.15 finger 5 fingers 4}
    }
    load_resistor {model res_high_po_2p85 grid 0.1 strips 8}
    hold_resistor {model res_high_po_0p35 grid 0.5}
    capacitor {model cap_mim_m3_1 side 11}
    hold_cap_units {2 4}
    load_cap_units {0 1 2 3 4}
    bias {model pfet_01v8_lvt l 4 finger 8 gmid 10 outputs 3 margin 0.05 sink_length 4}
    trim_range 3
    trim_margin 0.1
    gate_wiring_ff 40
    hold_wiring_ff 240
    resistor_offset_mv 0.5
    buffer_step 0.05
    cut_drop 0.25
    hold_index_ps 300
    level_grid 0.01
}
