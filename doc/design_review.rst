Design review
=============

The table below lists the findings of the design review of the channel-filter plan (DR-1 to DR-11), its second round on the op-amp and bias in the filter network (DR-12 to DR-16), its third round on the layout plan (DR-17 to DR-21), its fourth round on the cost cut, the op-amps' redraw and the area (DR-22 to DR-26) and one later review case (R2-1), each with the test or run that covers it or will cover it.
Row names, fault names and figures are those of the plan (Channel filter on SG13G2: architecture, sections Specification, Trim, Common-mode levels, Layout and Verification).
Most covering runs are at schematic level. The repository holds the primitives with their views and sign-off, the guard-ring check, the three op-amps laid out and signed off as cells, and the filter block (Bias, op-amps, banks, gain banks, trim logic and reference) as a schematic, which sign-off holds to the specification with the ac, tran and startup benches. The op-amps' own rows run on their extracted netlists. The filter itself is not laid out, so its rows are judged on the schematic only.

.. list-table::
   :header-rows: 1
   :widths: 16 8 28 28 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1 Mismatch rows judged at tt only
     - high
     - Rows with ``samples`` ran at tt alone, which left bandwidth, gain_max and both attenuation rows unjudged at the fast and slow corners.
       A half-size MSB still trimmed tt to 589 or 611 kHz and passed.
     - These rows run at the five corners without samples.
       Twin rows (bandwidth_mismatch and the others) apply the same limits to 30 samples at tt, and msb_bandwidth targets the corner row.
     - The spec check of the sign-off run ``signoff run signoff/elliptic_lpf.toml`` in ``.ci/run`` on a clean clone of commit 71debb4, on the filter's schematic (doc/elliptic_lpf.md) judges bandwidth, both attenuation rows and gain_max at the five corners and each twin on 30 samples at tt, every sample trimmed by the search. The samples' bandwidth spans 593.5 to 598.2 kHz.
       Not built yet: the same rows on the extracted filter.
   * - DR-2 Trim range reversed and too narrow
     - high
     - An RC product of 0.80 (fast_cold) to 1.22 (slow_hot) calls for 0.82·C to 1.25·C of bank, not 0.81 to 1.21.
       Finite op-amp bandwidth raises the fast_cold need to about 1.30·C, the last code of the old 4-bit bank, and lowers slow_cold (12 MHz op-amps) to 0.73·C, near the 0.70·C floor.
     - Each bank is 0.65·C fixed with five binary bits of 0.025·C, covering 0.65·C to 1.425·C at 2.5% per code.
       The search reports how many codes are left to either end, and landing on an end code is a failure.
     - The ac bench prints the chosen code and the codes left to either end at every corner (the sign-off run ``signoff run signoff/elliptic_lpf.toml`` in ``.ci/run`` on a clean clone of commit 71debb4, on the filter's schematic (doc/elliptic_lpf.md)): codes 4 at the slow corners, 11 at tt and 20 at the fast ones, so at least 4 codes are left below and 11 above.
   * - DR-3 MSB fault not robust
     - medium
     - With the MSB of C1 alone at half size, fast_cold still trims to 601.5 kHz (57.7 dB at 2 MHz, 47.2 dB at 3 MHz, 36.0 dB gain) and no row fails.
       Halving the MSB in every bank limits the range to 1.225·C, which goes unnoticed wherever a corner needs 1.29·C or less.
     - The planted fault msb_bandwidth doubles the MSB in the common CmimBank design.
       No code then falls between 1.025·C and 1.45·C, and the fast corners (1.25·C to 1.30·C) miss by 13% or more.
       The weaker cases msb_half_bandwidth and msb_one_bank are also kept as faults and stay on the list of misses as long as they pass.
     - The ``[[fault]]`` entries msb_bandwidth, msb_half_bandwidth and msb_one_bank patch the CmimBank or one bank of the filter, rebuild the schematic views and rerun the bandwidth row at every corner (the sign-off run ``signoff run signoff/elliptic_lpf.toml`` in ``.ci/run`` on a clean clone of commit 71debb4, on the filter's schematic (doc/elliptic_lpf.md)). The first two are caught at fast_hot and fast_cold, where the search settles on no code within its 6 runs and the bench prints no bandwidth. msb_one_bank is trimmed out (603.6 kHz at fast_hot, 596.5 kHz at fast_cold) and stands in signoff/pending.
   * - DR-4 Op-amp tails short of headroom at slow_cold
     - high
     - The input pair has VBE = 0.763 V (npn13G2, Nx = 4, 4 µA, hbt_wcs, -40 °C), which calls for 0.883 V or more at the summing node.
       The resistor ratio held op-amp 1 at 0.878 V, and the temperature-dependent injection into op-amps 2 and 3 left 0.846 to 0.861 V, so the tail saw only 83 to 115 mV.
       An injection large enough for the cold case lifts op-amp 3 to 0.987 V at fast_hot, beyond its input range.
     - Each summing node of the three op-amps gets an rppd lift resistor to VDD.
       The lift current tracks R, not temperature, and holds the nodes at 0.90 V ±0.03 V for all corners and gain codes.
       The stage ahead of the filter must deliver a common mode of 0.90 V ±0.05 V.
     - At schematic level, benches/inplace.py (doc/opamp_figures.md) gives the summing-node levels and tail voltages of the three op-amps at every corner, both gain ends and 0.85, 0.90 and 0.95 V input. In the run at commit edfb340 the tails keep at least 140 mV at 0.90 V input and 122 mV at 0.85 V input, and the summing nodes stay within 0.876 to 0.917 V.
       The ac bench prints the lowest summing node and the lowest tail of the trimmed filter at every corner and at 0.85 and 0.95 V input (the sign-off run ``signoff run signoff/elliptic_lpf.toml`` in ``.ci/run`` on a clean clone of commit 71debb4, on the filter's schematic (doc/elliptic_lpf.md)): 0.892 V and 156 mV at 0.90 V input, 0.859 V and 122 mV at 0.85 V input.
       Not built yet: the same figures from the ac bench on the extracted filter.
   * - DR-5 Output stages sized for too light a load
     - high
     - Around crossover, C1 presents about 9 kΩ to AC ground at the output of op-amp 1, whose PMOS at 11.6 µA gets no further than 19 MHz at tt.
       Return current of 6.1 µA leaves op-amp 2's PMOS with 7.9 µA and 36° to 40° of phase margin.
       Even the planned current gives only 51° and 52° at the fast corners.
     - Every second stage is biased for its own sink plus the current returned by the network, with gm2 of three times the load conductance or more and 55° at fast_hot and fast_cold.
       The op-amp data used for the Q pre-distortion come from simulation in the filter network, and each op-amp may draw 75 µA.
     - benches/inplace.py opens each op-amp's differential loop at its pins and its CMFB loop at the CMFB gate, inside the filter network at every corner (doc/opamp_figures.md, schematic level). In the run at commit edfb340 the crossovers are 21.3 MHz and more, the differential margins 64.3 degrees and more and the CMFB margins 56.0 degrees and more (op-amp 2 at fast_hot).
   * - DR-6 Ambiguous gain row
     - medium
     - A gain trimmed to 36 dB at 10 kHz with 2 dB of peaking at slow_cold reaches 38 dB in the passband, beyond the 37.5 dB limit.
     - Gain is measured at 10 kHz, and the added locked row passband_peaking caps peaking at 1.0 dB for all corners, so the row holds under either reading.
     - The ac bench prints the 10 kHz gain and the peaking at every corner (the sign-off run ``signoff run signoff/elliptic_lpf.toml`` in ``.ci/run`` on a clean clone of commit 71debb4, on the filter's schematic (doc/elliptic_lpf.md)): 35.75 to 35.97 dB and at most 0.50 dB (slow_cold).
   * - DR-7 Guard-ring check blind to a missing ring
     - high
     - The kit's npn13G2 PCell already contains a closed p+ ring (0.5 µm wide, 6.3 by 6.71 µm) with neither contacts nor metal.
       Looking only for a closed p+ ring around each device therefore succeeds even when the Konbrik ring is absent.
     - A valid ring sits outside the device's own p+ outline and surrounds the pair including dummies.
       It is contacted at the kit's pitch, covered by an unbroken Metal1 loop and labelled with the ground net.
       A bare npn13G2 has to fail.
     - The guard-ring check (``make check-guard-ring``, run by ``make test``) and its tests, which include a bare npn13G2, a one-step gap, a ring that leaves out a device, an n+ ring, a ring without contacts and a wrong label.
       The fault no_guard_ring removes HbtPair's ring, and the faults check of the signoff run shows it caught.
   * - DR-8 Start-up time blind to a dead reference
     - medium
     - When the reference stays off, the output common mode never moves, so settling to within 10 mV of the final value of that run takes 0 µs.
     - Start-up time ends once the output common mode has settled to 0.70 V ±10 mV and the reference current to its operating-point value ±10%.
       It is run for an en edge and for a supply ramp at all corners and limited to 10 µs by a ``[[goal]]``.
       The bench also gives the supply current while en is low.
     - benches/bias_startup.sp measures both start-ups against fixed targets at every corner on the Bias block's schematic (doc/bias.md): 0.16 to 0.25 µs from en and 7.3 to 7.9 µs from the supply ramp. A reference that never starts prints 1e9.
       The filter's start-up bench (benches/startup.sp, which includes benches/startup.ctl) runs in sign-off at every corner with its two ``[[goal]]`` entries, which pass (the sign-off run ``signoff run signoff/elliptic_lpf.toml`` in ``.ci/run`` on a clean clone of commit 71debb4, on the filter's schematic (doc/elliptic_lpf.md)): 1.98 to 5.95 µs from the en edge and 0.89 to 2.01 µs from the end of the ramp.
       Not built yet: the bench on the extracted filter.
   * - DR-9 CI budget given as wall-clock time
     - high
     - Signoff spreads its simulations over all cores, and 30 minutes on 8 cores equals 240 core-minutes or 120 minutes on 2 cores.
       The planned 70 trim searches (up to 24 sweeps each), the compression benches and the repeated fault runs exceed 60 minutes on 2 cores.
     - A complete signoff run must take less than 100 core-minutes.
       The bandwidth search is limited to 6 AC runs (middle code, predicted code, neighbours) and the gain search to 4, and CI is timed once on two cores.
     - ``.ci/run`` on a clean clone of commit 81b1c9b, pinned to two cores with the other six idle, took 7,338 s of processor time (122 minutes, user plus system) and 66 minutes of wall time (doc/elliptic_lpf.md, section Cost). The plan now asks for 80 minutes on the schematic and 100 with the extracted filter, so the schematic limit is missed by 42 minutes, with three attempts recorded there.
   * - DR-10 Noise estimate √2 too optimistic
     - low (stretch row)
     - The pair of 9.2 kΩ input resistors contributes 17.4 nV/√Hz differential, not 12.
       Including all resistors and op-amp 1, the estimate becomes -78 dBm at tt and -76.7 dBm at slow_hot, without flicker noise.
     - Noise is budgeted at slow_hot with all resistors and confirmed by a .noise analysis.
       The load devices of op-amp 1 are sized for low noise.
     - The ac bench integrates the input-referred noise from 1 kHz to 1 MHz at the trimmed codes (benches/input_referred.ctl, compared with 4kTR of a lone resistor in tests/test_noise.py). In the sign-off run ``signoff run signoff/elliptic_lpf.toml`` in ``.ci/run`` on a clean clone of commit 71debb4, on the filter's schematic (doc/elliptic_lpf.md) it is -78.22 to -75.66 dBm, and slow_hot misses the -76 dBm stretch row by 0.34 dB.
   * - DR-11 Op-amp 3 draws too much at fast_hot
     - low
     - The branch currents with injection (10.7, 36.7, 5.3 and 13.1 µA) sum to 65.8 µA, over the 60 µA allowed.
     - Lift currents are independent of temperature, and the allowance rises to 75 µA per op-amp, with the whole block near 230 µA at fast_hot.
     - benches/inplace.py reports each op-amp's supply current with its lift at every corner (doc/opamp_figures.md). In the run at commit edfb340 the most is 70.4 µA (op-amp 3 at fast_hot).
   * - R2-1 Low input common mode starves op-amp 1's tail
     - high
     - At slow_cold with 0.85 V input common mode (the low end of 0.90 V ±0.05 V), the small R4 lets op-amp 1's summing nodes follow the input down to about 0.86 V.
       The tail is then left with about 96 mV where it needs 120 mV, and the benches only ever drive 0.90 V.
     - The tail is sized to stay saturated with 90 mV at -40 °C.
       The ac and tran benches also run at 0.85 V and 0.95 V input common mode at every corner.
     - The case holds. benches/study_input_cm.sp (``ngspice -b benches/study_input_cm.sp``) gives VBE = 0.763 V at 4 µA (Nx = 4, hbt_wcs, -40 °C) and a summing node at 0.8585 V with 0.85 V at the input, which leaves 95.5 mV across the tail. 83% of the input shift reaches the node.
       The op-amp's in-place bench at 0.85 V input gives 122 mV and more across the tails at the cold corners (doc/opamp_figures.md, run at commit edfb340, schematic level), above the 90 mV that the fix asks for.
       Own rows hold the ac and tran figures at 0.85 and 0.95 V input at every corner (the sign-off run ``signoff run signoff/elliptic_lpf.toml`` in ``.ci/run`` on a clean clone of commit 71debb4, on the filter's schematic (doc/elliptic_lpf.md)). The tails keep at least 122 mV at 0.85 V input.
   * - DR-12 Static output common-mode error of -34 to +42 mV
     - high
     - The output common modes settled at 0.666 to 0.684 V at the cold corners and 0.726 to 0.742 V at the hot ones, because the input-pair tail and the CMFB tail sat at different drain voltages and the CMFB needed about 40 mV to balance the 8% difference in their ratio.
     - The CMFB gains an integral path (a slow sensing pair, a floating 1 pF integrator and a pair that steers one bias unit into the load diode), so that at DC the outputs sit at vcm whatever the tail and load ratios.
     - At schematic level, ``python3 benches/inplace.py --workers 2`` at commit edfb340 (doc/opamp_figures.md) gives the output common mode farthest from 0.70 V over both gain ends and 0.85, 0.90 and 0.95 V input, 0.6980 to 0.6989 V at every corner, with every other op-amp target met.
       The ac bench prints the worst output common mode of the three op-amps in the trimmed filter, at most 1.87 mV from 0.70 V at every corner (the sign-off run ``signoff run signoff/elliptic_lpf.toml`` in ``.ci/run`` on a clean clone of commit 71debb4, on the filter's schematic (doc/elliptic_lpf.md)).
       Not built yet: the same figure on the extracted filter.
   * - DR-13 A supply-ramp start-up left no time
     - medium
     - The reference divider follows VDD, so the output reached 0.70 V ±10 mV only 9.86 µs into the 10 µs ramp, and a goal timed from the start of the ramp left 0.14 µs.
     - A supply start-up is timed from the moment the supply reaches 1.2 V and an en start-up from the en edge, both against fixed targets. The divider is kept, because the supply is 1.2 V at every corner and a bandgap-derived 0.70 V would spread by more than the 10 mV window untrimmed (doc/opamp.md).
     - benches/startup.ctl, its tests on tests/cases/startup_rc.sp, and the in-place bench at commit edfb340 (doc/opamp_figures.md, schematic level): 1.82 to 5.88 µs from the en edge and 0.45 to 1.24 µs from the end of the ramp.
       The filter's start-up bench runs in sign-off with both goals, which pass (the sign-off run ``signoff run signoff/elliptic_lpf.toml`` in ``.ci/run`` on a clean clone of commit 71debb4, on the filter's schematic (doc/elliptic_lpf.md)).
   * - DR-14 Passband peaking at its limit at slow_cold
     - medium
     - Trimmed by scaling C1, C2 and CF as ideal cap_cmim, the schematic filter peaks by 1.006 dB at slow_cold. The op-amps' crossovers in place ranged from 20.5 to 50 MHz, 0.64 to 1.56 of typical, where the plan assumed 0.83 to 1.23.
     - The Q pre-distortion is set for the worst corner, and the op-amps' bandwidth spread is narrowed where the budget allows.
     - The op-amps' crossovers in place are now 21.3 to 47.6 MHz (doc/opamp_figures.md, commit edfb340), so the spread is unchanged.
       R1 and R6 are pre-distorted by q_shift = 1.1 for slow_cold, and the passband_peaking row holds at every corner in the sign-off run ``signoff run signoff/elliptic_lpf.toml`` in ``.ci/run`` on a clean clone of commit 71debb4, on the filter's schematic (doc/elliptic_lpf.md), at most 0.50 dB at slow_cold (0.53 dB at 0.85 V input).
   * - DR-15 With en low the filter draws 19 to 38 µA
     - medium
     - The lift resistors kept conducting into the driving stage, the wide low-Vt bias mirrors leaked microamps at ff 85 °C with their gates at 0 V, and the reference divider drew 3.8 µA.
     - The lifts are cut by a PMOS switch, the bias mirror's sources by a foot switch, the PMOS gates are pulled to VDD and the divider is switched off by enb.
     - The in-place bench at commit edfb340 reads the whole bench's draw from VDD with en low and the input source at 0.90 V (doc/opamp_figures.md, schematic level): 0.559 µA at fast_hot and at most 0.075 µA at the other corners.
       The filter's start-up bench holds the en-low current to 1 µA in an own row at every corner, at most 0.556 µA at fast_hot (the sign-off run ``signoff run signoff/elliptic_lpf.toml`` in ``.ci/run`` on a clean clone of commit 71debb4, on the filter's schematic (doc/elliptic_lpf.md)).
       Not built yet: the same row on the extracted filter.
   * - DR-16 The op-amp note gave the wrong lift for op-amp 3
     - low
     - The note gave 6 units, the netlist had 10.
     - The note is corrected.
     - doc/opamp.md gives 20, 32 and 10 units, read against the op-amp cell names in cells/elliptic_lpf.spice (lift20, lift32 and lift10) at commit 71debb4. The note had kept 22 units for op-amp 1 after the network's resistors were rounded to even counts.
   * - DR-17 The banks' bottom plates sit on the summing node
     - high
     - In cmim_bank_u6p4_f26 every top plate is on O and the bottom plates (Metal5) are on S or on the switched nets.
       At the kit's Magic values one 7.6 µm bottom plate carries about 1.25 fF to the substrate and 3.9 fF to Metal4 below it, which puts about 32 fF on S at code 0 and 58 fF at code 20, against a summing-node budget of 30 fF that the bank bench, reading the current into O, never sees.
     - Every MIM is turned so that its bottom plate sits on the lower-impedance node. In a bank all bottom plates go to O over one Metal5 plane and the switched groups are the top plates.
       S's capacitance to ground is taken from the extracted bank at codes 0, 15 and 31.
     - The op-amps' MIMs are turned: CCP, CCN, CSP and CSN have their bottom plates on outp and outn, and CI on ar, in the netlist and the layout that LVS compares (doc/opamp.md, section Layout). Their summing nodes carry 25.0 to 27.5 fF after extraction (section Parasitics after extraction).
       Not built yet: the bank is not turned over, so neither its parasitic table from ``signoff extract`` nor the extracted filter's rows exist.
   * - DR-18 The guard-ring check reads texts of the top cell only
     - high
     - The check needs a VSS text on each ring's Metal1 loop and reads texts from the top cell. Inside an op-amp the HbtPair is a placed child whose VSS text sits one level down, so each op-amp and the filter would fail the check.
     - Children keep their texts and the parent labels its ports again. The check follows the ring's Metal1 net through the hierarchy to the top cell's VSS pin, and a bare device and a ring on another net still fail it.
     - The guard-ring check follows a ring's Metal1 net through the vias of the flattened layout to the texts of the top cell. Its tests (``tests/test_guard_ring_check.py``) pass an HbtPair placed as a child whose VSS is joined to the top's VSS text, and fail the same child on another net, unjoined, or with one via level missing, as well as a bare npn13G2.
       The hierarchy itself is proven by MirrorTwins (nmos_mirror_twins and pmos_mirror_twins), two placed copies of one MosMirror on different nets, which pass drc, lvs and lef in the sign-off run.
       The three op-amps are laid out with the HbtPair as a placed child. ``make test`` runs the check on every built layout (``python -m konbrik.checks.guard_ring --all build/gds``), and each op-amp's six npn13G2 pass it.
   * - DR-19 A dense bank breaks its own rows
     - high
     - At 30% MIM density neighbouring bottom plates belong to different groups, and Metal5's sidewall coupling at the 0.24 µm gap (about 1.55 fF per 7.6 µm edge, 2.5% of a unit) counts toward C at some codes only. The centre LSB's step can move by up to 6 fF against the MSB ratio row's ±2%, and code 0 already stands at +2.9% against its 3% limit.
     - DR-17's orientation puts every bottom plate on O, which removes the coupling, and the bank's rows are rerun at the new pitch.
     - Not built yet: the bank is not redrawn. The bank rows (bank_msb_ratio, bank_min_step, bank_fixed_hand) pass at every corner on today's bank in the sign-off run.
   * - DR-20 The area table was not credible
     - medium
     - Six banks of today's design take 104,000 µm², more than the whole filter's 94,000 µm², and each op-amp's share of 7,333 µm² is mostly used by its MIM, its HbtPair and 28 to 36 sink units before any rppd or routing.
     - The fixed part of a bank is drawn as a few large plates and only the bit array is ringed with dummies. The area table becomes about 0.10 mm² and is rebuilt from the LEF sizes of the first op-amp and the dense bank.
     - The op-amps' LEF outlines replace their estimate: 45,258, 50,324 and 41,881 µm² (137,463 µm² for three against 27,000 µm²), a listed miss with its causes in doc/opamp.md, section Layout.
       Not built yet: the dense bank, so the bank's share of the table is still the estimate.
   * - DR-21 Extraction adds processor time and nothing pays for it
     - medium
     - The layout adds per-block drc, lvs and pex, a flat extraction of the filter, the op-amps' own rows on extracted netlists and coupling capacitors in every deck, on top of a schematic ``.ci/run`` of 96 processor-minutes (commit 2190967, 8 cores).
     - Cost is counted as processor time. A mismatch sample starts its search at its corner's codes, operating points start from nodesets where that is faster, and one extracted ac deck is timed before rows move to the extracted netlist.
     - The record of DR-9 gives the processor time and the two-core wall time. The search starts at the typical corner's codes and alters the code sources instead of parsing the deck again, which takes a tt ac deck from 87.7 to 67.0 s and a mismatch sample from 106.0 to 88.5 s (doc/elliptic_lpf.md, section Cost, runs side by side on one core each).
       Nodesets are not used: those of the tt operating point took longer than gmin stepping, and KLU, which halves an operating point, fails on a mismatch sample.
       The op-amps' own rows run on their extracted netlists through benches/seat.py, 15 runs a sign-off (three op-amps at five corners, both gain-code ends for op-amps 2 and 3). At commit 8905fc7 they took 740 processor-seconds with six runs at a time on eight cores (op-amp 1 at tt 29.4 s), against 613 s for the same runs on the schematic, so the extracted netlists add little. Each run now reads both loops by double injection in four AC sweeps, each with its own operating point, with Newton iterations first, because gmin stepping ran for more than 5 minutes on op-amp 3's extracted netlist at slow_hot. The 25 seat runs took 1,860 s in the run of commit 81b1c9b.
       Not built yet: the timed extracted ac deck of the filter, because the filter is not laid out.
   * - DR-22 The crossover has no room for the Miller nodes' wiring
     - high
     - By double injection op-amp 1 crosses over at 20.2 MHz at slow_cold on the schematic, against 20 MHz, and the wiring on ca and cb costs about 0.2% of crossover per fF. Even the rows-by-kind estimate of 32 to 52 fF leaves about 18 to 19 MHz.
     - The op-amps are sized again on the schematic with the parasitic budgets as explicit capacitors (50 fF on ca and cb, 150 fF on each output, the other blocks' share on the summing nodes) until every op-amp row holds by double injection at the five corners, and the redraw then meets the budgets.
     - The op-amp rows are now read by double injection (benches/seat.py, doc/opamp.md), so the margin that this finding names is the one that sign-off judges.
       Not built yet: the sizing with the budget capacitors and the redraw.
   * - DR-23 A Metal4 shield under the MIMs loads the nodes it protects
     - high
     - Metal5 over Metal4 carries 67.2 aF/µm² and 49.5 aF/µm of edge, so a blanket shield adds about 25 fF to an output under a 0.42 pF Miller plate and doubles the wiring of a ca or cb track under a shielded plate.
     - No blanket shield. Each plate stands over its own side's devices, its own node's or supply wiring, or dummies, and ca, cb, vsense and the summing nodes run outside every MIM's footprint.
     - Not built yet: the op-amps still have a shelf of their own for the MIMs, with no Metal4 under them.
   * - DR-24 The summing-node budget was given to the op-amp whole
     - medium
     - The op-amp's table gave it the whole 30 fF, and the drawn op-amps carry 26.3 to 29.3 fF, while the bank's switches, the offset DAC, the network arrays and their wiring add to the same node.
     - The 30 fF is the filter's and is split: op-amp 18 fF, bank at code 31 6 fF, offset DAC 2 fF, network and wiring 4 fF. The seat bench puts the other shares on inp and inn as capacitors.
     - Not built yet: the seat bench does not yet place the other blocks' shares on the summing nodes, and no block's share is checked.
   * - DR-25 The cost cut is measured before the steps that add the most cost
     - high
     - About 680 operating points took about 113 of the 151 processor-minutes at commit 9dfa880. The later steps add about 285 operating points and each MSB fault's rebuild and extraction of the flat filter, and the case for gminfactor 2 rested on iteration counts.
     - The filter note keeps a processor-time table by bench, remeasured at the end of every step, and every option is chosen on the extracted filter too.
     - doc/elliptic_lpf.md, section Cost, gives the processor time of ``.ci/run`` before and after this step (9,754 s on four shared cores at commit 9dfa880, 7,338 s on two idle cores at commit 81b1c9b, against 4,800 s), the time by bench and every figure of the ac, tran and startup decks before and after (``benches/cost_table.py``), all equal to their fourth digit. gminfactor 2 is not used, because it took more iterations at slow_cold on the schematic and at slow_cold and slow_hot on the filter with its extracted op-amps, timed at every corner with and without nodesets (section Operating point on the extracted filter, ``benches/op_cost.py``). Nodesets from the schematic's solution solve the extracted filter by Newton in 6 to 10 iterations at tt and the cold corners, and not at the hot corners.
       Not built yet: the offset search, the temperature residuals and the extracted filter, whose costs the table will gain as they are built, and the timed extracted fault run.
   * - DR-26 Figures from the last search run are not at the chosen codes
     - medium
     - With one-sided confirmation the last AC run is usually the rejected neighbour, so the supply current, the headroom minima and the offset would be read one code away.
     - Every search run copies the supply current, the headroom minima, the output common modes and the differential output into the search log, and the deck prints the log's row whose codes equal the chosen ones or fails.
     - benches/trim.ctl keeps each AC run's operating point (keepopinfo) and logs these figures, and benches/ac.sp prints the row at the chosen codes. The tests in ``tests/test_trim.py`` read the figures of a run that is not the last one, and fail a search that returns a code it never ran (the planted patch ``tests/faults/trim_unlogged_code.patch``, applied to a copy). The offset is referred by a tf analysis at the chosen codes, as before.
