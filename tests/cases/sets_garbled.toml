kit = "sky130A"

[[cell]
name = "pnp_broken"
generator = "pnp_array"
