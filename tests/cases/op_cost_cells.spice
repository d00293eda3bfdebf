* diode stage of the operating-point study's own tests
.subckt stage top in outp outn
R1 top mid 10k
D1 mid 0 dstage
R2 mid outp 1k
R3 outp in 100k
R4 mid outn 2k
R5 outn in 100k
.ends stage
