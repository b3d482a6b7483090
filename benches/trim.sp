trim: TC code by the slope search, tap at 27 C and 1.8 V, then VREF over -40 to 125 C at 1.62, 1.8 and 1.98 V

.include $ROOT/benches/bandgap_drive.inc
X_bg vdd 0 vref vref1 tc0 tc1 tc2 tc3 tc4 tc5 tc6 amp0 amp1 amp2 amp3 amp4 ib bandgap
Cload vref 0 100p

.control
* RESULTS KEPT IN A PLOT OF THEIR OWN
* every op starts a new plot, so the values that later figures need are copied here
setplot new
set store = $curplot
* the tap target
set level = 1.0

* A CORE THAT CANNOT BE TRIMMED FAILS THE RUN
* Every solve is checked against the working state, VREF1 from 1.05 to 1.4 V. A solve outside it is tried
* again after a reset with the initial guess for its code and temperature, then 0.1 C and 0.2 C either
* side. If none lands inside, or if VREF after the trim lies outside 0.9 to 1.1 V (case S3), the run
* stops and prints tc_ppm = 1000, vref_min_v = 0 and vref_max_v = 2, which fail the tc, vref_low and
* vref_high rows; signoff's fault check counts a failed row, where a voided run would only be an error.
set broken = 0

* TC CODE BY THE SLOPE SEARCH
* VREF at codes 0 and 127 at 1.8 V and five temperatures from -40 to 125 C. Each code gets one reset with
* its guess for -40 C and is then solved upwards in temperature from the solution before; a solve outside
* the working state gets a reset with the guess of its code and temperature, and the nudges. A jump of the
* code on its sources took 0.7 to 1.2 s to solve and at -40 and 125 C landed outside, where a reset costs
* 0.6 s and a step of the temperature about 0.2 s. A line is fitted to each code's readings, the step is the
* difference of the slopes over 127 (Eq. 5), and the code is minus the slope at code 0 over the step,
* rounded and clamped to 0..127 (Eq. 6). A step below 0.5 uV/K, or of the wrong sign, fails the run, as
* gwaith_cells/trim.py refuses it.
compose slope_grid values -40 1.25 42.5 83.75 125
let low_code = vector(5)
let high_code = vector(5)
alterparam vdd = 1.8
foreach code 0 127
  set bit_value = 0
  if $code > 0
    set bit_value = 1
  end
  foreach bit 0 1 2 3 4 5 6
    alter vtc$bit dc = $bit_value * 1.8
    alterparam bit_tc$bit = $bit_value
  end
  alterparam at_code = $code
  alterparam at_temp = -40
  reset
  set index = 0
  foreach temperature -40 1.25 42.5 83.75 125
    if $broken = 0
      option temp = $temperature
      op
      if v(vref1) < 1.05 | v(vref1) > 1.4
        alterparam at_temp = $temperature
        reset
        foreach nudge 0 0.1 -0.1 0.2 -0.2
          let point = $temperature + $nudge
          set point = "$&point"
          option temp = $point
          op
          if v(vref1) > 1.05 & v(vref1) < 1.4
            break
          end
          echo trim bench: VREF1 = $&v(vref1) V at TC code $code and $point C
        end
      end
      if v(vref1) < 1.05 | v(vref1) > 1.4
        set broken = 1
      else
        let reading = v(vref)
        set reading = "$&reading"
        setplot $store
        if $code = 0
          let low_code[$index] = $reading
        else
          let high_code[$index] = $reading
        end
      end
    end
    let next = $index + 1
    set index = "$&next"
  end
end

* CODE FROM THE SLOPES
setplot $store
set tc_code = 64
if $broken = 0
  let centred = slope_grid - mean(slope_grid)
  let slope_low = mean(centred * (low_code - mean(low_code))) / mean(centred * centred)
  let slope_high = mean(centred * (high_code - mean(high_code))) / mean(centred * centred)
  let step = (slope_high - slope_low) / 127
  if step < 0.5e-6
    echo trim bench: the slope step is $&step V/K per code, so no code can be predicted
    set broken = 1
  else
    let zero_code = -slope_low / step
    let code = floor(zero_code + 0.5)
    if code < 0
      let code = 0
    end
    if code > 127
      let code = 127
    end
    set tc_code = "$&code"
  end
