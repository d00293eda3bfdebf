Two rppd units of the network at tt, each driven with 0.1 V
.lib cornerRES.lib res_typ
.temp 27
V10 long 0 dc 0.1
X10 long 0 0 rppd w=0.5u l=10u b=0
V07 short 0 dc 0.1
X07 short 0 0 rppd w=0.5u l=0.7u b=0
.end
