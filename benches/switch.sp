Isolated nfet switch: on-resistance at two source voltages, gate at 1.62 V

* GATE AND DEEP N-WELL
* the deep n-well sits at the core's 1.2 V level here, never at the supply
Vgate g 0 1.62
Vwell dnw 0 1.2

* SWITCHES AT 0.5 V
Vs_a05 s_a05 0 0.5
Vd_a05 d_a05 0 0.501
X_a05 d_a05 g s_a05 s_a05 dnw nsw_w2_f2
Vs_b05 s_b05 0 0.5
Vd_b05 d_b05 0 0.501
X_b05 d_b05 g s_b05 s_b05 dnw nsw_lvt_w5_f4
Vs_c05 s_c05 0 0.5
Vd_c05 d_c05 0 0.501
X_c05 d_c05 g s_c05 s_c05 dnw nsw_lvt_w20_f100

* SWITCHES AT 1.0 V
Vs_a10 s_a10 0 1.0
Vd_a10 d_a10 0 1.001
X_a10 d_a10 g s_a10 s_a10 dnw nsw_w2_f2
Vs_b10 s_b10 0 1.0
Vd_b10 d_b10 0 1.001
X_b10 d_b10 g s_b10 s_b10 dnw nsw_lvt_w5_f4
Vs_c10 s_c10 0 1.0
Vd_c10 d_c10 0 1.001
X_c10 d_c10 g s_c10 s_c10 dnw nsw_lvt_w20_f100

.control
op
* 1 mV across each switch, body on its source
foreach switch a05 b05 c05 a10 b10 c10
  let ron_ohm = 1e-3 / (-i(vd_$switch))
  print ron_ohm
end
.endc
.end
