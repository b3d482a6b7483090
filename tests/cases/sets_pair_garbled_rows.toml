kit = "sky130A"

[[cell]]
name = "pair_with_text_rows"
generator = "abba_pair"
kind = "nfet"
w = 1.0
l = 0.5
fingers = 4
rows = "two"
