CmimBank capacitance at every code

* BIAS
* S sits at the summing-node level and O at the op-amp output level.
.param code = 0
Vs s 0 dc 0.9 ac 1
Vo o 0 dc 0.7
Vdd vdd 0 dc {vdd}

* CODE
Vb0 b0 0 dc {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vb1 b1 0 dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2 b2 0 dc {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vb3 b3 0 dc {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vb4 b4 0 dc {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vbb0 bb0 0 dc {vdd - vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vbb1 bb1 0 dc {vdd - vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vbb2 bb2 0 dc {vdd - vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vbb3 bb3 0 dc {vdd - vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vbb4 bb4 0 dc {vdd - vdd * (floor(code / 16) - 2 * floor(code / 32))}

Xbank s o b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 vdd cmim_bank_u6p4_f26

* counted solves, as in the filter's benches
.option itl1=100 itl2=50 srcsteps=0

.control
* The capacitance is read from the current that reaches O, so that the
* parasitic capacitance from S to the substrate is left out. Results are kept
* in the const plot because every ac run opens a plot of its own.
setplot const
let caps = vector(32)
let steps = vector(31)
let code = 0
while const.code < 32
  alterparam code = $&const.code
  reset
  ac lin 1 100k 100k
  let value = imag(i(vo)) / (2 * pi * 100e3) * 1e15
  let const.caps[const.code] = value
  echo "cap_ff_code$&const.code = $&value"
  destroy
  let const.code = const.code + 1
end

* FIGURES
setplot const
let index = 0
while index < 31
  let steps[index] = caps[index + 1] - caps[index]
  let index = index + 1
end
let fixed_ff = caps[0]
let lsb_ff = caps[1] - caps[0]
let msb_ratio = (caps[16] - caps[0]) / lsb_ff
let min_step_ff = vecmin(steps)
let max_step_ff = vecmax(steps)
let range_ratio = caps[31] / caps[0]
echo "fixed_ff = $&fixed_ff"
echo "lsb_ff = $&lsb_ff"
echo "msb_ratio = $&msb_ratio"
echo "min_step_ff = $&min_step_ff"
echo "max_step_ff = $&max_step_ff"
echo "range_ratio = $&range_ratio"
.endc
.end
