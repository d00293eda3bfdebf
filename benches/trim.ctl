* SETTINGS
* The including deck drives the codes from the sources Vbw0 to Vbw4 and Vgain0
* to Vgain2 at the level of its source Vdd, feeds a differential input of 1 and
* names the outputs outp and outn. It may set any of these before the include.
if $?trim_units eq 0
  set trim_units = 26
end
if $?trim_bw_last eq 0
  set trim_bw_last = 31
end
if $?trim_gain_last eq 0
  set trim_gain_last = 7
end
if $?trim_gain_step_db eq 0
  set trim_gain_step_db = 0.75
end
if $?trim_f3db_khz eq 0
  set trim_f3db_khz = 600
end
if $?trim_gain_db eq 0
  set trim_gain_db = 36
end
if $?trim_bw_runs eq 0
  set trim_bw_runs = 6
end
if $?trim_gain_runs eq 0
  set trim_gain_runs = 4
end
* The search starts from these codes and measures its way from there.
if $?trim_bw_start eq 0
  set trim_bw_start = 15
end
if $?trim_gain_start eq 0
  set trim_gain_start = 3
end
* Each run logs its supply current from Vdd, its output common mode and
* differential output, the least voltage of the nodes in trim_summing and in
* trim_tails where the including deck names them, and the common mode farthest
* from trim_cm_level over the node pairs in trim_cm_pairs.
if $?trim_cm_pairs eq 0
  set trim_cm_pairs = ( outp outn )
end
if $?trim_cm_level eq 0
  set trim_cm_level = 0.7
end
* A linear grid of 10 kHz steps holds 10 kHz, 2 MHz and 3 MHz exactly.
if $?trim_points eq 0
  set trim_points = 300
end
if $?trim_fstart eq 0
  set trim_fstart = 10e3
end
if $?trim_fstop eq 0
  set trim_fstop = 3e6
end
if $?trim_fpass eq 0
  set trim_fpass = 600e3
end
if $?trim_fatt_low eq 0
  set trim_fatt_low = 2e6
end
if $?trim_fatt_high eq 0
  set trim_fatt_high = 3e6
end

* STATE
* Every vector of the search lives in the const plot, because each ac run
* opens a plot of its own. Every other plot is destroyed after each run,
* those of the including deck too, to keep memory flat and to avoid reading
* an old plot after a failed run.
setplot const
let trim_bw_seen = vector($trim_bw_last + 1) * 0
let trim_bw_table = vector($trim_bw_last + 1) * 0
let trim_gain_seen = vector($trim_gain_last + 1) * 0
let trim_gain_table = vector($trim_gain_last + 1) * 0
let trim_log_size = $trim_bw_runs + $trim_gain_runs
let trim_log_bw = vector(trim_log_size) * 0 - 1
let trim_log_gain = vector(trim_log_size) * 0 - 1
let trim_log_f3db = vector(trim_log_size) * 0
let trim_log_gain_db = vector(trim_log_size) * 0
let trim_log_att_low = vector(trim_log_size) * 0
let trim_log_att_high = vector(trim_log_size) * 0
let trim_log_peaking = vector(trim_log_size) * 0
let trim_log_idd = vector(trim_log_size) * 0
let trim_log_summing = vector(trim_log_size) * 0
let trim_log_tail = vector(trim_log_size) * 0
let trim_log_output_cm = vector(trim_log_size) * 0
let trim_log_cm_worst = vector(trim_log_size) * 0
let trim_log_output_diff = vector(trim_log_size) * 0
let trim_row = 0
let trim_measured = 0
let trim_bw = $trim_bw_start
let trim_gain = $trim_gain_start
let trim_supply = @vdd[dc]
let trim_weights = 2 ^ vector(5)
let trim_phase = 1
let trim_run_due = 1
let trim_runs = 0
let trim_bw_count = 0
let trim_gain_count = 0
unset trim_done
unset trim_failed

