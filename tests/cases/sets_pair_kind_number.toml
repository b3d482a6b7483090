kit = "sky130A"

[[cell]]
name = "pair_with_numeric_kind"
generator = "abba_pair"
kind = 1
w = 1.0
l = 0.5
fingers = 4
