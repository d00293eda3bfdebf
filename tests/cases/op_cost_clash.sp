Diode stage with two sources fighting over one output, whose operating point fails

.param vicm = 0.50
.param bwcode = 0
.param gaincode = 0

.model dstage d is=1e-14
Vdd vdd 0 dc 1.2
Vicm icm 0 dc {vicm}
X1 vdd icm outp outn stage
Vhigh outp 0 dc 0.6
Vlow outp 0 dc 0.5

.control
.endc
.end
