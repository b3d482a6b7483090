steering: I1 and I2 of the curvature compensation from -40 to 125 C at 1.62 V, with VREF1 held at 1.2409 V

* SOURCES
* VREF1 at its zero-TC value on the schematic; both outputs at the level of the sink mirror's diode. The
* supply is 1.62 V at every corner, where the steering tails have the least headroom
Vsupply vdd 0 dc 1.62
Vref1 vref1 0 dc 1.2409
Vhot i1 0 dc 0.35
Vcold i2 0 dc 0.35
X_comp vref1 vdd i1 i2 g7f vdd 0 comp

.control
* TEMPERATURE SWEEP
* one point every 5 C; each point is solved from the last
dc temp -40 125 5
let i1_na = 1e9 * i(vhot)
let i2_na = 1e9 * i(vcold)
let is_na = 1e9 * (v(x_comp.s5) - v(x_comp.e3)) / 299.18e3
let gap_hot = v(x_comp.e3) - v(x_comp.vc)
let gap_cold = v(x_comp.e3) - v(x_comp.ve)

* CROSSINGS
* V_EB3 falls with temperature, so it meets VE (cold, I2 at half its tail) before VC (hot, I1 at half)
meas dc cold_crossing_c when gap_cold = 0
meas dc hot_crossing_c when gap_hot = 0

* FIGURES
* R5's top against VREF1 is A2's error; Is is read across R5 at its value by the card
let a2_error_mv = 1000 * (v(x_comp.s5) - v(vref1))
meas dc a2_error_max_mv max a2_error_mv
meas dc a2_error_min_mv min a2_error_mv
meas dc i1_cold_na find i1_na at = -40
meas dc i1_room_na find i1_na at = 25
meas dc i1_hot_na find i1_na at = 125
meas dc i2_cold_na find i2_na at = -40
meas dc i2_room_na find i2_na at = 25
meas dc i2_hot_na find i2_na at = 125
meas dc is_cold_na find is_na at = -40
meas dc is_hot_na find is_na at = 125
.endc
.end
