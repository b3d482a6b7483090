A1: DC gain and input offset at the sense nodes' common mode

* SUPPLY AND BIAS
* the tail carries four times the bias current
Vsupply vdd 0 {vdd}
Ibias vdd ib 1u

* COMMON MODE FROM V_EB2
* one PNP unit at a ninth of I_PTAT stands for Q2's nine and gives V(A) at code 0; code 127 adds I_PTAT
* times 127 units of 373.5 ohm
Bptat 0 emitter I = 4e-6 / 9 * (temper + 273.15) / 300.15
X_q emitter e8 0 0 pnp_e340
Ve8 e8 0 0
Bhigh cm_high 0 V = v(emitter) + 127 * 373.5 * 4e-6 * (temper + 273.15) / 300.15

* AMPLIFIER
* B at the non-inverting input through the sense node's 22 kohm, A through 28 kohm (mid code); the
* core and the string load OUT with about 10 uA at VREF1 = 1.224 V, which sits there through a unity
* feedback with a DC level shift
Einp inp_src 0 vcm_pick 0 1
Rinp inp_src inp 22k
Rinm inm_src inm 28k
X_a1 inp inm out ib vdd 0 a1
Rcore out 0 120k
Ccore out 0 2p
Ikick 0 out pulse(0 50n 2u 10n 10n 1u 1)
* MC_MM_SWITCH on a source of its own, so that the control block can tell a mismatch sample
Vmismatch mismatch 0 {MC_MM_SWITCH}
* the unity feedback also holds with OUT at 0 V, the off state; the guess starts every solve near VREF1
.nodeset v(out)=1.224

* DC FEEDBACK, OPEN FOR AC
Eshift shifted 0 out 0 1
Vshift shifted level {1.224 - 0.8}
Lloop level fb 1G
Cloop fb 0 1
Vac inm_src fb dc 0 ac 1

* which common mode drives B: 0 picks the code 0 level, 1 the code 127 level
Vpick pick 0 0
Bpick vcm_pick 0 V = v(pick) > 0.5 ? v(cm_high) : v(emitter)

.control
* OFFSET AT THE CODE 0 COMMON MODE
op
let level = 1.224 - v(vcm_pick)
alter vshift dc = $&level
op
let offset_mv = 1000 * (v(inm) - v(inp))
print offset_mv

* DC GAIN AT BOTH ENDS OF THE RANGE
* A1 alone in unity feedback is not the loop it serves, so no margin is read here: the loop bench measures
* the loop of A1 and the core
alter vpick dc = 0
op
let level = 1.224 - v(vcm_pick)
alter vshift dc = $&level
ac dec 20 10 100meg
let gain = v(out) / v(inm_src)
let gain_db = db(gain)
meas ac gain_low_db find gain_db at = 10
print gain_low_db

alter vpick dc = 1
op
let level = 1.224 - v(vcm_pick)
alter vshift dc = $&level
ac dec 20 10 100meg
let gain = v(out) / v(inm_src)
let gain_db = db(gain)
meas ac gain_high_db find gain_db at = 10
print gain_high_db

* RINGING AFTER A KICK
* 50 fC into OUT with the feedback still open above DC: A1's own loop through its compensation must
* settle, which the loop bench's margin takes for granted. A kick that does not move OUT by 0.2 mV has
* not reached the amplifier, and the run prints 1000. The a1_ring row reads the corner runs only, so a
* mismatch sample, which serves the offset row, skips the transient, nearly all of its run: the bench's
* 55 runs took 1335 s in all with it in every sample and 95 s without.
if @vmismatch[dc] = 0
  tran 0.1u 20u 0 0.25u
  meas tran ring_high max v(out) from=12u to=20u
  meas tran ring_low min v(out) from=12u to=20u
  meas tran kick_base find v(out) at=1.9u
  meas tran kick_top max v(out) from=2u to=4u
  let ring_mv = 1000 * (ring_high - ring_low)
  let kick_mv = 1000 * (kick_top - kick_base)
  if kick_mv < 0.2
    echo a1 bench: the kick moved OUT by only $&kick_mv mV
    let ring_mv = 1000
  end
  print ring_mv
end

.endc
.end
