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

The ac and tran benches start at the typical corner's codes, bandwidth 11 and gain 4, because the tt runs land there, and the 30 mismatch samples land on bandwidth code 11 with gain code 4 or 5 (19 of them at 5). A run that starts on its answer measures it and one neighbour of each code in 3 AC runs, and a corner whose answer lies elsewhere is predicted from the first run as before. The start changes which runs are made, never the run that the figures come from. Each run sets the codes by altering the code sources, because a reset would parse the whole deck again.

Every AC run keeps its operating point (ngspice's keepopinfo) and copies the supply current, the lowest summing node and tail, the output common mode, the common mode farthest from 0.70 V and the differential output into the search log beside its bandwidth, gain, attenuation and peaking. The bench prints the log's row at the chosen codes, which is usually not the last run, and a search with no such row prints no figure. So no operating point is solved again for the figures.

Each gain switch is sg13_lv_pmos 8/0.13 µm. Its on-resistance, from a single device with its source at 0.9 V, its gate at 0 V and its well at VDD, is 443 Ω at tt, 540 Ω at slow_cold, 351 Ω at fast_hot, 563 Ω at slow_hot and 332 Ω at fast_cold. At gain code 7 the three switches add 1.0 to 1.7 kΩ to the 29 kΩ string, about 0.3 to 0.5 dB, and the search trims it out with the rest.

## Common-mode levels

The op-amps hold their summing nodes near 0.90 V with their lift resistors and their outputs at 0.70 V with their CMFB (doc/opamp.md). The 0.70 V reference is a divider of 10 and 14 rppd units of 0.5 by 40 µm from VDD to VSS (about 2.4 µA), cut at the top by a PMOS switch while en is low. Note that it follows VDD, so the output common mode moves by 0.58 mV for each millivolt of supply.

## Results

The ac bench (benches/ac.sp) trims each corner and then prints the figures of the locked rows at the chosen codes, the codes and their distance to the ends of the range, and the headroom figures, all from the search run at the chosen codes. The figures below are schematic figures.

<!-- table written by python3 benches/lpf_table.py from the sign-off run of .ci/run on a clean clone of commit 81b1c9b -->
| Figure | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Bandwidth code (of 0 to 31) | 11 | 4 | 20 | 4 | 20 |
| Codes left below, above | 11, 20 | 4, 27 | 20, 11 | 4, 27 | 20, 11 |
| -3 dB bandwidth (kHz) | 597.3 | 601.1 | 594.8 | 598.6 | 600.1 |
| Gain code (of 0 to 7) | 4 | 4 | 4 | 3 | 5 |
| Codes left below, above | 4, 3 | 4, 3 | 4, 3 | 3, 4 | 5, 2 |
| Gain at 10 kHz (dB) | 35.89 | 35.97 | 35.75 | 35.75 | 35.84 |
| Attenuation at 2 MHz (dB) | 54.6 | 51.7 | 57.8 | 53.3 | 55.5 |
| Attenuation at 3 MHz (dB) | 46.0 | 45.8 | 46.1 | 46.4 | 45.5 |
| Passband peaking (dB) | 0.20 | 0.50 | 0.00 | 0.41 | 0.04 |
| Supply current (uA) | 153.2 | 101.3 | 225.6 | 161.3 | 137.8 |
| Lowest summing node (V) | 0.894 | 0.894 | 0.895 | 0.898 | 0.892 |
| Lowest tail (mV) | 248 | 156 | 329 | 326 | 158 |
| Worst output common mode (mV from 0.70 V) | 1.8 | 1.7 | 1.3 | 1.5 | 1.8 |
| AC runs (bandwidth, gain) | 3 (2, 1) | 4 (3, 1) | 4 (3, 1) | 4 (3, 1) | 5 (3, 2) |
| Input noise, 1 kHz to 1 MHz (dBm) | -76.77 | -77.12 | -76.76 | -75.66 | -78.21 |

### Input common mode

Own rows of signoff/elliptic_lpf.toml repeat the bandwidth, attenuation, gain and peaking rows at 0.85 and 0.95 V input common mode.

<!-- table written by python3 benches/lpf_table.py from the sign-off run of .ci/run on a clean clone of commit 81b1c9b -->
| Run | Bandwidth code | f3db (kHz) | Gain (dB) | 2 MHz (dB) | 3 MHz (dB) | Peaking (dB) | Lowest summing node (V) | Lowest tail (mV) |
|---|---|---|---|---|---|---|---|---|
| tt, 0.85 V | 11 | 596.7 | 35.89 | 54.6 | 46.0 | 0.22 | 0.859 | 214 |
| tt, 0.95 V | 11 | 597.9 | 35.90 | 54.7 | 46.0 | 0.18 | 0.911 | 265 |
| slow_cold, 0.85 V | 4 | 600.0 | 35.96 | 51.7 | 45.8 | 0.54 | 0.859 | 122 |
| slow_cold, 0.95 V | 4 | 602.2 | 35.98 | 51.7 | 45.8 | 0.48 | 0.911 | 173 |
| fast_hot, 0.85 V | 20 | 594.6 | 35.74 | 57.8 | 46.1 | 0.00 | 0.859 | 294 |
| fast_hot, 0.95 V | 20 | 595.1 | 35.75 | 57.9 | 46.1 | 0.00 | 0.912 | 346 |
| slow_hot, 0.85 V | 4 | 597.9 | 35.74 | 53.3 | 46.4 | 0.43 | 0.859 | 288 |
| slow_hot, 0.95 V | 4 | 599.2 | 35.76 | 53.3 | 46.4 | 0.38 | 0.914 | 343 |
| fast_cold, 0.85 V | 20 | 599.6 | 35.83 | 55.4 | 45.5 | 0.06 | 0.859 | 126 |
| fast_cold, 0.95 V | 20 | 600.6 | 35.85 | 55.6 | 45.5 | 0.03 | 0.909 | 175 |

### Mismatch

The mismatch rows run the ac bench on 30 samples at tt, each trimmed by the search.

<!-- table written by python3 benches/lpf_table.py from the sign-off run of .ci/run on a clean clone of commit 81b1c9b -->
| Figure | Least | Mean | Greatest | Sigma |
|---|---|---|---|---|
| -3 dB bandwidth (kHz) | 593.17 | 595.41 | 597.68 | 1.01 |
| Attenuation at 2 MHz (dB) | 54.01 | 54.44 | 54.86 | 0.19 |
| Attenuation at 3 MHz (dB) | 45.61 | 45.80 | 45.95 | 0.07 |
| Gain at 10 kHz (dB) | 35.65 | 36.08 | 36.35 | 0.31 |
| Passband peaking (dB) | 0.11 | 0.17 | 0.24 | 0.03 |
| Bandwidth code | 11.00 | 11.00 | 11.00 | 0.00 |
| Gain code | 4.00 | 4.63 | 5.00 | 0.49 |
| Input offset (mV) | -7.39 | -0.73 | 4.11 | 2.97 |
| Input noise (dBm) | -76.81 | -76.68 | -76.58 | 0.05 |

### Compression

The tran bench (benches/tran.sp) trims with the same search, then drives a 100 kHz differential tone and takes the output's fundamental by Fourier over one period from 3 to 13 µs. The gain at each amplitude is compared with a 4 mVpp run, and the amplitude search stops once the 1 dB point is bracketed within 0.1 dB or 3%, in at most six transient runs. The swing of each op-amp is interpolated at the 1 dB point between the two bracketing runs.

<!-- table written by python3 benches/lpf_table.py from the sign-off run of .ci/run on a clean clone of commit 81b1c9b -->
| Run | 1 dB compression, output (mVpp) | 1 dB compression, input (mVpp) | Op-amp 3 outputs, lowest and highest (V) | Op-amp 2 outputs, lowest and highest (V) | Peak differential swing of op-amps 1, 2, 3 (mV) | Transient runs |
|---|---|---|---|---|---|---|
| tt, 0.90 V | 2199 | 40.2 | 0.134, 1.189 | 0.571, 0.827 | 47, 256, 1055 | 4 |
| tt, 0.85 V | 2201 | 40.3 | 0.130, 1.189 | 0.570, 0.827 | 48, 256, 1059 | 4 |
| tt, 0.95 V | 2198 | 40.2 | 0.138, 1.189 | 0.571, 0.827 | 47, 256, 1050 | 4 |
| slow_cold, 0.90 V | 1987 | 36.0 | 0.234, 1.193 | 0.583, 0.814 | 42, 231, 899 | 5 |
| slow_cold, 0.85 V | 2003 | 36.4 | 0.231, 1.194 | 0.582, 0.815 | 43, 233, 905 | 5 |
| slow_cold, 0.95 V | 1970 | 35.7 | 0.238, 1.193 | 0.584, 0.813 | 42, 229, 893 | 5 |
| fast_hot, 0.90 V | 2136 | 39.8 | 0.131, 1.184 | 0.573, 0.824 | 47, 250, 1050 | 5 |
| fast_hot, 0.85 V | 2139 | 39.8 | 0.132, 1.184 | 0.573, 0.824 | 47, 251, 1050 | 5 |
| fast_hot, 0.95 V | 2133 | 39.7 | 0.132, 1.183 | 0.574, 0.824 | 47, 250, 1049 | 5 |
| slow_hot, 0.90 V | 2157 | 40.1 | 0.128, 1.185 | 0.566, 0.832 | 49, 266, 1056 | 5 |
| slow_hot, 0.85 V | 2161 | 40.2 | 0.125, 1.185 | 0.565, 0.832 | 49, 266, 1059 | 5 |
| slow_hot, 0.95 V | 2153 | 40.0 | 0.131, 1.184 | 0.566, 0.831 | 49, 265, 1052 | 5 |
| fast_cold, 0.90 V | 2130 | 39.2 | 0.204, 1.193 | 0.580, 0.817 | 44, 237, 963 | 5 |
| fast_cold, 0.85 V | 2147 | 39.6 | 0.211, 1.193 | 0.578, 0.818 | 45, 239, 969 | 5 |
| fast_cold, 0.95 V | 2113 | 38.9 | 0.201, 1.193 | 0.581, 0.816 | 44, 235, 956 | 5 |

The filter compresses at op-amp 3's outputs at every corner and input common mode. Their high side reaches 1.18 to 1.19 V, within 20 mV of VDD, while op-amp 2 swings about 12 dB and op-amp 1 about 27 dB below the output. The 1 dB point lies at 1970 to 2201 mVpp, about three times the 700 mV row.

### Start-up and en

The startup bench (benches/startup.sp) runs the filter at bandwidth code 15 and gain code 3, first with en rising at 5 µs on a settled supply and then with the supply and en ramping together from 0 to 1.2 V in 10 µs. The input common mode follows the supply. Each time runs from the en edge, or from the moment the supply reaches 1.2 V, until the three op-amps' output common modes are within 10 mV of 0.70 V and the voltage across the Bias block's reference resistor is within 10% of its operating-point value, for good (benches/startup.ctl). The en-low current is the draw from VDD 10 ns before the en edge.

<!-- table written by python3 benches/lpf_table.py from the sign-off run of .ci/run on a clean clone of commit 81b1c9b -->
| Figure | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Start-up from the en edge (us) | 2.53 | 7.10 | 2.02 | 2.24 | 2.95 |
| Start-up from the supply reaching 1.2 V (us) | 1.19 | 2.26 | 0.92 | 1.29 | 2.02 |
| Supply current with en low (uA) | 0.022 | 0.001 | 0.555 | 0.075 | 0.004 |

### Input noise and offset

Both are stretch rows and gate nothing. The ac bench integrates the input-referred noise density of a noise analysis from 1 kHz to 1 MHz at the trimmed codes with the trapezoid rule (benches/input_referred.ctl), and gives it as the power of that voltage into 50 Ω. ngspice's own integral read 1.2 dB above the converged value at 20 points a decade, so it is not used. The offset is the differential output of the search run at the chosen codes, divided by the signed DC gain of a tf analysis. Only the rows at 0.90 V input read the noise and the offset, so the ac bench skips both analyses, and the two operating points that they solve, at 0.85 and 0.95 V.

The noise is -78.21 dBm at fast_cold, -76.77 dBm at tt and -75.66 dBm at slow_hot, so slow_hot misses the -76 dBm row by 0.34 dB. The plan's estimate was -78 dBm at tt and -76.7 dBm at slow_hot. The offset over the 30 samples has a mean of -0.73 mV and a sigma of 2.97 mV, so mean ±3 sigma spans -9.63 to +8.17 mV against ±1 mV. Op-amp 1's npn13G2 pair sets most of it, as the plan's section Offset trim says.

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

In the sign-off run of commit 81b1c9b, with the one-sided search, both msb_bandwidth and msb_half_bandwidth end without a settled code in 6 AC runs at fast_hot and fast_cold (the runs after the prediction walk through 655 to 721 kHz), the bench prints no bandwidth, and sign-off counts both as caught. With msb_one_bank fast_hot settles on code 20 at 603.5 kHz and fast_cold on code 21 at 596.4 kHz, with 35.7 and 35.8 dB of gain, at least 55.8 dB at 2 MHz and 46.0 dB at 3 MHz, so every row holds.

## Cost

The cost of a run is its processor time, user plus system, because sign-off spreads its simulations over every core it has. CI must end within 120 minutes on a machine that may have two cores, so the whole `.ci/run` must stay under 80 processor-minutes while the filter is judged on its schematic, and under 100 once it is judged after extraction.

| Run of `.ci/run`, clean clone, empty HOME | Cores | Processor time | Wall time |
|---|---|---|---|
| commit 9dfa880, before this step | 4 (`taskset -c 0-3`), the other four running two studies | 9,754 s (163 min) | 52 min 50 s |
| commit d769672, the bench cuts with gminfactor 2, seats by voltage injection | 4, the same load | 5,918 s (99 min) | 29 min 57 s |
| commit 81b1c9b, this step | 2 (`taskset -c 0,1`), the other six idle | 7,338 s (122 min) | 66 min 0 s |

The run of commit 81b1c9b misses the 80-minute limit by 42 minutes. Its checks took 148 s (drc), 424 s (lvs and pex, which run together), 3,014 s (spec) and 723 s (faults) of wall time on its two cores, and pytest 196 s on one.

### By bench

The first table gives, for each bench, the time from the start of each run to its last output, added up over the runs. With one run per core this is close to the run's processor time, but the run of commit 9dfa880 shared its cores with other jobs, so its column reads high. The second table compares every figure that the ac, tran and startup decks print, at every corner, sample and input common mode, leaving out the run counts.

<!-- table written by python3 benches/cost_table.py from the sign-off runs of .ci/run on clean clones of commits 9dfa880 (before) and 81b1c9b (after) -->
| Bench | Runs | Before (s) | After (s) | After / before |
|---|---|---|---|---|
| ac | 45 | 5558 | 1828 | 0.33 |
| bank | 5 | 10 | 6 | 0.61 |
| opamp1 | 5 | 113 | 332 | 2.93 |
| opamp2 | 10 | 265 | 733 | 2.77 |
| opamp3 | 10 | 273 | 795 | 2.91 |
| startup | 5 | 495 | 361 | 0.73 |
| tran | 15 | 3058 | 1918 | 0.63 |
| all | 95 | 9772 | 5973 | 0.61 |

| Bench | Figure | Runs | Equal to the fourth digit | Largest change: run, before, after |
|---|---|---|---|---|
| ac | att_2mhz_db | 45 | 45 | none |
| ac | att_3mhz_db | 45 | 45 | none |
| ac | bw_code | 45 | 45 | none |
| ac | bw_left_high | 45 | 45 | none |
| ac | bw_left_low | 45 | 45 | none |
| ac | f3db_khz | 45 | 45 | none |
| ac | gain_code | 45 | 45 | none |
| ac | gain_db | 45 | 45 | none |
| ac | gain_left_high | 45 | 45 | none |
| ac | gain_left_low | 45 | 45 | none |
| ac | idd_ua | 45 | 45 | none |
| ac | noise_in_dbm | 45 | 35 | fast_cold_vicm_0.85, -78.1376, missing |
| ac | offset_in_mv | 45 | 35 | fast_cold_vicm_0.85, -1.70675e-08, missing |
| ac | output_cm_v | 45 | 45 | none |
| ac | output_cm_worst_mv | 45 | 45 | none |
| ac | peaking_db | 45 | 45 | none |
| ac | summing_min_v | 45 | 45 | none |
| ac | tail_min_v | 45 | 45 | none |
| startup | idd_off_ua | 5 | 5 | none |
| startup | startup_en_us | 5 | 5 | none |
| startup | startup_supply_us | 5 | 5 | none |
| tran | opamp1_high_v | 15 | 15 | none |
| tran | opamp1_low_v | 15 | 15 | none |
| tran | opamp1_peak_mv | 15 | 15 | none |
| tran | opamp2_high_v | 15 | 15 | none |
| tran | opamp2_low_v | 15 | 15 | none |
| tran | opamp2_peak_mv | 15 | 15 | none |
| tran | opamp3_high_v | 15 | 15 | none |
| tran | opamp3_low_v | 15 | 15 | none |
| tran | opamp3_peak_mv | 15 | 15 | none |
| tran | p1db_in_mvpp | 15 | 15 | none |
| tran | p1db_out_mvpp | 15 | 15 | none |
| tran | tran_gain_db | 15 | 15 | none |

Every printed figure of the ac, tran and startup decks is equal to its fourth digit in every run, but for the noise and offset at 0.85 and 0.95 V input, which the ac bench no longer prints because no row reads them there. The op-amp benches changed their method (doc/opamp.md), so their figures are compared there.

The same decks of both commits, run side by side on one core each on an otherwise idle machine (`ngspice -b run.sp` in a copy of each run folder), took:

| Deck | 9dfa880 (s) | 81b1c9b (s) |
|---|---|---|
| ac, tt | 103.6 | 60.1 |
| ac, mismatch sample 3 | 103.1 | 68.6 |
| ac, fast_hot | 120.5 | 69.5 |
| ac, tt at 0.85 V input | 78.9 | 34.7 |
| tran, tt | 131.1 | 113.2 |
| startup, tt | 96.3 | 99.3 |

### What changed

Each operating point of the whole filter needs gmin stepping, and the operating points are most of every deck's time, so this step cuts their count.
- The search confirms only the neighbour on the target's side of each chosen code (section Trim). The five corners make 3 to 5 AC runs instead of 5 to 7.
- Every AC run keeps its operating point, and the ac bench prints the supply current, headroom and output common modes from the search run at the chosen codes instead of solving the operating point again.
- tf and noise, each with an operating point of its own, run only at 0.90 V input, where the noise and offset rows read them.
- The tran bench shares the search, so it makes fewer AC runs too. Its transients still solve one operating point each, because ngspice can start a transient from a stored operating point only through .ic lines of the netlist, and changing those needs the deck parsed again. This was not tried.

Every solve of every bench is bounded by count: 100 Newton iterations (itl1), 50 for each gmin step (itl2), and no source stepping (srcsteps=0), whose adaptive ramp has no count of its own. No deck of the run of commit 9dfa880 used source stepping. The step count of ngspice's dynamic gmin stepping has no option of its own. It ends once seven steps in a row fail, after which ngspice's true gmin stepping and its transient operating point run with their own counts. A deck with no DC solution (tests/cases/no_dc_solution.sp) ends as a failed run after 37,370 iterations under the ac bench's options, an estimated 7 minutes on the filter at about 11 ms an iteration, and tests/test_counts.py holds every bench's option line and that failure.

gminfactor 2 was tried and is not used. On the schematic it took 28% fewer iterations over the five corners' operating points but 12% more at slow_cold, and on the filter with its extracted op-amps it took more at slow_cold (1,696 against 1,067) and slow_hot (section Operating point on the extracted filter). The run of commit d769672 used it on every bench.

The op-amps' rows now read both loops by double injection (doc/opamp.md), four AC sweeps a run, each with its own operating point, against one before. The seat benches took 1,860 s of run time against 651 s, the largest single increase of the step. Sharing the sweeps between the two loops moved op-amp 1's extracted crossover by 0.6% and its margin by 0.7 degree, so they are kept apart.

### Attempts at the limit

The 80-minute limit is missed by 42 minutes. Three attempts are recorded.
- The bench cuts of this step take the ac benches from 5,558 to 1,828 s of run time and the tran benches from 3,058 to 1,918 s, while the double injection adds about 1,200 s to the seats.
- gminfactor 2 on every bench, with the seats by voltage injection, took 5,918 s on four shared cores (commit d769672). It is not used, as above.
- KLU, nodesets of the tt operating point and an operating point by transient were tried on the schematic before (commit 6b2a3c1). KLU fails on a mismatch sample, nodesets were slower than gmin stepping, and the transient operating point ended 2% off in supply current. Nodesets on the extracted filter are timed in the next section.

What is left is set by the number of decks. Counted from the runs' logs, the run of commit 81b1c9b solved 581 operating points of the whole filter by gmin stepping (ac 220, tran 132, startup 15, seats 125, faults 89), against 729 in the run of commit 9dfa880 (ac 380, tran 162, startup 15, seats 50, faults 122).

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
