Channel filter frequency response at the trimmed bandwidth and gain codes

.param vicm = 0.90  ; input common mode
.param bwcode = 15
.param gaincode = 3

* The operating point starts from gmin stepping at once, because plain
* Newton iterations never converge on this network and cost a third of the time.
* gmin keeps ngspice's factor of 10 a step. A factor of 2 took more iterations
* at slow_cold, and more still on the filter with its extracted op-amps.
* reltol of 1e-4 moves no printed figure in its fifth digit and saves a fifth more.
* The shunt of 1e12 ohm on every node lets the operating point converge where the
* op-amps' CMFB integrators left it failing (fast_hot at 0.85 V input); it moves
* the supply current by 3 nA at tt. KLU is not used, because its gmin stepping
* fails on some mismatch samples, where the sparse solver converges.
* Every solve is bounded by count (itl1 for Newton, itl2 for each gmin step).
* Source stepping is off, because its adaptive ramp has no count of its own and
* no deck of the sign-off run needed it.
.option noopiter reltol=1e-4 rshunt=1e12 itl1=100 itl2=50 srcsteps=0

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
* The summing nodes are ports of the op-amps, so ngspice knows them only by
* the names of the block's own nets.
set trim_bw_start = 11
set trim_gain_start = 4
set trim_summing = ( xdut.s1p xdut.s1n xdut.s2p xdut.s2n xdut.s3p xdut.s3n )
set trim_tails = ( xdut.xop1.e xdut.xop2.e xdut.xop3.e )
set trim_cm_pairs = ( xdut.o1p xdut.o1n xdut.o2p xdut.o2n outp outn )
.include $ROOT/benches/trim.ctl

* FIGURES
* Every figure at the chosen codes comes from the search run at those codes.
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
  echo "idd_ua = $&trim_idd_result"
  echo "summing_min_v = $&trim_summing_result"
  echo "tail_min_v = $&trim_tail_result"
  echo "output_cm_v = $&trim_output_cm_result"
  echo "output_cm_worst_mv = $&trim_cm_worst_result"

  * INPUT OFFSET AND NOISE
  * Only the rows at 0.90 V input read them, so the other input common modes
  * skip the two operating points that they cost.
  let ac_vicm = @vicm[dc]
  if abs(ac_vicm - 0.9) < 1e-6
    let input_offset_out = trim_output_diff_result
    .include $ROOT/benches/input_referred.ctl
  end
else
  echo "ac: no figures, the trim search failed"
end
.endc

.end
