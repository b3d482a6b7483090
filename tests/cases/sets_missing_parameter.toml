kit = "sky130A"

[[cell]]
name = "ring_without_width"
generator = "ptap_ring"
inner_width = 5.0
inner_height = 5.0
