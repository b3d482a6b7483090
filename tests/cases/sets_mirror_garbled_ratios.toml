kit = "sky130A"

[[cell]]
name = "mirror_with_text_ratio"
generator = "pfet_mirror"
w = 2.0
l = 1.0
fingers = 2
ratios = [1, "two"]
