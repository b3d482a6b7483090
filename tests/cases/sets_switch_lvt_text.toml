kit = "sky130A"

[[cell]]
name = "switch_with_text_lvt"
generator = "isolated_nfet_switch"
w = 2.0
l = 0.15
fingers = 2
lvt = "yes"
