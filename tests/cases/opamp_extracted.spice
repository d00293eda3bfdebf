* hbt_opamp_case, a flat extracted netlist written by hand with known sums
.subckt hbt_opamp_case inp inn outp outn vcm ib en enb VDD VSS
X0 ca inp e VSS npn13G2 Nx=4
X1 cb inn e VSS npn13G2 Nx=4
X2 outp ca VDD VDD sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.5u
X3 outn cb VDD VDD sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.5u
X4 zp outp cap_cmim l=15.44u w=15.44u
C5 zn outn cap_cmim l=15.44u w=15.44u
X6 ca zp VSS rppd l=10u w=0.5u b=0
X7 cb zn VSS rppd l=10u w=0.5u b=0

* inp: 12.5 to VSS, 0.75 to VDD, 16.74 to other nets, 29.99 in all
Cw0 inp VSS 10f
Cw1 VSS inp 2.5e-15
Cw2 inp VDD 0.75f
Cw3 inp inn 4f
Cw4 inp foot 1.25f
Cw5 inp lt 9.89f

* outp to inp in both node orders, 1.6 in all
Cw6 outp inp 0.5f
Cw7 inp outp 1.1e-15

* inn: 7 to VSS and the substrate, 23.01 to other nets, 30.01 in all
Cw8 inn VSS
+ 6f
Cw9 inn 0 1f ; the substrate
Cw10 outn inn 2.01f
Cw11 inn lt 17f

* outputs and first-stage outputs
Cw12 outp VSS 20f
Cw13 outn VSS 30f
Cw14 outp outn 9f
Cw15 outp ca 5f
Cw16 ca VDD 7f
cw17 CA vss 0.5f
Cw18 cb VDD 0.008p
Cw19 ca cb 2f
Cw20 outn outn 3f
Rfloat0 net_1 0 1e15
Cw21 net_1 VSS 1f
.ends hbt_opamp_case
