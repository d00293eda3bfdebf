* VALUES
.param r_unit = 116k  r_q = 210k  r_notch = 9k  r_feedback = 189k  r_gain = 40k
.param c_unit = 62.5f  bw_slope = 1  gain_step = 0.75  opamp_gain = 1e6
.param tail1 = 0.30  tail2 = 0.30  tail3 = 0.30
.param lift1 = 0  lift2 = 0  lift3 = 0  cm_offset1 = 0  cm_offset2 = 0  cm_offset3 = 0
.param input_offset = 0

.subckt ideal_opamp inp inn outp outn vcm ib en enb VDD VSS params: tail = 0.3 cm_offset = 0 supply = 20u
Vcm ocm vcm dc {cm_offset}
Eoutp outp ocm inp inn {opamp_gain / 2}
Eoutn outn ocm inp inn {-opamp_gain / 2}
Vtail e VSS dc {tail}
Isupply VDD VSS dc {supply}
Rib ib VSS 1meg
Ren en VSS 1meg
Renb enb VSS 1meg
.ends

* SCALED PARTS
* The scale node carries only a DC level, so each part stays linear in ac.
.subckt scaled_cap a b scale params: c = 1p
Vsense a x dc 0
Cunit x b {c}
Bextra a b I = i(Vsense) * (v(scale) - 1)
.ends

.subckt scaled_res a b scale params: r = 1k
Bres a b I = v(a, b) * v(scale) / {r}
.ends

.subckt elliptic_lpf pin inn outp outn bw0 bw1 bw2 bw3 bw4 gain0 gain1 gain2 en VDD VSS

* INPUT OFFSET
Voffset inp pin dc {input_offset}

* CODES
Bbw bw_scale VSS V = 26 + {bw_slope} * ((v(bw0) > 0.6 ? 1 : 0) + 2 * (v(bw1) > 0.6 ? 1 : 0) + 4 * (v(bw2) > 0.6 ? 1 : 0) + 8 * (v(bw3) > 0.6 ? 1 : 0) + 16 * (v(bw4) > 0.6 ? 1 : 0))
Bgain gain_scale VSS V = pow(10, {gain_step} / 20 * ((v(gain0) > 0.6 ? 1 : 0) + 2 * (v(gain1) > 0.6 ? 1 : 0) + 4 * (v(gain2) > 0.6 ? 1 : 0) - 3))

* BIAS
Vref vcm VSS dc 0.7
Renb enb VSS 1meg
Ib1 s1p VSS dc {lift1}
Ib2 s2n VSS dc {lift2}
Ib3 s3p VSS dc {lift3}

* OP-AMPS
XOP1 s1p s1n o1p o1n vcm ib en enb VDD VSS ideal_opamp tail = {tail1} cm_offset = {cm_offset1}
XOP2 s2p s2n o2p o2n vcm ib en enb VDD VSS ideal_opamp tail = {tail2} cm_offset = {cm_offset2}
XOP3 s3p s3n outp outn vcm ib en enb VDD VSS ideal_opamp tail = {tail3} cm_offset = {cm_offset3}
Rib ib VSS 1meg

* NETWORK, SIDE P
R4p inp s1n {r_notch}
R2p o2n s1n {r_unit}
R1p o1p s1n {r_q}
XC1p o1p s1n bw_scale scaled_cap c = {c_unit}
R3p o1p s2n {r_unit}
R6p inp s2n {r_q}
XC2p o2p s2n bw_scale scaled_cap c = {c_unit}
XRXIp inp s3n gain_scale scaled_res r = {r_gain}
XRXOp o2p s3n gain_scale scaled_res r = {r_gain}
RFp outp s3n {r_feedback}
XCFp outp s3n bw_scale scaled_cap c = {c_unit}

* NETWORK, SIDE N
R4n inn s1p {r_notch}
R2n o2p s1p {r_unit}
R1n o1n s1p {r_q}
XC1n o1n s1p bw_scale scaled_cap c = {c_unit}
R3n o1n s2p {r_unit}
R6n inn s2p {r_q}
XC2n o2n s2p bw_scale scaled_cap c = {c_unit}
XRXIn inn s3p gain_scale scaled_res r = {r_gain}
XRXOn o2n s3p gain_scale scaled_res r = {r_gain}
RFn outn s3p {r_feedback}
XCFn outn s3p bw_scale scaled_cap c = {c_unit}
.ends