* START CHECK
* A start code off the range would be cut to its low bits by the code sources.
let trim_start_ok = 1
if trim_bw < 0 or trim_bw > $trim_bw_last or trim_bw ne floor(trim_bw)
  let trim_start_ok = 0
end
if trim_gain < 0 or trim_gain > $trim_gain_last or trim_gain ne floor(trim_gain)
  let trim_start_ok = 0
end
if trim_start_ok eq 0
  echo "trim: the start codes $&trim_bw and $&trim_gain are not whole codes from 0 to $trim_bw_last and 0 to $trim_gain_last"
  set trim_failed
  let trim_phase = 3
end
destroy all

* Each ac run keeps its operating point in a plot of its own, so that the
* figures at the chosen codes come from the run at those codes and no
* operating point is solved twice.
option keepopinfo

while trim_phase < 3

  if trim_run_due

    * AC RUN
    * The code sources are altered in place, because a reset parses the whole deck again.
    .include $ROOT/benches/trim_codes.ctl
    ac lin $trim_points $trim_fstart $trim_fstop

    * FIGURES OF THE RUN
    * The curve is preset so that a missing output leaves a curve of the
    * wrong length, never the curve of an earlier run.
    let trim_curve = vector(1) - 1000
    let trim_curve = db(v(outp) - v(outn))
    let trim_freq = real(frequency)
    let trim_size = length(trim_freq)
    let trim_ok = 0
    if length(trim_curve) eq trim_size
      let trim_ref = trim_curve[0]
      if trim_ref > -300 and trim_ref < 300
        let trim_ok = 1
      end
    end
    let trim_f3db = -1
    let trim_low = -1000
    let trim_high = -1000
    let trim_peak = -1000

    * Vector operations and meas, because a loop over the points in the
    * control language costs more than the ac run itself on the filter.
    if trim_ok
      let trim_ok = 0
      let trim_level = trim_ref - 3
      let trim_inband = trim_freq le $trim_fpass
      let trim_peak = vecmax(trim_curve * trim_inband - 1000 * (1 - trim_inband))
      let trim_top = vecmax(trim_freq)
      if vecmin(trim_curve) < trim_level and trim_top >= $trim_fatt_high and trim_top >= $trim_fatt_low
        meas ac trim_cross when trim_curve = $&trim_level fall = 1
        meas ac trim_at_low find trim_curve at = $trim_fatt_low
        meas ac trim_at_high find trim_curve at = $trim_fatt_high
        let trim_f3db = trim_cross
        let trim_low = trim_at_low
        let trim_high = trim_at_high
      end
      if trim_f3db > 0 and trim_peak < 300 and trim_low > -300 and trim_low < 300 and trim_high > -300 and trim_high < 300
        let trim_ok = 1
      end
    end
    if trim_ok
      let const.trim_row = const.trim_runs
      let const.trim_log_bw[const.trim_row] = const.trim_bw
      let const.trim_log_gain[const.trim_row] = const.trim_gain
      let const.trim_log_f3db[const.trim_row] = trim_f3db / 1e3
      let const.trim_log_gain_db[const.trim_row] = trim_ref
      let const.trim_log_att_low[const.trim_row] = trim_ref - trim_low
      let const.trim_log_att_high[const.trim_row] = trim_ref - trim_high
      let const.trim_log_peaking[const.trim_row] = trim_peak - trim_ref
    end
    let const.trim_measured = trim_ok

    * OPERATING POINT OF THE RUN
    * The plot before the ac plot holds the run's operating point, one point
    * a vector. A sweep there leaves the run unmeasured, and a missing plot
    * or node stops ngspice with an error.
    if trim_ok
      let const.trim_measured = 0
      setplot previous
      if length(v(outp)) eq 1
        let trim_op_summing = 0
        if $?trim_summing
          let trim_op_summing = v($trim_summing[1])
          foreach node $trim_summing
            if v($node) < trim_op_summing
              let trim_op_summing = v($node)
            end
          end
        end
        let trim_op_tail = 0
        if $?trim_tails
          let trim_op_tail = v($trim_tails[1])
          foreach node $trim_tails
            if v($node) < trim_op_tail
              let trim_op_tail = v($node)
            end
          end
        end
        let trim_op_cm_worst = 0
        let trim_op_second = 0
        foreach node $trim_cm_pairs
          if trim_op_second
            let trim_op_cm_pair = abs((trim_op_first + v($node)) / 2 - $trim_cm_level)
            if trim_op_cm_pair > trim_op_cm_worst
              let trim_op_cm_worst = trim_op_cm_pair
            end
            let trim_op_second = 0
          else
            let trim_op_first = v($node)
            let trim_op_second = 1
          end
        end
        let const.trim_log_idd[const.trim_row] = -i(vdd) * 1e6
        let const.trim_log_summing[const.trim_row] = trim_op_summing
        let const.trim_log_tail[const.trim_row] = trim_op_tail
        let const.trim_log_output_cm[const.trim_row] = (v(outp) + v(outn)) / 2
        let const.trim_log_cm_worst[const.trim_row] = trim_op_cm_worst * 1e3
        let const.trim_log_output_diff[const.trim_row] = v(outp) - v(outn)
        let const.trim_measured = 1
      end
    end
    destroy all
    setplot const

    * RECORD
    let trim_runs = trim_runs + 1
    if trim_measured ne 1
      echo "trim: run $&trim_runs at bw code $&trim_bw and gain code $&trim_gain could not be measured, no output curve, -3 dB point, attenuation or operating point"
      set trim_failed
      break
    end
    let trim_f3db_now = trim_log_f3db[trim_row]
    let trim_gain_now = trim_log_gain_db[trim_row]
    echo "trim: run $&trim_runs at bw code $&trim_bw and gain code $&trim_gain, $&trim_f3db_now kHz and $&trim_gain_now dB"
    if trim_phase eq 1
      let trim_bw_count = trim_bw_count + 1
      let trim_bw_seen[trim_bw] = 1
      let trim_bw_table[trim_bw] = trim_f3db_now
    else
      let trim_gain_count = trim_gain_count + 1
      let trim_gain_seen[trim_gain] = 1
      let trim_gain_table[trim_gain] = trim_gain_now
    end
  end

  * PHASE VIEW
  if trim_phase eq 1
    let trim_last = $trim_bw_last
    let trim_limit = $trim_bw_runs
    let trim_count = trim_bw_count
    let trim_seen = trim_bw_seen
    let trim_table = trim_bw_table
    let trim_target = $trim_f3db_khz
    let trim_code = trim_bw
    let trim_sense = -1
  else
    let trim_last = $trim_gain_last
    let trim_limit = $trim_gain_runs
    let trim_count = trim_gain_count
    let trim_seen = trim_gain_seen
    let trim_table = trim_gain_table
    let trim_target = $trim_gain_db
    let trim_code = trim_gain
    let trim_sense = 1
  end

  * NEXT CODE
  * With one code measured the next is predicted, bandwidth from f3db in
  * proportion to 1 / (units + code) and gain from the nominal step. After
  * that the closest code is taken once its neighbour on the target's side
  * is measured. The bandwidth falls and the gain rises with the code, so the
  * neighbour on the other side lies farther from the target. A bank that
  * breaks this order still fails its row, because the chosen code's own
  * figures are judged.
  let trim_next = -1
  let trim_known = mean(trim_seen) * length(trim_seen)
  if trim_known > 0.5 and trim_known < 1.5
    if trim_phase eq 1
      let trim_guess = floor(($trim_units + trim_code) * trim_table[trim_code] / trim_target - $trim_units + 0.5)
    else
      let trim_guess = trim_code + floor((trim_target - trim_table[trim_code]) / $trim_gain_step_db + 0.5)
    end
    if trim_guess < 0
      let trim_guess = 0
    end
    if trim_guess > trim_last
      let trim_guess = trim_last
    end
    if trim_seen[trim_guess] eq 0
      let trim_next = trim_guess
    end
  end
  let trim_best = -1
  let trim_k = 0
  while trim_k <= trim_last
    if trim_seen[trim_k]
      if trim_best < 0
        let trim_best = trim_k
      end
      if abs(trim_table[trim_k] - trim_target) < abs(trim_table[trim_best] - trim_target)
        let trim_best = trim_k
      end
    end
    let trim_k = trim_k + 1
  end
  if trim_next < 0 and trim_best >= 0
    let trim_side = trim_sense * (trim_target - trim_table[trim_best])
    let trim_near = trim_best
    if trim_side > 0
      let trim_near = trim_best + 1
    end
    if trim_side < 0
      let trim_near = trim_best - 1
    end
    if trim_near ne trim_best and trim_near >= 0 and trim_near <= trim_last
      if trim_seen[trim_near] eq 0
        let trim_next = trim_near
      end
    end
  end

  * PHASE END
  let trim_run_due = 1
  if trim_next >= 0 and trim_count >= trim_limit
    if trim_phase eq 1
      echo "trim: bandwidth search failed, no settled code in $&trim_limit ac runs"
    else
      echo "trim: gain search failed, no settled code in $&trim_limit ac runs"
    end
    set trim_failed
    break
  end
  if trim_next < 0 and (trim_best eq 0 or trim_best eq trim_last)
    if trim_phase eq 1
      echo "trim: bandwidth search failed, the closest code $&trim_best is an end of its range"
    else
      echo "trim: gain search failed, the closest code $&trim_best is an end of its range"
    end
    set trim_failed
    break
  end
  if trim_next >= 0
    if trim_phase eq 1
      let trim_bw = trim_next
    else
      let trim_gain = trim_next
    end
  else
    if trim_phase eq 1

      * The bandwidth runs were made at the middle gain code, so the gain
      * phase starts from the run at the chosen bandwidth code.
      let trim_bw = trim_best
      let trim_k = 0
      while trim_k < trim_runs
        if trim_log_bw[trim_k] eq trim_bw and trim_log_gain[trim_k] eq trim_gain
          let trim_gain_seen[trim_gain] = 1
          let trim_gain_table[trim_gain] = trim_log_gain_db[trim_k]
        end
        let trim_k = trim_k + 1
      end
      let trim_phase = 2
      let trim_run_due = 0
    else
      let trim_gain = trim_best
      let trim_phase = 3
    end
  end
