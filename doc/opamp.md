# HbtOpamp: the filter's op-amp

Each of the three op-amps is a fully differential two-stage amplifier on the 1.2 V supply. The input pair is an HbtPair of npn13G2 (Nx = 4, ABBA with dummies) on an NMOS tail. Its collectors are loaded by a PMOS MosMirror whose gates are driven by the CMFB. The second stage is a PMOS common-source device on each side with an NMOS sink. Compensation is Miller, with a cap_cmim from each output to an rppd nulling resistor at the collector. The CMFB senses the outputs through rppd resistors bypassed by cap_cmim and compares their mid-point with the 0.70 V reference (vcm). An rppd lift resistor from VDD into each summing node holds the node at 0.90 V.

| Port | Use |
|---|---|
| inp, inn | summing nodes, bases of the input pair |
| outp, outn | outputs, 0.70 V common mode |
| vcm | CMFB reference, 0.70 V |
| ib | bias current from the Bias block, into a diode of the NMOS bias mirror |
| VDD, VSS | supply and ground |

## Sizes

The three op-amps share one design and differ in their sinks and lift resistors, which follow the current that the network returns into each output and draws from each summing node.

| Part | Size |
|---|---|
| Input pair | hbt_pair_nx4, 3.75 µA a device at tt |
| First-stage loads and CMFB diode | pmos_mirror_2_3_3, 2/2 µm units, two fingers a unit |
| NMOS bias mirror | 10/4 µm units, four fingers a unit, W/L 10 a unit; diode 2, tail 6, sinks 12, 12 and 8, CMFB tail 4 |
| Second stage | sg13_lv_pmos 20/0.5 µm, 4 fingers |
| Miller capacitor, nulling resistor | 0.45 pF, 2 rppd units |
| CMFB pair | sg13_lv_nmos 0.5/4 µm, so that the CMFB loop crosses near 4 MHz |
| Sense resistors and bypass | 20 rppd units (106 kΩ) and 0.5 pF a side |
| Lift resistors | 22, 32 and 6 rppd units of 0.5 by 10 µm for op-amps 1, 2 and 3 (op-amp 3 at the middle gain code) |

## Bench

benches/inplace.py places the three op-amps in the filter network at every corner. The network is built from the synthesis' resistor and capacitor values as kit rppd and cap_cmim devices, so it moves with the corner like the real filter. The Bias block feeds the op-amps, and an rppd divider makes vcm. The bench runs on schematic netlists, not extracted ones.

- The differential loop of each op-amp is opened by a voltage source in series with its input pins, where the pins are far higher in impedance than the summing nodes near crossover. The crossover and phase margin are read at the last 0 dB crossing, because op-amp 1's loop contains the biquad's own integrator loop and sits at -180 degrees with more than 8 dB of gain below the crossover.
- The CMFB loop is opened at the CMFB gate, which draws no current, so voltage injection is exact there.
- The open-loop gain is taken with the op-amp alone, its pins at 0.90 V and each output loaded by exactly the resistors and capacitors that it drives in the filter, with their far ends at 0.90 V. In place, op-amp 2's integrator loop pins op-amp 1's output at DC, so a gain read inside the filter is not an open-loop gain.
- The operating point is read at both ends of the gain code and at 0.85, 0.90 and 0.95 V input common mode.
- A 20 mV step on vcm gives the overshoot of each output common mode, as a check of the closed CM loop.

The method was held against hand calculations of a two-pole loop, both on sampled data and on an ngspice deck (tests/test_inplace.py). The supply current of op-amp 1 was compared with the sum of its designed branch currents and differs by 32%, which is a listed miss in that test. The bias mirror's sinks sit at 0.70 V against a diode at 0.17 V, so they carry about 1.3 times their ratio.

## Results

The table per corner is doc/opamp_figures.md, written by `python3 benches/inplace.py` at commit a4908a6. It names each target that an op-amp misses.

| Target | Result over the five corners |
|---|---|
| Open-loop gain at least 60 dB | met, 62.8 to 75.6 dB |
| Crossover at least 20 MHz | met but for op-amp 3 at slow_cold (18.4 MHz) |
| Differential margin at least 55 degrees | met, 58.8 degrees and more |
| CMFB margin at least 55 degrees | op-amps 1 and 2 met but for op-amp 2 at fast_hot (54.5); op-amp 3 at 49.8 to 54.9 at four corners |
| Summing nodes 0.87 to 0.93 V | met at tt and the cold corners; op-amps 2 and 3 reach 0.937 to 0.951 V at the hot corners |
| Tail at least 120 mV at 0.90 V input | met, 140 mV and more; 120 to 123 mV at 0.85 V input at the cold corners |
| At most 75 uA per op-amp | met but for op-amp 1 at fast_hot (80.0 uA) |

Three changes were tried on the CMFB margin, each run over the fast and slow corners: a long, low-gm CMFB pair (1/4 µm, then 0.5/4 µm), a larger sense bypass (0.3, 0.5 and 1 pF), and a smaller pair for op-amp 3 alone (0.3 and 0.2 µm wide). The 1 pF bypass lifted the margins of op-amps 1 and 2 but loaded the outputs enough to drop the slow_cold crossovers to 16.7 to 18.3 MHz, so 0.5 pF was kept. Op-amp 3 stayed near 48 to 51 degrees at fast_hot in every attempt.

Two effects shape the results.
- The CM loop of op-amps 1 and 3 sits at -180 degrees at low frequency. The output common mode reaches the summing nodes through the network, the emitter node follows, and the tail current rises with its drain voltage (about 150 kΩ at 7.5 µA in weak inversion, even at L = 8 µm). Without the CMFB this inner loop is near unity gain. The closed CM loop is stable in every corner, as the step overshoot shows.
- The bias is PTAT over R, so the fast_hot currents are about 2.3 times the slow_cold ones. The second stage needs its slow_cold current for bandwidth and stays within 75 µA at fast_hot only for op-amps 2 and 3.
