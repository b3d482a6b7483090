Flicker noise of one device of the A1 input pair npair_w10l5_f60, 3000 um2 of gate at 1 uA

* DEVICE A
* drain fed with 1 uA and tied to the gate through 1 Gohm at DC, gate held to the input by 1 F for noise;
* device B is off with its gate on the common source
Vsupply vdd 0 {vdd}
X_pair d b_drain g 0 0 0 npair_w10l5_f60
I_bias vdd d 1u
R_dc d g 1G
C_hold g in 1
Vin in 0 dc 0 ac 1
V_b vdd b_drain 0

.control
* flicker coefficient K of S = K / (WL f), from 100 Hz less the white floor at 30 kHz
noise v(d) vin lin 2 100 30k
setplot noise1
let input_nv_100hz = 1e9 * inoise_spectrum[0]
let input_nv_30khz = 1e9 * inoise_spectrum[1]
let flicker_v2um2 = (input_nv_100hz^2 - input_nv_30khz^2) * 1e-18 * 100 * 3000
print input_nv_100hz
print input_nv_30khz
print flicker_v2um2
.endc
.end