end

* RESULT
* Every figure comes from the logged run at the chosen codes, and a search
* without such a run fails. The circuit is left at the chosen codes for the
* analyses that follow.
if $?trim_failed eq 0
  let trim_row = -1
  let trim_k = 0
  while trim_k < trim_runs
    if trim_log_bw[trim_k] eq trim_bw and trim_log_gain[trim_k] eq trim_gain
      let trim_row = trim_k
    end
    let trim_k = trim_k + 1
  end
  if trim_row < 0
    echo "trim: no logged run at the chosen bw code $&trim_bw and gain code $&trim_gain"
    set trim_failed
  end
end
if $?trim_failed eq 0
  let trim_f3db_result = trim_log_f3db[trim_row]
  let trim_gain_result = trim_log_gain_db[trim_row]
  let trim_att_low_result = trim_log_att_low[trim_row]
  let trim_att_high_result = trim_log_att_high[trim_row]
  let trim_peaking_result = trim_log_peaking[trim_row]
  let trim_idd_result = trim_log_idd[trim_row]
  let trim_summing_result = trim_log_summing[trim_row]
  let trim_tail_result = trim_log_tail[trim_row]
  let trim_output_cm_result = trim_log_output_cm[trim_row]
  let trim_cm_worst_result = trim_log_cm_worst[trim_row]
  let trim_output_diff_result = trim_log_output_diff[trim_row]
  let trim_bw_left_high = $trim_bw_last - trim_bw
  let trim_gain_left_high = $trim_gain_last - trim_gain
  .include $ROOT/benches/trim_codes.ctl
  set trim_done
end
