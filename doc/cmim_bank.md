# CmimBank: the bandwidth trim bank

The bank is the capacitor of each integrator in the channel filter, and the bandwidth code switches the same units into all six banks. It holds a fixed part of 0.65·C and five binary bits of 1, 2, 4, 8 and 16 units of 0.025·C, so the code spans 0.65·C to 1.425·C in 2.5% steps. The filter's bank uses C = 2.5 pF, so a unit is 62.5 fF and the fixed part is 26 units.

## Design

- A unit is a square cap_cmim of 6.4 µm. The kit's model gives 1.5 fF/µm² of area and 0.04 fF/µm of edge, which is 62.46 fF a unit.
- The 57 units stand in a 7 by 9 array with six spare units, inside one ring of dummy units. Each group is placed in point-mirrored pairs about the array's centre, and the single LSB unit takes the centre, so every bit shares the array's centroid.
- The top plates (TopMetal1) form the O terminal, which faces the op-amp output. Each unit's bottom plate (Metal5) is taken down to its group's wire on Metal3 and Metal4, so the summing node sees only the group wiring.
- Each bit has a PMOS main switch from its free plate to S and a PMOS tie-off switch from its free plate to O. A unit that is switched out therefore has both plates on O, and no plate floats.
- The switches take the code in both polarities. The main switch of bit k is on when bb<k> is low and the tie-off when b<k> is low. One trim decoder in the filter drives all six banks.
- Every wire of S or a bit runs between VDD shields. Without them the coupling between the bit wires depends on the code and breaks the binary steps.
- A unit can be 1.15 µm to 20 µm on the 10 nm grid. A smaller unit breaks MIM.f, which asks for 1.30 µm² a device. Below 1.26 µm the PCell's TopMetal1 reaches past the MIM, so the column straps start below the first row to cover it.
- The fixed part can be 0 to 128 units. A bank without fixed units keeps a short stub of the fixed part's bus, which carries the S label.
- The largest bank (20 µm units, 128 fixed units and two rings of dummies) holds 115600 µm² of MIM. The kit's deck holds the MIM of a whole layout to 174800 µm² (MIM.gR), and sign-off checks all its cells in one layout, so the banks that it lists must stay within that sum together.

| Port | Use |
|---|---|
| S | summing-node side, through the main switches |
| O | output side, the top plates |
| b0 to b4 | code, high switches a bit in |
| bb0 to bb4 | complement of the code |
| VDD | n-well of the switches and the shields |

| Parameter | Filter bank | Test bank |
|---|---|---|
| Cell | cmim_bank_u6p4_f26 | cmim_bank_u2_f4 |
| Unit | 6.4 µm, 62.46 fF | 2.0 µm, 6.32 fF |
| Fixed units | 26 | 4 |
| Main switch of the LSB, of the MSB | 0.5 µm, 8 µm (L 0.13 µm) | 0.5 µm, 8 µm |
| Tie-off switch | 0.5 µm | 0.5 µm |
| Size | 146.5 by 118.3 µm | 81.7 by 69.3 µm |

## Capacitance over the code

The tables below come from the bank runs of `make test` on commit a65cf7f, whose sign-off run simulates benches/cmim_bank.sp at every corner on the netlist that sign-off extracts from the layout. `make bank-table` writes them into this note, and the comment above each table names the generator and the commit. The bench holds S at 0.90 V and O at 0.70 V and reads the capacitance from the 100 kHz current into O, so the capacitance from S to the substrate is left out. The hand value is the unit count times 62.46 fF.

