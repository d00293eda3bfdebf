* VALUES
.param tanh_volts = 28m  gain_code3 = 63.0957  r_pole = 10k  c_pole = 663.146f  dead = 0

.subckt elliptic_lpf inp inn outp outn bw0 bw1 bw2 bw3 bw4 gain0 gain1 gain2 en VDD VSS

* CODES
Bbw bw_scale VSS V = 26 + (v(bw0) > 0.6 ? 1 : 0) + 2 * (v(bw1) > 0.6 ? 1 : 0) + 4 * (v(bw2) > 0.6 ? 1 : 0) + 8 * (v(bw3) > 0.6 ? 1 : 0) + 16 * (v(bw4) > 0.6 ? 1 : 0)
Bgain gain_scale VSS V = pow(10, 0.75 / 20 * ((v(gain0) > 0.6 ? 1 : 0) + 2 * (v(gain1) > 0.6 ? 1 : 0) + 4 * (v(gain2) > 0.6 ? 1 : 0) - 3))
Vref vcm VSS dc 0.7

* TANH STAGE
Bt1 t1 VSS V = {tanh_volts} * tanh(v(inp, inn) / {tanh_volts})
Eo1p o1p vcm t1 VSS 0.5
Eo1n o1n vcm t1 VSS -0.5

* GAIN
Bt2 t2 VSS V = {gain_code3} * v(gain_scale) * v(t1)
Eo2p o2p vcm t2 VSS 0.5
Eo2n o2n vcm t2 VSS -0.5

* POLE
* The resistor scales with 26 + code, so f3db = 24 MHz / (26 + code).
Bpole t2 t3 I = v(t2, t3) / ({r_pole} * v(bw_scale))
Cpole t3 VSS {c_pole}
Bout t4 VSS V = v(t3) * (1 - {dead} * (time > 1n ? 1 : 0))
Eoutp outp vcm t4 VSS 0.5
Eoutn outn vcm t4 VSS -0.5
.ends
