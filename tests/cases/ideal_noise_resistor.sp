Input-referred noise and offset of a lone resistor ahead of a gain of 10

.param r_noise = 10k  noisy = 1  offset = 0  r_filter = 0  c_filter = 0

* INPUT
* A noiseless RC low-pass on the drive shapes the input-referred noise
* when c_filter is set.
Vin drive 0 dc 0 ac 1
Rfilter drive lowpass {max(r_filter, 1e-3)} noisy = 0
Cfilter lowpass 0 {c_filter}
Einp inp 0 lowpass 0 0.5
Einn inn 0 lowpass 0 -0.5

* RESISTOR AND GAIN
Voffset shifted inp dc {offset}
Rnoise shifted mid {r_noise} noisy = {noisy}
Eoutp outp 0 mid inn 5
Eoutn outn 0 inn mid 5

.control
set num_threads=1
setplot const
let input_offset_out = 0
op
let const.input_offset_out = v(outp) - v(outn)
.include $ROOT/benches/input_referred.ctl
.endc

.end