<!-- table written by python3 benches/bank_table.py from signoff run signoff/elliptic_lpf.toml on commit a65cf7f -->
| Code | C (fF) | Step (fF) | Hand value (fF) | Difference |
|---|---|---|---|---|
| 0 | 1671.0 |  | 1624.1 | +2.9% |
| 1 | 1735.1 | 64.1 | 1686.5 | +2.9% |
| 2 | 1798.1 | 63.0 | 1749.0 | +2.8% |
| 3 | 1861.9 | 63.8 | 1811.5 | +2.8% |
| 4 | 1926.0 | 64.1 | 1873.9 | +2.8% |
| 5 | 1989.8 | 63.8 | 1936.4 | +2.8% |
| 6 | 2052.6 | 62.8 | 1998.8 | +2.7% |
| 7 | 2116.1 | 63.5 | 2061.3 | +2.7% |
| 8 | 2182.0 | 65.9 | 2123.8 | +2.7% |
| 9 | 2245.3 | 63.4 | 2186.2 | +2.7% |
| 10 | 2307.8 | 62.5 | 2248.7 | +2.6% |
| 11 | 2370.9 | 63.1 | 2311.2 | +2.6% |
| 12 | 2433.1 | 62.2 | 2373.6 | +2.5% |
| 13 | 2496.2 | 63.1 | 2436.1 | +2.5% |
| 14 | 2558.4 | 62.2 | 2498.6 | +2.4% |
| 15 | 2621.2 | 62.8 | 2561.0 | +2.3% |
| 16 | 2685.6 | 64.4 | 2623.5 | +2.4% |
| 17 | 2749.0 | 63.3 | 2686.0 | +2.3% |
| 18 | 2812.1 | 63.1 | 2748.4 | +2.3% |
| 19 | 2875.1 | 63.0 | 2810.9 | +2.3% |
| 20 | 2939.5 | 64.4 | 2873.3 | +2.3% |
| 21 | 3002.6 | 63.1 | 2935.8 | +2.3% |
| 22 | 3065.5 | 62.9 | 2998.3 | +2.2% |
| 23 | 3128.3 | 62.8 | 3060.7 | +2.2% |
| 24 | 3190.3 | 62.1 | 3123.2 | +2.1% |
| 25 | 3252.9 | 62.6 | 3185.7 | +2.1% |
| 26 | 3315.6 | 62.6 | 3248.1 | +2.1% |
| 27 | 3377.9 | 62.3 | 3310.6 | +2.0% |
| 28 | 3440.4 | 62.5 | 3373.1 | +2.0% |
| 29 | 3502.7 | 62.3 | 3435.5 | +2.0% |
| 30 | 3565.1 | 62.4 | 3498.0 | +1.9% |
| 31 | 3627.1 | 62.1 | 3560.4 | +1.9% |

The figures of the bank's rows come from the same runs, one a corner.

<!-- table written by python3 benches/bank_table.py from signoff run signoff/elliptic_lpf.toml on commit a65cf7f -->
| Figure | tt | slow_cold | fast_hot | slow_hot | fast_cold | Row |
|---|---|---|---|---|---|---|
| MSB step over LSB step | 15.83 | 15.85 | 15.81 | 15.85 | 15.81 | 15.68 to 16.32 |
| Smallest step (fF) | 62.1 | 68.2 | 55.9 | 68.2 | 55.9 | at least 31.2 |
| Code 0 (fF) | 1671.0 |  |  |  |  | 1575.3 to 1672.7 at tt |

- The steps are monotonic at every corner. The smallest step is 55.9 fF at the fast corners, where the MIM density is 10% low.
- The MSB is 15.83 LSB at tt, 1.1% below 16. The LSB step (64.1 fF) is 2.6% above a unit, because the LSB sits at the centre and couples to more of the fixed part's wiring than the other bits do.
- Code 0 is 2.9% above the hand value and code 31 is 1.9% above it. About 1.4 fF a unit is fringe from the top plate's edge to the bottom plate's margin, which the extraction adds to the model's value. The rest at code 0 is coupling between the fixed part's plates and the switched-out bits, whose plates are then on O. The trim absorbs both, but the margin to the 3% row is only 0.1 point.
- The measurement was held against an ideal bank of known steps (tests/test_cmim_bank.py), which it reads back to 0.01%.
