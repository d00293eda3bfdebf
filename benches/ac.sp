Channel filter frequency response at the trimmed bandwidth and gain codes

.param vicm = 0.90  ; input common mode
.param bwcode = 15
.param gaincode = 3

* The operating point starts from gmin stepping at once, because plain
* Newton iterations never converge on this network and cost a third of the time.
* reltol of 1e-4 moves no printed figure in its fifth digit and saves a fifth more.
* The shunt of 1e12 ohm on every node lets the operating point converge where the
* op-amps' CMFB integrators left it failing (fast_hot at 0.85 V input); it moves
* the supply current by 3 nA at tt. KLU is not used, because its gmin stepping
* fails on some mismatch samples, where the sparse solver converges.
.option noopiter reltol=1e-4 rshunt=1e12

* SUPPLY AND ENABLE
Vdd vdd 0 dc {vdd}
Ven en 0 dc {vdd}

* INPUT
* Half a volt on each side in antiphase, so the differential input is 1. One
* source drives both sides, because the noise analysis refers to a single source.
Vicm icm 0 dc {vicm}
Vin drive 0 dc 0 ac 1
Einp inp icm drive 0 0.5
Einn inn icm drive 0 -0.5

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

* SEARCH
* It starts at the typical corner's codes, near where the tt runs and their mismatch samples land.
set trim_bw_start = 11
set trim_gain_start = 4
.include $ROOT/benches/trim.ctl

* FIGURES
* The summing nodes are ports of the op-amps, so ngspice knows them only by
* the names of the block's own nets.
set ac_summing = ( s1p s1n s2p s2n s3p s3n )
set ac_tails = ( xop1.e xop2.e xop3.e )
echo "ac_runs = $&const.trim_runs"
echo "bw_runs = $&const.trim_bw_count"
echo "gain_runs = $&const.trim_gain_count"
if $?trim_done
  setplot const
  echo "f3db_khz = $&trim_f3db_result"
  echo "gain_db = $&trim_gain_result"
  echo "att_2mhz_db = $&trim_att_low_result"
  echo "att_3mhz_db = $&trim_att_high_result"
  echo "peaking_db = $&trim_peaking_result"
  echo "bw_code = $&trim_bw"
  echo "bw_left_low = $&trim_bw"
  echo "bw_left_high = $&trim_bw_left_high"
  echo "gain_code = $&trim_gain"
  echo "gain_left_low = $&trim_gain"
  echo "gain_left_high = $&trim_gain_left_high"

  * OPERATING POINT AT THE CHOSEN CODES
  op
  let ac_idd = -i(vdd) * 1e6
  echo "idd_ua = $&ac_idd"
  let ac_level = v(xdut.$ac_summing[1])
  foreach node $ac_summing
    if v(xdut.$node) < ac_level
      let ac_level = v(xdut.$node)
    end
  end
  echo "summing_min_v = $&ac_level"
  let ac_tail = v(xdut.$ac_tails[1])
  foreach tail $ac_tails
    if v(xdut.$tail) < ac_tail
      let ac_tail = v(xdut.$tail)
    end
  end
  echo "tail_min_v = $&ac_tail"
  let ac_output_cm = (v(outp) + v(outn)) / 2
  echo "output_cm_v = $&ac_output_cm"
  let ac_cm_worst = abs(ac_output_cm - 0.7)
  let ac_cm_first = abs((v(xdut.o1p) + v(xdut.o1n)) / 2 - 0.7)
  let ac_cm_second = abs((v(xdut.o2p) + v(xdut.o2n)) / 2 - 0.7)
  if ac_cm_first > ac_cm_worst
    let ac_cm_worst = ac_cm_first
  end
  if ac_cm_second > ac_cm_worst
    let ac_cm_worst = ac_cm_second
  end
  let ac_cm_worst = ac_cm_worst * 1e3
  echo "output_cm_worst_mv = $&ac_cm_worst"

  * INPUT OFFSET AND NOISE
  .include $ROOT/benches/input_referred.ctl
else
  echo "ac: no figures, the trim search failed"
end
.endc

.end
