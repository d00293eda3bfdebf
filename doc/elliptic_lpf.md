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

The synthesis (konbrik/filters/synthesis.py) computes the values from the scaled thesis function, with C1 = C2 = CF = 2.5 pF at the bank's middle and R1 = R6 pre-distorted for the op-amps (q_shift = 1.1, see below). R, R1 and RF are drawn from 0.5 by 10 µm rppd units, the unit of the op-amps' own resistors, so that Q = R1/R and the real pole see one share of head resistance. R4 is too small for them and takes 0.5 by 0.71 µm units of about 500 Ω. Each unit's value comes from the kit's rppd model, which adds its width bias twice (once in the subcircuit's weff and again as xw in r3_cmc), so a 10 µm unit is 5,218 Ω at tt.

<!-- table written by python3 benches/lpf_table.py from the synthesis -->
| Element | Units | Value at tt |
|---|---|---|
| R2, R3 | 22 of 10 µm | 114.8 kΩ |
| R1, R6 | 36 of 10 µm | 187.9 kΩ |
| R4 | 18 of 0.71 µm | 9.0 kΩ |
| RF | 36 of 10 µm | 187.9 kΩ |
| RX | 58 of 0.71 µm and segments of 7, 14 and 28 units | 29.0 to 53.6 kΩ over the gain code |
| C1, C2, CF | 26 fixed units and the code of 62.5 fF units | 1.62 to 3.56 pF over the bandwidth code |

## Trim

Both codes are set by the trim search in benches/trim.ctl, which the ac and tran benches include.
- The bandwidth code switches the same binary units into all six banks, so every pole and both zeros scale together and the notch stays where the poles put it. The -3 dB frequency goes as 1/(26 + code). The search measures at a start code, predicts the code from the measured ratio, and then measures that code and its neighbour on the target's side until the code closest to 600 kHz has that neighbour measured, in at most 6 AC runs. The bandwidth falls as the code rises, so the neighbour on the other side lies farther from the target. A bank that breaks this order still fails its row, because the chosen code's own figures are judged.
- The gain code shorts binary segments of each RX with a PMOS switch, which moves only RF/RX. The segments sit at the summing-node end, where the switches see about 0.9 V of gate drive. The search starts from the bandwidth run at the start gain code and takes at most 4 more runs, confirming only the neighbour on the target's side, since the gain rises with the code.
- A chosen code at either end of its range fails the search, and the bench then prints no figure.

The ac and tran benches start at the typical corner's codes, bandwidth 11 and gain 4, because the tt runs land there, and so do the 30 mismatch samples but for the 11 whose gain code is 5. A run that starts on its answer measures it and one neighbour of each code in 3 AC runs, and a corner whose answer lies elsewhere is predicted from the first run as before. The start changes which runs are made, never the run that the figures come from. Each run sets the codes by altering the code sources, because a reset would parse the whole deck again.

Every AC run keeps its operating point (ngspice's keepopinfo) and copies the supply current, the lowest summing node and tail, the output common mode, the common mode farthest from 0.70 V and the differential output into the search log beside its bandwidth, gain, attenuation and peaking. The bench prints the log's row at the chosen codes, which is usually not the last run, and a search with no such row prints no figure. So no operating point is solved again for the figures.

Each gain switch is sg13_lv_pmos 8/0.13 µm. Its on-resistance, from a single device with its source at 0.9 V, its gate at 0 V and its well at VDD, is 443 Ω at tt, 540 Ω at slow_cold, 351 Ω at fast_hot, 563 Ω at slow_hot and 332 Ω at fast_cold. At gain code 7 the three switches add 1.0 to 1.7 kΩ to the 29 kΩ string, about 0.3 to 0.5 dB, and the search trims it out with the rest.

## Common-mode levels

The op-amps hold their summing nodes near 0.90 V with their lift resistors and their outputs at 0.70 V with their CMFB (doc/opamp.md). The 0.70 V reference is a divider of 10 and 14 rppd units of 0.5 by 40 µm from VDD to VSS (about 2.4 µA), cut at the top by a PMOS switch while en is low. Note that it follows VDD, so the output common mode moves by 0.58 mV for each millivolt of supply.

## Results

The ac bench (benches/ac.sp) trims each corner and then prints the figures of the locked rows at the chosen codes, the codes and their distance to the ends of the range, and the headroom figures, all from the search run at the chosen codes. The figures below are schematic figures.

<!-- table written by python3 benches/lpf_table.py from the sign-off run of .ci/run on a clean clone of commit 71debb4 -->
| Figure | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Bandwidth code (of 0 to 31) | 11 | 4 | 20 | 4 | 20 |
| Codes left below, above | 11, 20 | 4, 27 | 20, 11 | 4, 27 | 20, 11 |
| -3 dB bandwidth (kHz) | 597.4 | 601.3 | 594.9 | 598.7 | 600.2 |
| Gain code (of 0 to 7) | 4 | 4 | 4 | 3 | 5 |
| Codes left below, above | 4, 3 | 4, 3 | 4, 3 | 3, 4 | 5, 2 |
| Gain at 10 kHz (dB) | 35.89 | 35.97 | 35.75 | 35.75 | 35.84 |
| Attenuation at 2 MHz (dB) | 54.7 | 51.7 | 57.9 | 53.4 | 55.6 |
| Attenuation at 3 MHz (dB) | 46.0 | 45.8 | 46.1 | 46.4 | 45.5 |
| Passband peaking (dB) | 0.20 | 0.50 | 0.00 | 0.40 | 0.04 |
| Supply current (uA) | 153.4 | 101.4 | 225.6 | 161.4 | 137.9 |
| Lowest summing node (V) | 0.894 | 0.894 | 0.895 | 0.898 | 0.892 |
| Lowest tail (mV) | 248 | 156 | 329 | 326 | 158 |
| Worst output common mode (mV from 0.70 V) | 1.9 | 1.7 | 1.7 | 1.6 | 1.8 |
| AC runs (bandwidth, gain) | 5 (3, 2) | 6 (4, 2) | 7 (5, 2) | 6 (4, 2) | 6 (4, 2) |
| Input noise, 1 kHz to 1 MHz (dBm) | -76.78 | -77.13 | -76.77 | -75.66 | -78.22 |

### Input common mode

Own rows of signoff/elliptic_lpf.toml repeat the bandwidth, attenuation, gain and peaking rows at 0.85 and 0.95 V input common mode.

<!-- table written by python3 benches/lpf_table.py from the sign-off run of .ci/run on a clean clone of commit 71debb4 -->
| Run | Bandwidth code | f3db (kHz) | Gain (dB) | 2 MHz (dB) | 3 MHz (dB) | Peaking (dB) | Lowest summing node (V) | Lowest tail (mV) |
|---|---|---|---|---|---|---|---|---|
| tt, 0.85 V | 11 | 596.8 | 35.89 | 54.6 | 46.0 | 0.22 | 0.859 | 214 |
| tt, 0.95 V | 11 | 598.0 | 35.90 | 54.7 | 46.0 | 0.18 | 0.911 | 265 |
| slow_cold, 0.85 V | 4 | 600.2 | 35.96 | 51.7 | 45.8 | 0.53 | 0.859 | 122 |
| slow_cold, 0.95 V | 4 | 602.3 | 35.98 | 51.8 | 45.8 | 0.47 | 0.911 | 173 |
| fast_hot, 0.85 V | 20 | 594.7 | 35.74 | 57.8 | 46.1 | 0.00 | 0.859 | 294 |
| fast_hot, 0.95 V | 20 | 595.2 | 35.75 | 57.9 | 46.1 | 0.00 | 0.912 | 346 |
| slow_hot, 0.85 V | 4 | 598.0 | 35.74 | 53.3 | 46.4 | 0.42 | 0.859 | 288 |
| slow_hot, 0.95 V | 4 | 599.4 | 35.76 | 53.4 | 46.4 | 0.38 | 0.914 | 342 |
| fast_cold, 0.85 V | 20 | 599.7 | 35.83 | 55.5 | 45.5 | 0.05 | 0.859 | 126 |
| fast_cold, 0.95 V | 20 | 600.7 | 35.85 | 55.6 | 45.5 | 0.02 | 0.909 | 175 |

### Mismatch

The mismatch rows run the ac bench on 30 samples at tt, each trimmed by the search.

<!-- table written by python3 benches/lpf_table.py from the sign-off run of .ci/run on a clean clone of commit 71debb4 -->
| Figure | Least | Mean | Greatest | Sigma |
|---|---|---|---|---|
| -3 dB bandwidth (kHz) | 593.52 | 595.73 | 598.20 | 1.11 |
| Attenuation at 2 MHz (dB) | 54.01 | 54.49 | 54.99 | 0.23 |
| Attenuation at 3 MHz (dB) | 45.68 | 45.81 | 45.96 | 0.07 |
| Gain at 10 kHz (dB) | 35.65 | 35.91 | 36.35 | 0.31 |
| Passband peaking (dB) | 0.13 | 0.18 | 0.22 | 0.03 |
| Bandwidth code | 11.00 | 11.00 | 11.00 | 0.00 |
| Gain code | 4.00 | 4.37 | 5.00 | 0.49 |
| Input offset (mV) | -8.08 | -0.73 | 6.30 | 3.01 |
| Input noise (dBm) | -76.83 | -76.68 | -76.57 | 0.06 |

### Compression

The tran bench (benches/tran.sp) trims with the same search, then drives a 100 kHz differential tone and takes the output's fundamental by Fourier over one period from 3 to 13 µs. The gain at each amplitude is compared with a 4 mVpp run, and the amplitude search stops once the 1 dB point is bracketed within 0.1 dB or 3%, in at most six transient runs. The swing of each op-amp is interpolated at the 1 dB point between the two bracketing runs.

<!-- table written by python3 benches/lpf_table.py from the sign-off run of .ci/run on a clean clone of commit 71debb4 -->
| Run | 1 dB compression, output (mVpp) | 1 dB compression, input (mVpp) | Op-amp 3 outputs, lowest and highest (V) | Op-amp 2 outputs, lowest and highest (V) | Peak differential swing of op-amps 1, 2, 3 (mV) | Transient runs |
|---|---|---|---|---|---|---|
| tt, 0.90 V | 2197 | 40.2 | 0.134, 1.189 | 0.570, 0.827 | 47, 256, 1054 | 4 |
| tt, 0.85 V | 2199 | 40.3 | 0.131, 1.189 | 0.570, 0.827 | 47, 256, 1058 | 4 |
| tt, 0.95 V | 2196 | 40.2 | 0.138, 1.189 | 0.571, 0.826 | 47, 256, 1050 | 4 |
| slow_cold, 0.90 V | 1976 | 35.8 | 0.229, 1.193 | 0.583, 0.813 | 42, 230, 899 | 5 |
| slow_cold, 0.85 V | 1993 | 36.2 | 0.225, 1.194 | 0.582, 0.814 | 42, 232, 905 | 5 |
| slow_cold, 0.95 V | 1959 | 35.5 | 0.232, 1.193 | 0.585, 0.812 | 42, 227, 893 | 5 |
| fast_hot, 0.90 V | 2137 | 39.8 | 0.131, 1.184 | 0.573, 0.824 | 47, 250, 1050 | 5 |
| fast_hot, 0.85 V | 2140 | 39.9 | 0.131, 1.184 | 0.572, 0.824 | 47, 251, 1051 | 5 |
| fast_hot, 0.95 V | 2134 | 39.7 | 0.131, 1.183 | 0.574, 0.824 | 47, 250, 1050 | 5 |
| slow_hot, 0.90 V | 2152 | 40.0 | 0.130, 1.185 | 0.566, 0.831 | 49, 265, 1053 | 5 |
| slow_hot, 0.85 V | 2155 | 40.1 | 0.128, 1.185 | 0.566, 0.831 | 49, 266, 1056 | 5 |
| slow_hot, 0.95 V | 2148 | 39.9 | 0.133, 1.184 | 0.567, 0.831 | 49, 264, 1050 | 5 |
| fast_cold, 0.90 V | 2128 | 39.2 | 0.198, 1.193 | 0.580, 0.817 | 44, 237, 962 | 5 |
| fast_cold, 0.85 V | 2145 | 39.5 | 0.205, 1.193 | 0.578, 0.818 | 45, 239, 969 | 5 |
| fast_cold, 0.95 V | 2110 | 38.8 | 0.198, 1.193 | 0.581, 0.816 | 44, 235, 956 | 5 |

The filter compresses at op-amp 3's outputs at every corner and input common mode. Their high side reaches 1.18 to 1.19 V, within 20 mV of VDD, while op-amp 2 swings about 12 dB and op-amp 1 about 27 dB below the output. The 1 dB point lies at 1959 to 2199 mVpp, about three times the 700 mV row.

### Start-up and en

The startup bench (benches/startup.sp) runs the filter at bandwidth code 15 and gain code 3, first with en rising at 5 µs on a settled supply and then with the supply and en ramping together from 0 to 1.2 V in 10 µs. The input common mode follows the supply. Each time runs from the en edge, or from the moment the supply reaches 1.2 V, until the three op-amps' output common modes are within 10 mV of 0.70 V and the voltage across the Bias block's reference resistor is within 10% of its operating-point value, for good (benches/startup.ctl). The en-low current is the draw from VDD 10 ns before the en edge.

<!-- table written by python3 benches/lpf_table.py from the sign-off run of .ci/run on a clean clone of commit 71debb4 -->
| Figure | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Start-up from the en edge (us) | 2.60 | 5.95 | 2.47 | 1.98 | 3.22 |
| Start-up from the supply reaching 1.2 V (us) | 1.00 | 2.01 | 0.89 | 0.98 | 1.96 |
| Supply current with en low (uA) | 0.022 | 0.001 | 0.556 | 0.075 | 0.004 |

### Input noise and offset

Both are stretch rows and gate nothing. The ac bench integrates the input-referred noise density of a noise analysis from 1 kHz to 1 MHz at the trimmed codes with the trapezoid rule (benches/input_referred.ctl), and gives it as the power of that voltage into 50 Ω. ngspice's own integral read 1.2 dB above the converged value at 20 points a decade, so it is not used. The offset is the differential output of the search run at the chosen codes, divided by the signed DC gain of a tf analysis. Only the rows at 0.90 V input read the noise and the offset, so the ac bench skips both analyses, and the two operating points that they solve, at 0.85 and 0.95 V.

The noise is -78.22 dBm at fast_cold, -76.78 dBm at tt and -75.66 dBm at slow_hot, so slow_hot misses the -76 dBm row by 0.34 dB. The plan's estimate was -78 dBm at tt and -76.7 dBm at slow_hot. The offset over the 30 samples has a mean of -0.73 mV and a sigma of 3.0 mV, so mean ±3 sigma spans -9.76 to +8.29 mV against ±1 mV. Op-amp 1's npn13G2 pair sets most of it, as the plan's section Offset trim says.

## Pre-distortion

Finite op-amp bandwidth raises the pole Q most at the slow corners, and op-amp 1 matters most, because the small R4 puts it at a noise gain of about 14 near 550 kHz. R1 and R6 are therefore made smaller than Q·R by q_shift, set for slow_cold. Three settings were run at slow_cold, each at the bandwidth code nearest 600 kHz, on the filter schematic with the op-amps of commit b26f502 (before the PI CMFB).

| q_shift | R1, R6 | Code | Peaking at slow_cold (dB) | Peaking at tt (dB) |
|---|---|---|---|---|
| 1.0 | 40 units, 211 kΩ | 5 | 1.21 | 0.85 |
| 1.05 | 38 units, 201 kΩ | 5 | 0.85 | 0.53 |
| 1.1 | 36 units, 190 kΩ | 4 | 0.51 | 0.21 |

We kept 1.1. It leaves the slow corners at code 4, four codes above the bottom of the range, and the attenuation at 3 MHz stays near 46 dB.

## Faults

The planted faults change the shared bank design, or one bank, and must fail the bandwidth row on the schematic at some corner.
- msb_bandwidth draws the MSB with 32 units in all six banks. The fast corners need about 46 units in all (code 20) and no code gives them.
- msb_half_bandwidth draws the MSB with 8 units in all six banks. The code then no longer adds units in order (code 16 holds 8 units, code 15 holds 15), and the search does not settle within its 6 runs at the fast corners. A search that scanned every code would have found code 28 (46 units), so this catch comes from the search's budget, not from the bank's range.
- msb_one_bank draws the MSB of the p-side C1 bank alone with 8 units. The search trims it out, so it is a listed miss.

In the sign-off run of commit 71debb4 both msb_bandwidth and msb_half_bandwidth end without a settled code at fast_hot and fast_cold (the runs from code 11 walk through 680 to 753 kHz), the bench prints no bandwidth, and sign-off counts both as caught. With msb_one_bank fast_hot settles on code 20 at 603.6 kHz and fast_cold on code 21 at 596.5 kHz, with 35.8 dB of gain, 56.8 dB at 2 MHz and 46.0 dB at 3 MHz, so every row holds.

## Cost

The cost of a run is its processor time, user plus system, because sign-off spreads its simulations over every core it has. `.ci/run` on a clean clone of commit 6b2a3c1, pinned to two cores (`taskset -c 0,1`) with the other six cores idle and an empty HOME, took 6,958 s of processor time (116 minutes) and 61 minutes 30 s of wall time. The views, the guard-ring check and pytest took 91 s of that, so the sign-off run took about 6,860 s (114 minutes), against the 60 minutes that the schematic run must stay under and the plan's 100 for the extracted filter. Both are missed.

| Check | Wall time on two cores (s) |
|---|---|
| drc, 34 cells | 95 |
| lvs and pex, 34 cells | 295 |
| spec: 45 ac, 15 tran, 5 startup and 5 bank decks | 2,854 |
| faults: three MSB patches of 5 ac decks each, and no_guard_ring | 702 |

An ac deck makes 5 to 7 AC runs of the search and three more operating points (the figures, the offset's tf and the noise analysis). Each operating point of the whole filter needs gmin stepping, about 6.5 s at tt and 14 s at fast_hot on this machine, and that is most of a deck's time. In the run above an ac deck took 51 s (a mismatch sample) to 112 s (fast_hot), a tran deck about 134 s and a startup deck about 92 s.

Two changes cut the deck's time without changing a printed figure.
- The trim search alters the code sources in place. A reset parsed the whole deck again, about 1.5 s a run.
- The ac and tran benches start the search at the typical corner's codes, where the tt runs and most mismatch samples land, so those decks need 5 AC runs instead of 6.

| Deck, run side by side on one core each at commit 6b2a3c1's netlist | Before (s) | After (s) |
|---|---|---|
| ac, tt | 87.7 | 67.0 |
| ac, fast_hot | 162.3 | 165.6 |
| ac, mismatch sample 3 at tt | 106.0 | 88.5 |
| tran, tt | 137.9 | 115.9 |

Each figure is processor time from one run, and runs of one deck on different cores of this machine differ by up to 15%, so the fast_hot pair shows no change. Every printed figure of each pair is equal to its last digit, but for the counts of AC runs.

Three attempts to make the operating point itself faster were made on copies of the tt, fast_hot and sample-3 decks, and none is used.
- KLU (`.option klu`) halved a tt operating point (about 2.5 s against 6.5 s), but its gmin and source stepping failed on mismatch sample 3 at codes 15 and 3, with and without noopiter and rshunt, and in the tran bench's first AC run at tt. ngspice reports such a failure as an error, which voids the run. KLU also has no noise analysis.
- Nodesets of the tt operating point on 44 or 482 nodes, with Newton first, converged without gmin stepping but took longer than gmin stepping from zero at tt, on sample 3 and at fast_hot.
- An operating point by transient (`optran`) ended 2% off in supply current at tt, so it does not reach the operating point. Other gmin factors and a larger gmin gave no consistent gain.

## Operating point on the extracted filter

We timed one operating point of the whole filter in two forms, the schematic and the schematic with its three op-amps replaced by their extracted netlists (`signoff extract`). Each deck is the ac bench's netlist at bandwidth code 15, gain code 3 and 0.90 V input, with the corner's model libraries as sign-off writes them, and holds a single `op`. Every deck ran in its own folder with sign-off's .spiceinit settings, one thread each, two at a time on cores 6 and 7. The time is the processor time of the ngspice child, user plus system, so it includes reading the deck and the kit's models (about 4 to 5 s).

The option sets are:
- A: `.option noopiter reltol=1e-4 rshunt=1e12`, as the ac bench today
- B: A with `gminfactor=2 itl1=100 itl2=50 srcsteps=0`
- C: `.option reltol=1e-4 rshunt=1e12` (Newton first) with nodesets
- D: C with `gminfactor=2 itl1=100 itl2=50 srcsteps=0`
- E: B with nodesets, noopiter kept

The nodesets are the schematic's node voltages at the same corner, from its run under A for C and D and under B for E. A nodeset is written for every named net of the schematic that the extracted deck has too. The named nets are those that the bench and the project's cells name, 1,224 in the schematic, of which the extracted deck has 916. The 308 left out are the inner nodes of the op-amps' resistor arrays, which extraction names afresh. Nodes inside the kit's own devices (the rppd's thermal node, the MIM's inner node) get no nodeset. The ratio is the extracted deck's time over the schematic's at the same corner, under A for A and C and under B for B, D and E. The last column is the largest change of the supply current and of either output against A on the same netlist.

The table below is from `taskset -c 6,7 python3 benches/op_cost.py --workers 2` at commit d3196c3. Every run converged.

| Corner | Netlist | Options | Processor time (s) | Iterations | Against the schematic | Steps | Nodesets (left out) | Supply (uA) | Against A: supply (nA), outputs (uV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | A | 7.6 | 659 |  | gmin |  | 153.575 | reference |
| tt | schematic | B | 4.4 | 469 |  | gmin |  | 153.575 | 0.0007, 0.00841 |
| tt | extracted | A | 25.1 | 1012 | 3.3x | gmin |  | 153.573 | reference |
| tt | extracted | B | 17.8 | 863 | 4.1x | gmin |  | 153.573 | 0.0001, 0.00412 |
| tt | extracted | C | 6.7 | 10 | 0.9x | Newton | 916 (308) | 153.573 | 0.0137, 0.00186 |
| tt | extracted | D | 6.7 | 10 | 1.5x | Newton | 916 (308) | 153.573 | 0.0137, 0.00186 |
| tt | extracted | E | 32.7 | 866 | 7.4x | gmin | 916 (308) | 153.573 | 0.007, 0.011 |
| slow_cold | schematic | A | 6.6 | 564 |  | gmin |  | 101.589 | reference |
| slow_cold | schematic | B | 7.5 | 629 |  | gmin |  | 101.589 | 0.0004, 0.0538 |
| slow_cold | extracted | A | 20.9 | 1067 | 3.2x | gmin |  | 101.587 | reference |
| slow_cold | extracted | B | 61.4 | 1696 | 8.1x | gmin |  | 101.587 | 0.0013, 0.00287 |
| slow_cold | extracted | C | 4.9 | 6 | 0.7x | Newton | 916 (308) | 101.587 | 0.0012, 0.00506 |
| slow_cold | extracted | D | 5.2 | 6 | 0.7x | Newton | 916 (308) | 101.587 | 0.0012, 0.00506 |
| slow_cold | extracted | E | 25.3 | 1016 | 3.4x | gmin | 916 (308) | 101.587 | 0.002, 0.0042 |
| fast_hot | schematic | A | 7.8 | 547 |  | gmin |  | 225.931 | reference |
| fast_hot | schematic | B | 4.7 | 484 |  | gmin |  | 225.931 | 0.0003, 0.0217 |
| fast_hot | extracted | A | 20.4 | 768 | 2.6x | gmin |  | 225.920 | reference |
| fast_hot | extracted | B | 11.7 | 379 | 2.5x | gmin |  | 225.920 | 0.0004, 0.0116 |
| fast_hot | extracted | C | 122.2 | 873 | 15.7x | gmin | 916 (308) | 225.920 | 0.0004, 0.00963 |
| fast_hot | extracted | D | 120.3 | 483 | 25.7x | gmin | 916 (308) | 225.920 | 0.0007, 0.0207 |
| fast_hot | extracted | E | 74.2 | 382 | 15.9x | gmin | 916 (308) | 225.920 | 0.001, 0.0114 |
| slow_hot | schematic | A | 15.4 | 748 |  | gmin |  | 161.301 | reference |
| slow_hot | schematic | B | 4.1 | 374 |  | gmin |  | 161.301 | 0.0007, 0.00893 |
| slow_hot | extracted | A | 20.2 | 783 | 1.3x | gmin |  | 161.300 | reference |
| slow_hot | extracted | B | 26.2 | 1075 | 6.4x | gmin |  | 161.300 | 0.0129, 0.00486 |
| slow_hot | extracted | C | 84.1 | 808 | 5.5x | gmin | 916 (308) | 161.300 | 0.014, 0.00643 |
| slow_hot | extracted | D | 125.4 | 1179 | 30.7x | gmin | 916 (308) | 161.300 | 0.0129, 0.00931 |
| slow_hot | extracted | E | 81.7 | 1078 | 20.0x | gmin | 916 (308) | 161.300 | 0.0134, 0.0042 |
| fast_cold | schematic | A | 6.4 | 775 |  | gmin |  | 138.491 | reference |
| fast_cold | schematic | B | 5.1 | 413 |  | gmin |  | 138.491 | 0.0002, 0.00127 |
| fast_cold | extracted | A | 29.6 | 1010 | 4.7x | gmin |  | 138.487 | reference |
| fast_cold | extracted | B | 19.0 | 982 | 3.7x | gmin |  | 138.487 | 0.0011, 0.0118 |
| fast_cold | extracted | C | 5.1 | 6 | 0.8x | Newton | 916 (308) | 138.487 | 0.0045, 0.00407 |
| fast_cold | extracted | D | 5.9 | 6 | 1.1x | Newton | 916 (308) | 138.487 | 0.0045, 0.00407 |
| fast_cold | extracted | E | 30.2 | 894 | 5.9x | gmin | 916 (308) | 138.487 | 0.0001, 0.00178 |

No option set keeps the extracted filter within three times the schematic at every corner.
- A is the nearest. It takes 20 to 30 s on the extracted filter, 1.3 to 4.7 times the schematic. It misses at fast_cold (4.7) and is at the limit at tt (3.3) and slow_cold (3.2).
- B saves iterations on the schematic at four corners of five, but not on the extracted filter, which needs 1,696 iterations and 61 s at slow_cold (8.1 times).
- C and D solve by Newton from the nodesets in 6 to 10 iterations at tt, slow_cold and fast_cold, in 5 to 7 s, less than the schematic takes under A. At fast_hot and slow_hot Newton does not converge from the nodesets, and the gmin stepping that follows takes 84 to 125 s, slower than A from zero.
- E needs as many iterations as B at tt and at both hot corners and fewer at both cold ones, but each iteration costs two to six times as much, so it is slower than B at every corner but slow_cold.

With nodesets each gmin iteration of the extracted deck costs more, about five times as much at fast_hot (C, 873 iterations in 122 s, against A, 768 in 20 s). We have not found why.

Note that C, D and E need the schematic's operating point first, so their cost is the schematic run plus the extracted one. Every variant ends within 0.014 nA of supply current and 0.06 uV at the outputs of A on the same netlist.

A second run of the same command gave the same iteration counts in every row, and processor times up to 50% apart on the short schematic runs, with other jobs on the machine's remaining cores. Its ratios move accordingly (A at tt 3.6, at fast_cold 3.9, at slow_cold 2.2), and they lead to the same finding. The earlier figures of 282 to 342 s for A on the extracted filter were not reproduced on this extraction and netlist.
