Diode stage for the operating-point study's own tests

.param vicm = 0.50
.param bwcode = 0
.param gaincode = 0
.option noopiter

.model dstage d is=1e-14
Vdd vdd 0 dc 1.2
Vicm icm 0 dc {vicm}
X1 vdd icm outp outn stage

.control
echo the study stops the deck before this block
.endc
.end
