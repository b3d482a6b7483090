Transmission gates: on-resistance, off leakage and the TC stack of seven over temperature and supply

* GATE LEVELS
* on: G at the supply and GB at ground; off: the other way round. The supply is altered for the stack.
Vsupply vdd 0 {vdd}
Von gon 0 {vdd}

* ON-RESISTANCE, BOTH ENDS AT 1.0 V AND AT 0.5 V
* 1 mV across each gate, p-well on the lower terminal, deep n-well and n-well on the upper one
Vs_big10 s_big10 0 1.0
Vd_big10 d_big10 0 1.001
X_big10 d_big10 s_big10 gon 0 s_big10 d_big10 tg_lvt_n50_p200
Vs_top10 s_top10 0 1.0
Vd_top10 d_top10 0 1.001
X_top10 d_top10 s_top10 gon 0 s_top10 d_top10 tg_lvt_n50_p240
Vs_small10 s_small10 0 1.0
Vd_small10 d_small10 0 1.001
X_small10 d_small10 s_small10 gon 0 s_small10 d_small10 tg_lvt_n2_p6
Vs_big05 s_big05 0 0.5
Vd_big05 d_big05 0 0.501
X_big05 d_big05 s_big05 gon 0 s_big05 d_big05 tg_lvt_n50_p200
Vs_top05 s_top05 0 0.5
Vd_top05 d_top05 0 0.501
X_top05 d_top05 s_top05 gon 0 s_top05 d_top05 tg_lvt_n50_p240
Vs_small05 s_small05 0 0.5
Vd_small05 d_small05 0 0.501
X_small05 d_small05 s_small05 gon 0 s_small05 d_small05 tg_lvt_n2_p6

* OFF LEAKAGE
* 0.13 V across, the drop of the largest segment at 125 C; the current into D counts the channel and
* both well junctions on that terminal
Vs_bigoff s_bigoff 0 0.5
Vd_bigoff d_bigoff 0 0.63
X_bigoff d_bigoff s_bigoff 0 vdd s_bigoff d_bigoff tg_lvt_n50_p200
Vs_smalloff s_smalloff 0 0.5
Vd_smalloff d_smalloff 0 0.63
X_smalloff d_smalloff s_smalloff 0 vdd s_smalloff d_smalloff tg_lvt_n2_p6

* TC STACKS AT CODE 0
* seven gates in series on top of the emitter of Q2, as at code 0 where every segment is bypassed; bits 6
* to 1 use the largest bit's gate and bit 0, at the top, its own. Stack n is the 2 uA core's, on one PNP
* unit; stack w is the 4 uA core's, on the centre units of nine arrays.
Bptat_n 0 top_n I = 2e-6 * (temper + 273.15) / 300.15
X_q bot_n e8 0 0 pnp_e340
Ve8 e8 0 0
X_s1 n1 bot_n gon 0 bot_n n1 tg_lvt_n50_p200
X_s2 n2 n1 gon 0 n1 n2 tg_lvt_n50_p200
X_s3 n3 n2 gon 0 n2 n3 tg_lvt_n50_p200
X_s4 n4 n3 gon 0 n3 n4 tg_lvt_n50_p200
X_s5 n5 n4 gon 0 n4 n5 tg_lvt_n50_p200
X_s6 n6 n5 gon 0 n5 n6 tg_lvt_n50_p200
X_s7 top_n n6 gon 0 n6 top_n tg_lvt_n50_p240

Bptat_w 0 top_w I = 4e-6 * (temper + 273.15) / 300.15
X_q1 bot_w 0 0 0 pnp_e340
X_q2 bot_w 0 0 0 pnp_e340
X_q3 bot_w 0 0 0 pnp_e340
X_q4 bot_w 0 0 0 pnp_e340
X_q5 bot_w 0 0 0 pnp_e340
X_q6 bot_w 0 0 0 pnp_e340
X_q7 bot_w 0 0 0 pnp_e340
X_q8 bot_w 0 0 0 pnp_e340
X_q9 bot_w 0 0 0 pnp_e340
X_w1 w1 bot_w gon 0 bot_w w1 tg_lvt_n100_p400
X_w2 w2 w1 gon 0 w1 w2 tg_lvt_n100_p400
X_w3 w3 w2 gon 0 w2 w3 tg_lvt_n100_p400
X_w4 w4 w3 gon 0 w3 w4 tg_lvt_n100_p400
X_w5 w5 w4 gon 0 w4 w5 tg_lvt_n100_p400
X_w6 w6 w5 gon 0 w5 w6 tg_lvt_n100_p400
X_w7 top_w w6 gon 0 w6 top_w tg_lvt_n100_p480

