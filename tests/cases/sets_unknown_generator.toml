kit = "sky130A"

[[cell]]
name = "pnp_npn"
generator = "npn_array"
emitter = 1.0
