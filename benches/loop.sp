loop: gain, crossover and phase margin of the loop of A1 and the core at TC codes 0, 64 and 127

.include $ROOT/benches/bandgap_drive.inc
* A1's output is cut from VREF1 (build/bandgap/bandgap_loop.spice) and joined again through Vinj, in
* series, with Iinj into the VREF1 side: both are zero except in the loop-gain runs (Tian's method)
X_bg vdd 0 vref vref1 tc0 tc1 tc2 tc3 tc4 tc5 tc6 amp0 amp1 amp2 amp3 amp4 ib a1out bandgap_loop
Vinj a1out vref1 dc 0 ac 0
* without a guess of its own A1's side of the cut starts at 0 V, and every solve then fell into gmin stepping
.nodeset v(a1out)={guess_vref1}
Iinj 0 vref1 dc 0 ac 0
Cload vref 0 100p
Btemperature temperature 0 V = temper

.control
* RESULTS KEPT IN A PLOT OF THEIR OWN
setplot new
set store = $curplot
let margins = vector(6)
let gains = vector(6)
let crossings = vector(6)
op
let reading = v(temperature)
set run_temperature = "$&reading"
* Below 0 C Newton from the first core's guess diverged into a state far outside the rails before gmin
* stepping rescued it, on every operating point, the one that each ac analysis solves again included;
* there the solves after the first start with gmin stepping (signoff sim of the loop bench at sf, -40 C,
* 1.98 V on the first core: 72 s against 85 s, with the same figures). With the guess of the core at 4 uA
* a leg it moves the time by about 1 s either way at -40 C. Above 0 C it costs time, so it is left off there.
if $run_temperature < 0
  option noopiter
end
alterparam bit_amp4 = 1

* A CORE OUTSIDE THE WORKING STATE FAILS THE RUN
* Mid code is solved first, from the guess for that code and the run's temperature; codes 0 and 127 are
* then solved from the solution before them, with their trim inputs changed in place, and only a solve
* that lands outside the working state (VREF1 from 1.05 to 1.4 V) is tried again from its own guess, at the
* run's temperature and 0.1 C and 0.2 C either side. With VREF1 still outside, or VREF outside 0.9 to 1.1 V
* at mid code (case S3; at codes 0 and 127 the trim range itself takes VREF past that band at 125 C), the
* run prints pm_load_deg = pm_open_deg = 0, which fail the rows that read them.
let reading = v(vdd)
set supply = "$&reading"
set broken = 0
set slot = 0
foreach code 64 0 127
  if $broken = 0
    foreach bit 0 1 2 3 4 5 6
      let value = floor($code / 2 ^ $bit) - 2 * floor($code / 2 ^ ($bit + 1))
      alterparam bit_tc$bit = $&value
      alter vtc$bit dc = $&value * $supply
    end
    alterparam at_code = $code
    alterparam at_temp = $run_temperature
    if $code = 64
      reset
      alter vinj ac = 0
      alter iinj ac = 0
    end
    option temp = $run_temperature
    op
    if v(vref1) < 1.05 | v(vref1) > 1.4
      reset
      alter vinj ac = 0
      alter iinj ac = 0
      foreach nudge 0 0.1 -0.1 0.2 -0.2
        let point = $run_temperature + $nudge
        set point = "$&point"
        option temp = $point
        op
        if v(vref1) > 1.05 & v(vref1) < 1.4
          break
        end
        echo loop bench: VREF1 = $&v(vref1) V at TC code $code and $point C
      end
    end
    if v(vref1) < 1.05 | v(vref1) > 1.4
      set broken = 1
    end
    if $code = 64
      if v(vref) < 0.9 | v(vref) > 1.1
        set broken = 1
      end
    end
  end
  if $broken = 0
    * LOOP GAIN, WITH 100 PF ON VREF AND WITHOUT
    * Tian's method at the cut: the voltage run gives Tv = -V(A1OUT) / V(VREF1), the current run, with
    * 1 A into VREF1, gives Ti = -I / (1 + I) from the current I through Vinj; then
    * T = (Tv Ti - 1) / (Tv + Ti + 2). The margin is 180 degrees plus the phase of T where |T| falls
    * through 1, the least over every such crossing.
    * the load is changed in place: a capacitor does not move the operating point, so no new guess is
    * needed. A loop gain that is not positive at 10 Hz is positive feedback and gets a margin of 0.
    foreach load 1e-10 1e-15
      alter cload = $load
      alter vinj ac = 1
      alter iinj ac = 0
      ac dec 20 10 100meg
      set voltage_run = $curplot
      alter vinj ac = 0
      alter iinj ac = 1
      ac dec 20 10 100meg
      set current_run = $curplot
      let tv = -{$voltage_run}.v(a1out) / {$voltage_run}.v(vref1)
      let ti = -i(vinj) / (1 + i(vinj))
      let loop = (tv * ti - 1) / (tv + ti + 2)
      let size = mag(loop)
      let phase = 180 / pi * cph(loop)
      let span = length(size)
      let least = 1000
      let crossing = 0
      let last = span - 1
      let k = 0
      while k < last
        if size[k] >= 1 & size[k + 1] < 1
          let fraction = log10(size[k]) / (log10(size[k]) - log10(size[k + 1]))
          let margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
          if margin < least
            let least = margin
            let crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ^ fraction
          end
        end
        let k = k + 1
      end
      if crossing = 0
        echo loop bench: the loop gain at TC code $code never falls through 1
        let least = 0
      end
      if real(loop[0]) <= 0
        echo loop bench: the loop gain at TC code $code is not positive at 10 Hz
        let least = 0
      end
      let reading = least
      set margin = "$&reading"
      let reading = real(crossing)
      set crossover = "$&reading"
      let reading = db(size[0])
      set dc_gain = "$&reading"
      * the sweep has 20 points a decade from 10 Hz, so 1 kHz is point 40
      let reading = db(size[40])
      set gain_1k = "$&reading"
      echo loop bench: TC code $code, load $load, loop gain $dc_gain dB at 10 Hz and $gain_1k dB at 1 kHz, crossover $crossover Hz, margin $margin degrees
      setplot $store
      let margins[$slot] = $margin
      let gains[$slot] = $dc_gain
      let crossings[$slot] = $crossover
      let next = $slot + 1
      set slot = "$&next"
    end
  end
end

* FIGURES
* the worst of the three codes, in the order 64, 0, 127; margins[0, 2, 4] are with 100 pF on VREF,
* [1, 3, 5] with 1 fF
setplot $store
if $broken = 1
  echo loop bench: the core is outside the working state, so the run fails its rows
  let pm_load_deg = 0
  let pm_open_deg = 0
  print pm_load_deg pm_open_deg
else
  let with_load = vector(3)
  let without_load = vector(3)
  foreach k 0 1 2
    let with_load[$k] = margins[2 * $k]
    let without_load[$k] = margins[2 * $k + 1]
  end
  let pm_load_deg = vecmin(with_load)
  let pm_open_deg = vecmin(without_load)
  let loop_gain_mid_db = gains[0]
  let crossover_mid_hz = crossings[0]
  print pm_load_deg pm_open_deg loop_gain_mid_db crossover_mid_hz
end
.endc
.end
