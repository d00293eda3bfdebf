# EllipticLpf: the channel filter

The channel filter is a fully differential third-order elliptic low-pass. A Fleischer-Tow biquad (op-amps 1 and 2) sets the complex pole pair and the notch, and a first-order active-RC stage (op-amp 3) adds the real pole and sums the input with the biquad's output, as in section 4-2-2 of the thesis (An Ultra-low power Direct Frequency Demodulator for Bluetooth Smart applications). Sign inversions are crossed wires, so each side's input and op-amp outputs feed the other side's summing nodes. The block is the cell elliptic_lpf (class EllipticLpf in konbrik/blocks/elliptic_lpf.py), and its schematic view is cells/elliptic_lpf.spice. Its layout is not drawn yet.

The block contains:
- three HbtOpamps (doc/opamp.md) and the Bias block that feeds them (doc/bias.md);
- six CmimBanks of one design (cmim_bank_u6p4_f26, doc/cmim_bank.md) as C1, C2 and CF on both sides, all switched by the bandwidth code;
- rppd arrays for R2 and R3, R1 and R6, R4 and RF, each a matched pair of series groups with dummies;
- four gain banks, the two RX resistors of each side, switched by the gain code;
- the trim logic, which gives the banks both polarities of the codes and the op-amps enb;
- the 0.70 V common-mode reference of the op-amps' CMFB.

Every element is a kit device (sg13_lv_nmos, sg13_lv_pmos, npn13G2, rppd, cap_cmim). No ideal element is left in the block.

## Ports

| Port | Use |
|---|---|
| inp, inn | differential input, common mode 0.90 V ±0.05 V from the driving stage |
| outp, outn | differential output, common mode 0.70 V |
| bw0 to bw4 | bandwidth code, bw0 the LSB; a higher code adds capacitance and lowers the bandwidth |
| gain0 to gain2 | gain code, gain0 the LSB; a higher code raises the gain |
| en | high runs the filter, low leaves every branch at leakage |
| VDD, VSS | 1.2 V supply and ground |

The bench loads each output with 1 pF to ground (CLp and CLn in benches/ac.sp), standing in for the comparator.

## Network values

The synthesis (konbrik/filters/synthesis.py) computes the values from the scaled thesis function, with C1 = C2 = CF = 2.5 pF at the bank's middle and R1 = R6 pre-distorted for the op-amps (q_shift = 1.1, see below). R, R1 and RF are drawn from 0.5 by 10 µm rppd units, the unit of the op-amps' own resistors, so that Q = R1/R and the real pole see one share of head resistance. R4 is too small for them and takes 0.5 by 0.7 µm units of about 500 Ω.

| Element | Units | Value at tt |
|---|---|---|
| R2, R3 | 22 of 10 µm | 116.1 kΩ |
| R1, R6 | 36 of 10 µm | 190.0 kΩ |
| R4 | 18 of 0.7 µm | 9.0 kΩ |
| RF | 36 of 10 µm | 190.0 kΩ |
| RX | 58 of 0.7 µm and segments of 7, 14 and 28 units | 29.0 to 53.5 kΩ over the gain code |
| C1, C2, CF | 26 fixed units and the code of 62.5 fF units | 1.63 to 3.56 pF over the bandwidth code |

## Trim

Both codes are set by the trim search in benches/trim.ctl, which the ac and tran benches include.
- The bandwidth code switches the same binary units into all six banks, so every pole and both zeros scale together and the notch stays where the poles put it. The -3 dB frequency goes as 1/(26 + code). The search measures at code 15, predicts the code from the measured ratio, and then measures that code and its neighbours until the code closest to 600 kHz has both neighbours measured, in at most 6 AC runs.
- The gain code shorts binary segments of each RX with a PMOS switch, which moves only RF/RX. The segments sit at the summing-node end, where the switches see about 0.9 V of gate drive. The search starts from the bandwidth run at gain code 3 and takes at most 4 more runs.
- A chosen code at either end of its range fails the search, and the bench then prints no figure.

Each gain switch is sg13_lv_pmos 8/0.13 µm. Its on-resistance, from a single device with its source at 0.9 V, its gate at 0 V and its well at VDD, is 443 Ω at tt, 540 Ω at slow_cold, 351 Ω at fast_hot, 563 Ω at slow_hot and 332 Ω at fast_cold. At gain code 7 the three switches add 1.0 to 1.7 kΩ to the 29 kΩ string, about 0.3 to 0.5 dB, and the search trims it out with the rest.

## Common-mode levels

The op-amps hold their summing nodes near 0.90 V with their lift resistors and their outputs at 0.70 V with their CMFB (doc/opamp.md). The 0.70 V reference is a divider of 10 and 14 rppd units of 0.5 by 40 µm from VDD to VSS (about 2.4 µA), cut at the top by a PMOS switch while en is low. Note that it follows VDD, so the output common mode moves by 0.58 mV for each millivolt of supply.

## Results

The ac bench (benches/ac.sp) trims each corner and then prints the figures of the locked rows at the chosen codes, the codes and their distance to the ends of the range, and the headroom figures from one operating point. The figures below are schematic figures.

<!-- table written by python3 benches/lpf_table.py -->

### Input common mode

Own rows of signoff/elliptic_lpf.toml repeat the bandwidth, attenuation, gain and peaking rows at 0.85 and 0.95 V input common mode.

<!-- table written by python3 benches/lpf_table.py -->

### Mismatch

The mismatch rows run the ac bench on 30 samples at tt, each trimmed by the search.

<!-- table written by python3 benches/lpf_table.py -->

### Compression

The tran bench (benches/tran.sp) trims with the same search, then drives a 100 kHz differential tone and takes the output's fundamental by Fourier over one period from 3 to 13 µs. The gain at each amplitude is compared with a 4 mVpp run, and the amplitude search stops once the 1 dB point is bracketed within 0.1 dB or 3%, in at most six transient runs. The swing of each op-amp is interpolated at the 1 dB point between the two bracketing runs.

<!-- table written by python3 benches/lpf_table.py -->

### Start-up and en

The startup bench (benches/startup.sp) runs the filter at bandwidth code 15 and gain code 3, first with en rising at 5 µs on a settled supply and then with the supply and en ramping together from 0 to 1.2 V in 10 µs. The input common mode follows the supply. Each time runs from the en edge, or from the moment the supply reaches 1.2 V, until the three op-amps' output common modes are within 10 mV of 0.70 V and the voltage across the Bias block's reference resistor is within 10% of its operating-point value, for good (benches/startup.ctl). The en-low current is the draw from VDD 10 ns before the en edge.

<!-- table written by python3 benches/lpf_table.py -->
