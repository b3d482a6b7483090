kit = "nokit"

[[cell]]
name = "ptap_small"
generator = "ptap_ring"
inner_width = 5.0
inner_height = 5.0
width = 0.41
