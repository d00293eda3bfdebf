Channel filter 1 dB compression at 100 kHz after trim

.param vicm = 0.90  ; input common mode
.param bwcode = 15
.param gaincode = 3
.param tone_vpp = 0  ; differential input, peak to peak

* Newton iterations come first, unlike the ac bench. With noopiter and reltol
* 1e-4 the operating point at slow_hot and bandwidth code 5 failed every kind
* of stepping and the transient op ran past the time-out. The shunt and the
* iteration counts are the ac bench's.
.option reltol=1e-4 rshunt=1e12 itl1=100 itl2=50 srcsteps=0

* SUPPLY AND ENABLE
Vdd vdd 0 dc {vdd}
Ven en 0 dc {vdd}

* INPUT
* The ac source of 1 differential serves the trim search, the tone the transient runs.
Vicm icm 0 dc {vicm}
Vinp inp icm dc 0 ac 0.5 sin(0 {tone_vpp / 4} 100k)
Vinn inn icm dc 0 ac 0.5 180 sin(0 {-tone_vpp / 4} 100k)

* CODES
Vbw0 bw0 0 dc {vdd * (floor(bwcode / 1) - 2 * floor(bwcode / 2))}
Vbw1 bw1 0 dc {vdd * (floor(bwcode / 2) - 2 * floor(bwcode / 4))}
Vbw2 bw2 0 dc {vdd * (floor(bwcode / 4) - 2 * floor(bwcode / 8))}
Vbw3 bw3 0 dc {vdd * (floor(bwcode / 8) - 2 * floor(bwcode / 16))}
Vbw4 bw4 0 dc {vdd * (floor(bwcode / 16) - 2 * floor(bwcode / 32))}
Vgain0 gain0 0 dc {vdd * (floor(gaincode / 1) - 2 * floor(gaincode / 2))}
Vgain1 gain1 0 dc {vdd * (floor(gaincode / 2) - 2 * floor(gaincode / 4))}
Vgain2 gain2 0 dc {vdd * (floor(gaincode / 4) - 2 * floor(gaincode / 8))}

* FILTER AND LOAD
Xdut inp inn outp outn bw0 bw1 bw2 bw3 bw4 gain0 gain1 gain2 en vdd 0 elliptic_lpf
CLp outp 0 1p  ; load of each output
CLn outn 0 1p

.control
set num_threads=1

* TRIM
* As in the ac bench, from the typical corner's codes.
set trim_bw_start = 11
set trim_gain_start = 4
.include $ROOT/benches/trim.ctl

* SETTINGS
* One period of the tone is taken after 3 us. The slowest decay of the trimmed
* filter is about 1 us, and later periods move the fundamental by less than 1e-4.
if $?tran_freq eq 0
  set tran_freq = 100e3
end
if $?tran_start eq 0
  set tran_start = 3e-6
end
if $?tran_stop eq 0
  set tran_stop = 13e-6
end
if $?tran_step eq 0
  set tran_step = 50e-9
end
if $?tran_small_mvpp eq 0
  set tran_small_mvpp = 4
end
if $?tran_first_mvpp eq 0
  set tran_first_mvpp = 2000
end
if $?tran_max_mvpp eq 0
  set tran_max_mvpp = 4800
end
if $?tran_runs_max eq 0
  set tran_runs_max = 6
end
if $?tran_rise_max eq 0
  set tran_rise_max = 1.25
end
if $?tran_tol_db eq 0
  set tran_tol_db = 0.1
end
if $?tran_ratio_min eq 0
  set tran_ratio_min = 1.03
end

* STATE
* As in the trim search, every vector of the search lives in the const plot
* and every other plot is destroyed after each run. The swings of a run are
* nine in a row: peak differential, highest and lowest level of each op-amp.
setplot const
let tran_log_tone = vector($tran_runs_max) * 0
let tran_log_gain = vector($tran_runs_max) * 0
let tran_log_comp = vector($tran_runs_max) * 0
let tran_log_swing = vector($tran_runs_max * 9) * 0
let tran_row = 0
let tran_runs = 0
let tran_measured = 0
let tran_gain_small = 0
let tran_tone = $tran_small_mvpp / 1000
let tran_tone_max = 0
let tran_low = 0
let tran_high = -1
let tran_runs_due = $tran_runs_max
unset tran_done
if $?trim_done eq 0
  let tran_runs_due = 0
  echo "tran: no p1db figure, the trim search failed"
end

