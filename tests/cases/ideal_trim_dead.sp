Trim search on a filter whose outputs carry no signal

.include $ROOT/tests/cases/ideal_elliptic_lpf.spice
.param vdd = 1.2
.param bwcode = 15
.param gaincode = 3

Vdd vdd 0 dc {vdd}
Vicm icm 0 dc 0.9
Vinp inp icm dc 0 ac 0.5
Vinn inn icm dc 0 ac 0.5 180
Routp outp 0 1k
Routn outn 0 1k
Vbw0 bw0 0 dc {vdd * (floor(bwcode / 1) - 2 * floor(bwcode / 2))}
Vbw1 bw1 0 dc {vdd * (floor(bwcode / 2) - 2 * floor(bwcode / 4))}
Vbw2 bw2 0 dc {vdd * (floor(bwcode / 4) - 2 * floor(bwcode / 8))}
Vbw3 bw3 0 dc {vdd * (floor(bwcode / 8) - 2 * floor(bwcode / 16))}
Vbw4 bw4 0 dc {vdd * (floor(bwcode / 16) - 2 * floor(bwcode / 32))}
Vgain0 gain0 0 dc {vdd * (floor(gaincode / 1) - 2 * floor(gaincode / 2))}
Vgain1 gain1 0 dc {vdd * (floor(gaincode / 2) - 2 * floor(gaincode / 4))}
Vgain2 gain2 0 dc {vdd * (floor(gaincode / 4) - 2 * floor(gaincode / 8))}
Xdut inp inn dead_p dead_n bw0 bw1 bw2 bw3 bw4 gain0 gain1 gain2 vdd vdd 0 elliptic_lpf

.control
set num_threads=1
.include $ROOT/benches/trim.ctl
echo "ac_runs = $&const.trim_runs"
if $?trim_done
  echo "bw_code = $&trim_bw"
  echo "gain_code = $&trim_gain"
end
.endc

.end
