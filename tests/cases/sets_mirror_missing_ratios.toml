kit = "sky130A"

[[cell]]
name = "mirror_without_ratios"
generator = "nfet_mirror"
w = 2.0
l = 1.0
fingers = 2
