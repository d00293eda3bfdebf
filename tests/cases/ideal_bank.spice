* Ideal stand-in for the bank: 26 + code units of 62.5 fF between S and O, switched by the code levels.
.subckt cmim_bank_u6p4_f26 S O b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 VDD
Cfixed S O 1.625p
B0 S n0 i = v(S, n0) * (v(b0) > 0.6 ? 0.1 : 1e-15)
B1 S n1 i = v(S, n1) * (v(b1) > 0.6 ? 0.1 : 1e-15)
B2 S n2 i = v(S, n2) * (v(b2) > 0.6 ? 0.1 : 1e-15)
B3 S n3 i = v(S, n3) * (v(b3) > 0.6 ? 0.1 : 1e-15)
B4 S n4 i = v(S, n4) * (v(b4) > 0.6 ? 0.1 : 1e-15)
C0 n0 O 62.5f
C1 n1 O 125f
C2 n2 O 250f
C3 n3 O 500f
C4 n4 O 1p
.ends