end

* CODE ON THE TRIM INPUTS
foreach bit 0 1 2 3 4 5 6
  let value = floor($tc_code / 2 ^ $bit) - 2 * floor($tc_code / 2 ^ ($bit + 1))
  alter vtc$bit dc = $&value * 1.8
  alterparam bit_tc$bit = $&value
end
alterparam at_code = $tc_code

* AMPLITUDE CODE
* the tap nearest 1.000 V at 27 C and 1.8 V, read from the 32 taps of one solve; the tree carries no current
set amp_code = 16
set low_tap = 0
set high_tap = 2
if $broken = 0
  alterparam at_temp = 27
  reset
  foreach nudge 0 0.1 -0.1 0.2 -0.2
    let point = 27 + $nudge
    set point = "$&point"
    option temp = $point
    op
    if v(vref1) > 1.05 & v(vref1) < 1.4
      break
    end
    echo trim bench: VREF1 = $&v(vref1) V at TC code $tc_code and $point C
  end
  if v(vref1) < 1.05 | v(vref1) > 1.4
    set broken = 1
  else
    let taps = vector(32)
    foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      let taps[$tap] = v(x_bg.t$tap)
    end
    let error = abs(taps - $level)
    let least = vecmin(error)
    foreach tap 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
      if error[$tap] = least
        set amp_code = $tap
      end
      if taps[$tap] <= $level
        if $low_tap = 0
          let reading = taps[$tap]
          set low_tap = "$&reading"
        end
      else
        let reading = taps[$tap]
        set high_tap = "$&reading"
      end
    end
  end
end
foreach bit 0 1 2 3 4
  let value = floor($amp_code / 2 ^ $bit) - 2 * floor($amp_code / 2 ^ ($bit + 1))
  alter vamp$bit dc = $&value * 1.8
  alterparam bit_amp$bit = $&value
end

* TRIMMED OPERATING POINT
if $broken = 0
  op
  if v(vref1) < 1.05 | v(vref1) > 1.4
    reset
    foreach nudge 0 0.1 -0.1 0.2 -0.2
      let point = 27 + $nudge
      set point = "$&point"
      option temp = $point
      op
      if v(vref1) > 1.05 & v(vref1) < 1.4
        break
      end
      echo trim bench: VREF1 = $&v(vref1) V at TC code $tc_code, tap $amp_code and $point C
    end
    option temp = 27
  end
  if v(vref1) < 1.05 | v(vref1) > 1.4
    set broken = 1
  end
end
if $broken = 0
  let reading = v(vref)
  set room = "$&reading"
  let reading = v(vref1)
  set room_vref1 = "$&reading"
  if v(vref) < 0.9 | v(vref) > 1.1
    echo trim bench: VREF is $room V after the trim
    set broken = 1
  end
end

* TEMPERATURE SWEEPS AT THE THREE SUPPLIES
* One reset sets the initial guess for -40 C and 1.62 V, and one nested sweep runs upwards from -40 to
* 125 C in 21 steps of 8.25 C at 1.62, 1.8 and 1.98 V. Each point is solved from the guess, so the guess
* must be the one for -40 C: with the 27 C guess the sweep took six times as long. Sweeps downwards took
* several times longer too, in gmin stepping.
* The trim inputs stay at 1.62 V, where a high input is far above every threshold at the three supplies.
* Where a supply's points leave the working state, they are solved again one by one, upwards, and only a
* point that still lands outside gets a reset with the guess for its temperature and, if need be, 0.1 C
* and 0.2 C off.
setplot $store
let sweep = vector(63)
set grid = ( -40 -31.75 -23.5 -15.25 -7 1.25 9.5 17.75 26 34.25 42.5 50.75 59 67.25 75.5 83.75 92 100.25 108.5 116.75 125 )
set index = 0
set sweep_plot = none
if $broken = 0
  alterparam vdd = 1.62
  alterparam at_temp = -40
  reset
  dc temp -40 125 8.25 vsupply 1.62 1.98 0.18
  set sweep_plot = $curplot
