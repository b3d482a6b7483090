kit = "sky130A"

[[cell]]
name = "switch_without_width"
generator = "isolated_nfet_switch"
l = 0.15
fingers = 2
