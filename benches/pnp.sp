pnp_ratio: 1:8 PNP arrays at equal emitter currents

* DEVICES
X_a e1_a e8_a 0 0 pnp_e340
X_b e1_b e8_b 0 0 pnp_e340_wide
X_c e1_c e8_c 0 0 pnp_e340_b100

* EQUAL CURRENTS
* one swept source, copied from the supply into every emitter of every array
Vsupply vdd 0 {vdd}
Iset 0 nset DC 1u
Vset nset 0 0
F1_a vdd e1_a Vset 1
F8_a vdd e8_a Vset 1
F1_b vdd e1_b Vset 1
F8_b vdd e8_b Vset 1
F1_c vdd e1_c Vset 1
F8_c vdd e8_c Vset 1

* THERMAL VOLTAGE
Bvt vt 0 V = 8.617333262e-5 * (temper + 273.15)

.control
dc Iset 1u 4u 0.25u
let ln8 = ln(8)
foreach cell a b c
  let ratio = (v(e1_$cell) - v(e8_$cell)) / v(vt)
  let high = vecmax(ratio)
  let low = vecmin(ratio)
  * the point furthest from ln 8 over the sweep
  if abs(high - ln8) > abs(low - ln8)
    let ln_ratio = high
  else
    let ln_ratio = low
  end
  echo "cell $cell"
  print ln_ratio
end
.endc
.end
