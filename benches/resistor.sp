resistor_ratio: res_xhigh_po arrays, each segment against the mean of its array

* DEVICES
X_a a_a0 a_b0 a_a1 a_b1 a_a2 a_b2 a_a3 a_b3 a_a4 a_b4 a_a5 a_b5 a_a6 a_b6 a_a7 a_b7 0 res_w069_l5_u8
X_b b_a0 b_t1 b_t2 b_b0 b_a1 b_t4 b_t5 b_b1 b_a2 b_t7 b_t8 b_b2 b_a3 b_t10 b_t11 b_b3 0 res_w141_l4_g3x4
X_c c_a0 c_t1 c_t2 c_t3 c_t4 c_t5 c_t6 c_t7 c_t8 c_t9 c_t10 c_t11 c_t12 c_t13 c_t14 c_t15
+ c_t16 c_t17 c_t18 c_t19 c_t20 c_t21 c_t22 c_t23 c_t24 c_t25 c_t26 c_t27 c_t28 c_t29 c_t30 c_b0 0 res_w069_l055_s31

* TEST CURRENTS
* 2 uA from the supply through every series group, as the tap string carries
Vsupply vdd 0 {vdd}
I_a0 vdd a_a0 2u
V_a0 a_b0 0 0
I_a1 vdd a_a1 2u
V_a1 a_b1 0 0
I_a2 vdd a_a2 2u
V_a2 a_b2 0 0
I_a3 vdd a_a3 2u
V_a3 a_b3 0 0
I_a4 vdd a_a4 2u
V_a4 a_b4 0 0
I_a5 vdd a_a5 2u
V_a5 a_b5 0 0
I_a6 vdd a_a6 2u
V_a6 a_b6 0 0
I_a7 vdd a_a7 2u
V_a7 a_b7 0 0
I_b0 vdd b_a0 2u
V_b0 b_b0 0 0
I_b1 vdd b_a1 2u
V_b1 b_b1 0 0
I_b2 vdd b_a2 2u
V_b2 b_b2 0 0
I_b3 vdd b_a3 2u
V_b3 b_b3 0 0
I_c vdd c_a0 2u
V_c c_b0 0 0

.control
op
let itest = 2e-6

* UNIT ARRAY
let seg = vector(8)
let g = 0
while g < 8
  let seg[g] = (v(a_a$&g) - v(a_b$&g)) / itest
  let g = g + 1
end
let unit_ohm = seg[0]
print unit_ohm
let dev = 100 * (seg / mean(seg) - 1)
let j = 0
while j < length(dev)
  let ratio_error_pct = dev[j]
  print ratio_error_pct
  let j = j + 1
end

* FOUR GROUPS OF THREE
let seg = vector(12)
let g = 0
while g < 4
  let first = 3 * g + 1
  let second = 3 * g + 2
  let seg[3 * g] = (v(b_a$&g) - v(b_t$&first)) / itest
  let seg[3 * g + 1] = (v(b_t$&first) - v(b_t$&second)) / itest
  let seg[3 * g + 2] = (v(b_t$&second) - v(b_b$&g)) / itest
  let g = g + 1
end
let dev = 100 * (seg / mean(seg) - 1)
let j = 0
while j < length(dev)
  let ratio_error_pct = dev[j]
  print ratio_error_pct
  let j = j + 1
end

* TAPPED STRING
let seg = vector(31)
let seg[0] = (v(c_a0) - v(c_t1)) / itest
let k = 1
while k < 30
  let next = k + 1
  let seg[k] = (v(c_t$&k) - v(c_t$&next)) / itest
  let k = k + 1
end
let seg[30] = (v(c_t30) - v(c_b0)) / itest
let dev = 100 * (seg / mean(seg) - 1)
let j = 0
while j < length(dev)
  let ratio_error_pct = dev[j]
  print ratio_error_pct
  let j = j + 1
end
.endc
.end
