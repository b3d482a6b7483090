kit = "sky130A"

[[cell]]
name = "pair_without_fingers"
generator = "abba_pair"
kind = "nfet"
w = 1.0
l = 0.5
