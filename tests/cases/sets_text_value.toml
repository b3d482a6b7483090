kit = "sky130A"

[[cell]]
name = "pnp_text"
generator = "pnp_array"
emitter = "3.40"