while tran_runs < tran_runs_due

  * TRANSIENT RUN
  destroy all
  setplot const
  * The tone is altered in place, because a reset parses the whole deck again.
  let tran_amplitude = tran_tone / 4
  alter @vinp[sin] = [ 0 $&tran_amplitude $tran_freq ]
  alter @vinn[sin] = [ 0 -$&tran_amplitude $tran_freq ]
  tran $tran_step $tran_stop $tran_start $tran_step

  * FIGURES OF THE RUN
  * The run is resampled on the output step from its start, so that the sums
  * below hold exactly one period. Every wave is preset so that a missing node
  * leaves a wave of the wrong length, never that of an earlier run.
  linearize
  let tran_size = floor(($tran_stop - $tran_start) / $tran_step + 0.5) + 1
  let tran_wave = vector(1) - 1000
  let tran_wave = v(outp) - v(outn)
  let tran_p1 = vector(1)
  let tran_p1 = v(xdut.o1p)
  let tran_n1 = vector(1)
  let tran_n1 = v(xdut.o1n)
  let tran_p2 = vector(1)
  let tran_p2 = v(xdut.o2p)
  let tran_n2 = vector(1)
  let tran_n2 = v(xdut.o2n)
  let tran_p3 = vector(1)
  let tran_p3 = v(outp)
  let tran_n3 = vector(1)
  let tran_n3 = v(outn)
  let tran_ok = 1
  foreach wave tran_wave tran_p1 tran_n1 tran_p2 tran_n2 tran_p3 tran_n3
    if length($wave) ne tran_size
      let tran_ok = 0
    end
  end
  if tran_ok
    let tran_ok = 0
    let tran_phase = 2 * pi * $tran_freq * (time - $tran_start)
    let tran_cos = tran_wave * cos(tran_phase)
    let tran_sin = tran_wave * sin(tran_phase)
    let tran_real = mean(tran_cos) * tran_size - tran_cos[tran_size - 1]
    let tran_imag = mean(tran_sin) * tran_size - tran_sin[tran_size - 1]
    let tran_gain = 4 * sqrt(tran_real ^ 2 + tran_imag ^ 2) / (tran_size - 1) / const.tran_tone
    if tran_gain > 1e-6 and tran_gain < 1e6
      let tran_ok = 1
    end
  end
  if tran_ok
    let const.tran_row = const.tran_runs
    let const.tran_log_tone[const.tran_row] = const.tran_tone
    let const.tran_log_gain[const.tran_row] = tran_gain
    foreach k 1 2 3
      let tran_pos = tran_p$k
      let tran_neg = tran_n$k
      let tran_top = vecmax(tran_pos)
      if vecmax(tran_neg) > tran_top
        let tran_top = vecmax(tran_neg)
      end
      let tran_bottom = vecmin(tran_pos)
      if vecmin(tran_neg) < tran_bottom
        let tran_bottom = vecmin(tran_neg)
      end
      let tran_index = const.tran_row * 9 + $k * 3 - 3
      let const.tran_log_swing[tran_index] = vecmax(abs(tran_pos - tran_neg))
      let tran_index = tran_index + 1
      let const.tran_log_swing[tran_index] = tran_top
      let tran_index = tran_index + 1
      let const.tran_log_swing[tran_index] = tran_bottom
    end
  end
  let const.tran_measured = tran_ok
  destroy all
  setplot const

  * RECORD
  let tran_runs = tran_runs + 1
  let tran_in = tran_tone * 1000
  if tran_measured ne 1
    echo "tran: no p1db figure, run $&tran_runs at $&tran_in mVpp in could not be measured, no output wave or no tone in it"
    break
  end
  let tran_now = tran_row
  if tran_now eq 0
    let tran_gain_small = tran_log_gain[0]
    let tran_tone_max = $tran_max_mvpp / 1000 / tran_gain_small
  end
  let tran_log_comp[tran_now] = db(tran_gain_small / tran_log_gain[tran_now])
  let tran_comp = tran_log_comp[tran_now]
  let tran_out = tran_in * tran_log_gain[tran_now]
  echo "tran: run $&tran_runs at $&tran_in mVpp in, $&tran_out mVpp out, $&tran_comp dB compression"

  * BRACKET
  * The small-signal run is the lower end until a larger run stays below 1 dB.
  if tran_comp < 1
    if tran_log_tone[tran_now] > tran_log_tone[tran_low]
      let tran_low = tran_now
    end
  else
    if tran_high < 0
      let tran_high = tran_now
    else
      if tran_log_tone[tran_now] < tran_log_tone[tran_high]
        let tran_high = tran_now
      end
    end
  end

  * END OF THE SEARCH
  if tran_high >= 0 and tran_low > 0
    let tran_comp_low = tran_log_comp[tran_low]
    let tran_comp_high = tran_log_comp[tran_high]
    let tran_ratio = tran_log_tone[tran_high] / tran_log_tone[tran_low]
    if abs(tran_comp_low - 1) <= $tran_tol_db or abs(tran_comp_high - 1) <= $tran_tol_db or tran_ratio <= $tran_ratio_min
      set tran_done
      break
    end
  end
  if tran_high < 0 and tran_log_tone[tran_now] >= tran_tone_max * 0.999
    echo "tran: no p1db figure, compression stays below 1 dB up to $tran_max_mvpp mVpp of linear output"
    break
  end
  if tran_runs >= $tran_runs_max
    if tran_high >= 0
      echo "tran: the bracket is still wide after $&tran_runs transient runs, the figure is interpolated across it"
      set tran_done
    else
      echo "tran: no p1db figure, compression stays below 1 dB in $&tran_runs transient runs"
    end
    break
  end

  * NEXT AMPLITUDE
  * The compression is taken as a power of the amplitude through the last two
  * compressed runs, or as its square from one. A third-order stage follows
  * the square and a clipping stage a steeper power. Below the point the aim
  * is just past it, so that the next run can close the bracket.
  if tran_now eq 0
    let tran_tone = $tran_first_mvpp / 1000 / tran_gain_small
  else
    let tran_power = 2
    if tran_now >= 2
      let tran_before = tran_now - 1
      let tran_comp_before = tran_log_comp[tran_before]
      if tran_comp > 0.01 and tran_comp_before > 0.01 and abs(tran_comp - tran_comp_before) > 0.01
        let tran_power = ln(tran_comp / tran_comp_before) / ln(tran_log_tone[tran_now] / tran_log_tone[tran_before])
      end
    end
    if tran_power < 1 or tran_power > 20
      let tran_power = 2
    end
    let tran_goal = 1
    if tran_high < 0
      let tran_goal = 1 + $tran_tol_db / 2
    end
    let tran_tone = tran_log_tone[tran_now] * $tran_rise_max
    if tran_comp > 0.01
      let tran_tone = tran_log_tone[tran_now] * exp(ln(tran_goal / tran_comp) / tran_power)
    end
    if tran_high < 0
      if tran_tone > tran_log_tone[tran_now] * $tran_rise_max
        let tran_tone = tran_log_tone[tran_now] * $tran_rise_max
      end
      if tran_tone < tran_log_tone[tran_now] * 1.01
        let tran_tone = tran_log_tone[tran_now] * 1.01
      end
    else
      let tran_edge_low = tran_log_tone[tran_low] * 1.005
      let tran_edge_high = tran_log_tone[tran_high] / 1.005
      if tran_tone < tran_edge_low or tran_tone > tran_edge_high
        let tran_tone = sqrt(tran_log_tone[tran_low] * tran_log_tone[tran_high])
      end
    end
  end
  if tran_tone > tran_tone_max
    let tran_tone = tran_tone_max
  end