.control
op
foreach gate big10 top10 small10 big05 top05 small05
  let ron_ohm = 1e-3 / (-i(vd_$gate))
  print ron_ohm
end
foreach gate bigoff smalloff
  let leak_na = -1e9 * i(vd_$gate)
  print leak_na
end

* STACKS OVER TEMPERATURE AND SUPPLY
* the drop across the seven gates at -40, 27 and 125 C and at 1.62 and 1.98 V, kept in control variables
* because every op starts a new plot. The part that is not PTAT is the drop less its 27 C value scaled by
* absolute temperature, and the figure is its span over the three temperatures.
foreach part n w
  option temp = -40
  alter vsupply dc = 1.62
  alter von dc = 1.62
  op
  let drop = v(top_$part) - v(bot_$part)
  set drop_cold_low = "$&drop"
  alter vsupply dc = 1.98
  alter von dc = 1.98
  op
  let drop = v(top_$part) - v(bot_$part)
  set drop_cold_high = "$&drop"
  let emitter = v(bot_$part)
  set emitter_cold = "$&emitter"
  option temp = 27
  alter vsupply dc = 1.62
  alter von dc = 1.62
  op
  let drop = v(top_$part) - v(bot_$part)
  set drop_room_low = "$&drop"
  alter vsupply dc = 1.98
  alter von dc = 1.98
  op
  let drop = v(top_$part) - v(bot_$part)
  set drop_room_high = "$&drop"
  option temp = 125
  alter vsupply dc = 1.62
  alter von dc = 1.62
  op
  let drop = v(top_$part) - v(bot_$part)
  set drop_hot_low = "$&drop"
  alter vsupply dc = 1.98
  alter von dc = 1.98
  op
  let drop = v(top_$part) - v(bot_$part)
  set drop_hot_high = "$&drop"
  let emitter = v(bot_$part)
  set emitter_hot = "$&emitter"
  let stack_mv_40_$part = 1000 * $drop_cold_low
  let stack_mv_27_$part = 1000 * $drop_room_low
  let stack_mv_125_$part = 1000 * $drop_hot_low
  let veb_mv_40_$part = 1000 * $emitter_cold
  let veb_mv_125_$part = 1000 * $emitter_hot
  print stack_mv_40_$part stack_mv_27_$part stack_mv_125_$part veb_mv_40_$part veb_mv_125_$part
  let residue = vector(3)
  let residue[0] = $drop_cold_low - $drop_room_low * 233.15 / 300.15
  let residue[1] = 0
  let residue[2] = $drop_hot_low - $drop_room_low * 398.15 / 300.15
  let span = vecmax(residue) - vecmin(residue)
  set span_low = "$&span"
  let residue = vector(3)
  let residue[0] = $drop_cold_high - $drop_room_high * 233.15 / 300.15
  let residue[1] = 0
  let residue[2] = $drop_hot_high - $drop_room_high * 398.15 / 300.15
  let span = vecmax(residue) - vecmin(residue)
  set span_high = "$&span"
  let stack_temp_mv_$part = 1000 * $span_low
  if $span_high > $span_low
    let stack_temp_mv_$part = 1000 * $span_high
  end
  let steps = vector(3)
  let steps[0] = abs($drop_cold_high - $drop_cold_low)
  let steps[1] = abs($drop_room_high - $drop_room_low)
  let steps[2] = abs($drop_hot_high - $drop_hot_low)
  let stack_supply_mv_$part = 1000 * vecmax(steps)
  print stack_temp_mv_$part
  print stack_supply_mv_$part
end
.endc
.end
