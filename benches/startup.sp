Channel filter start-up from an en edge and from a supply ramp

.param vicm = 0.90  ; input common mode at 1.2 V
.param ramp = 0  ; 0: en rises at 5 us on a settled supply, 1: the supply and en ramp from 0 to 1.2 V in 10 us
.param bwcode = 15
.param gaincode = 3
.option noopiter reltol=1e-4 rshunt=1e12 itl1=100 itl2=50 srcsteps=0  ; as the ac bench

* SUPPLY AND ENABLE
* The operating point takes the dc values, so it is the settled filter with en high.
Vdd vdd 0 dc {vdd} pwl(0 {vdd * (1 - ramp)} 5u {vdd * (1 - ramp / 2)} {10u * ramp + 5.01u * (1 - ramp)} {vdd})
Ven en 0 dc {vdd} pwl(0 0 5u {vdd * ramp / 2} {10u * ramp + 5.01u * (1 - ramp)} {vdd})

* INPUT
* The driving stage runs from the same supply, so its common mode follows the ramp.
Eicm icm 0 vdd 0 {vicm / vdd}
Vinp inp icm dc 0
Vinn inn icm dc 0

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

* EN EDGE
.control
set num_threads=1
save outp outn xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.xbias.ns xdut.xbias.ne vdd#branch
op
let startup_value = v(xdut.xbias.ns) - v(xdut.xbias.ne)
set startup_ref_value = $&startup_value
tran 20n 20u
let startup_event = 5u
let startup_ref = v(xdut.xbias.ns) - v(xdut.xbias.ne)
let startup_ref_op = $startup_ref_value
let startup_idd = -i(vdd)
let cm1 = (v(xdut.o1p) + v(xdut.o1n)) / 2
let cm2 = (v(xdut.o2p) + v(xdut.o2n)) / 2
let cm3 = (v(outp) + v(outn)) / 2
set startup_outputs = ( cm1 cm2 cm3 )
set startup_case = en
set startup_off
.endc
.include $ROOT/benches/startup.ctl

* SUPPLY RAMP
.control
alterparam ramp = 1
reset
tran 20n 25u
let startup_event = 10u
let startup_ref = v(xdut.xbias.ns) - v(xdut.xbias.ne)
let startup_ref_op = $startup_ref_value
let startup_idd = -i(vdd)
let cm1 = (v(xdut.o1p) + v(xdut.o1n)) / 2
let cm2 = (v(xdut.o2p) + v(xdut.o2n)) / 2
let cm3 = (v(outp) + v(outn)) / 2
set startup_outputs = ( cm1 cm2 cm3 )
set startup_case = supply
unset startup_off
.endc
.include $ROOT/benches/startup.ctl

.end