end

* RESULT
* The 1 dB point is taken on a power of the amplitude through the bracket's
* ends, or on its square from the upper end when the lower end is hardly
* compressed (the small-signal run, for one).
echo "tran_runs = $&const.tran_runs"
if $?tran_done
  setplot const
  let tran_gain_db = db(tran_gain_small)
  echo "tran_gain_db = $&tran_gain_db"
  let tran_comp_low = tran_log_comp[tran_low]
  let tran_comp_high = tran_log_comp[tran_high]
  let tran_span = ln(tran_log_tone[tran_high] / tran_log_tone[tran_low])
  if tran_comp_low > 0.01
    let tran_weight = ln(1 / tran_comp_low) / ln(tran_comp_high / tran_comp_low)
  else
    let tran_weight = 1 - ln(tran_comp_high) / (2 * tran_span)
  end
  if tran_weight < 0
    let tran_weight = 0
  end
  if tran_weight > 1
    let tran_weight = 1
  end
  let tran_p1db_in = tran_log_tone[tran_low] * exp(tran_weight * tran_span) * 1000
  let tran_p1db_out = tran_p1db_in * tran_gain_small * exp(-ln(10) / 20)
  echo "p1db_out_mvpp = $&tran_p1db_out"
  echo "p1db_in_mvpp = $&tran_p1db_in"

  * SWING AT THE 1 DB POINT
  * Each swing is weighted between the bracket's ends as the log of the amplitude.
  let tran_swing = vector(9) * 0
  let tran_j = 0
  while tran_j < 9
    let tran_index = tran_low * 9 + tran_j
    let tran_at_low = tran_log_swing[tran_index]
    let tran_index = tran_high * 9 + tran_j
    let tran_at_high = tran_log_swing[tran_index]
    let tran_swing[tran_j] = tran_at_low + tran_weight * (tran_at_high - tran_at_low)
    let tran_j = tran_j + 1
  end
  let tran_index = 0
  foreach name opamp1 opamp2 opamp3
    let tran_peak = tran_swing[tran_index] * 1000
    let tran_top = tran_swing[tran_index + 1]
    let tran_bottom = tran_swing[tran_index + 2]
    echo "{$name}_peak_mv = $&tran_peak"
    echo "{$name}_high_v = $&tran_top"
    echo "{$name}_low_v = $&tran_bottom"
    let tran_index = tran_index + 3
  end
end
.endc

.end