end
foreach supply 1.62 1.8 1.98
  if $broken = 0
    set first = $index
    let reading = $first + 20
    set last = "$&reading"
    set failed = 0
    setplot $sweep_plot
    if length(v(vref1)) <= $last
      set failed = 1
    end
    if $failed = 0
      let part = v(vref1)[$first, $last]
      if vecmin(part) < 1.05 | vecmax(part) > 1.4
        set failed = 1
      end
    end
    if $failed = 0
      let reading = 1e6 * (part[20] - part[0])
      set span_$index = "$&reading"
      let slice = v(vref)[$first, $last]
      foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
        let reading = slice[$point]
        set reading = "$&reading"
        setplot $store
        let sweep[$index] = $reading
        setplot $sweep_plot
        let next = $index + 1
        set index = "$&next"
      end
    end
    if $failed = 1
      echo trim bench: the sweep at $supply V left the working state, so its points are solved one by one
      set index = $first
      alterparam vdd = $supply
      alter vsupply dc = $supply
      foreach temperature $grid
        if $broken = 0
          option temp = $temperature
          op
          if v(vref1) < 1.05 | v(vref1) > 1.4
            alterparam at_temp = $temperature
            reset
            foreach nudge 0 0.1 -0.1 0.2 -0.2
              let point = $temperature + $nudge
              set point = "$&point"
              option temp = $point
              op
              if v(vref1) > 1.05 & v(vref1) < 1.4
                break
              end
              echo trim bench: VREF1 = $&v(vref1) V at $point C and $supply V
            end
          end
          if v(vref1) < 1.05 | v(vref1) > 1.4
            set broken = 1
          else
            if $temperature = -40
              let reading = v(vref1)
              set cold_vref1 = "$&reading"
            end
            if $temperature = 125
              let reading = 1e6 * (v(vref1) - $cold_vref1)
              set span_$first = "$&reading"
            end
            let reading = v(vref)
            set reading = "$&reading"
            setplot $store
            let sweep[$index] = $reading
            let next = $index + 1
            set index = "$&next"
          end
        end
      end
    end
  end
end
setplot $store
if $broken = 0
  if vecmin(sweep) < 0.9 | vecmax(sweep) > 1.1
    echo trim bench: a VREF outside 0.9 to 1.1 V in the sweeps
    set broken = 1
  end
end

* BOX TC, EXTREMES AND THE PARTS OF THE VREF WINDOW
if $broken = 1
  echo trim bench: the core could not be trimmed into the working state, so the run fails its rows
  let tc_ppm = 1000
  let vref_min_v = 0
  let vref_max_v = 2
  print tc_ppm vref_min_v vref_max_v
else
  let tc_ppm = 0
  foreach first 0 21 42
    let last = $first + 20
    set last = "$&last"
    let part = sweep[$first, $last]
    let tc = 1e6 * (vecmax(part) - vecmin(part)) / (mean(part) * 165)
    if tc > tc_ppm
      let tc_ppm = tc
    end
  end
  let vref_min_v = vecmin(sweep)
  let vref_max_v = vecmax(sweep)
  let tc_code = $tc_code
  let amp_code = $amp_code
  * the zero-TC VREF1: the code moves VREF1 by a PTAT step, so the code that would give equal VREF1 at
  * -40 C and 125 C at 1.8 V, the least box TC for a curve that bows up between them, has its VREF1 at
  * 27 C lower than the trimmed one by the span from -40 to 125 C times 300.15 K / 165 K
  let vref1_zero_tc_v = $room_vref1 - 1e-6 * $span_21 * 300.15 / 165
  print tc_ppm vref_min_v vref_max_v tc_code amp_code vref1_zero_tc_v
  let slope_code0_uvk = 1e6 * slope_low
  let slope_code127_uvk = 1e6 * slope_high
  print slope_code0_uvk slope_code127_uvk
  let window_residue_pct = 100 * ($room - vecmin(sweep[21, 41])) / $room
  let window_half_step_pct = 50 * abs($high_tap - $low_tap) / $room
  let window_line_pct = 100 * vecmax(abs(sweep[42, 62] - sweep[0, 20])) / $room
  print window_residue_pct window_half_step_pct window_line_pct
end
.endc
.end
