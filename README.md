# Konbrik

Konbrik is a typed Python library of layout primitives for IHP SG13G2. Each cell is one frozen dataclass, and the same object writes its SPICE subcircuit, draws its GDS through klayout.db and writes its LEF abstract from the drawn pins and outline. Devices are the kit's own PCells (library SG13_dev), and everything above a device is drawn by Konbrik.

We use it to build the blocks of a zero-IF FSK wake-up receiver. The first block is the receiver's channel filter, a fully differential third-order elliptic low-pass (a Fleischer-Tow biquad and a first-order active-RC stage) with npn13G2-input op-amps, trimmed over corners and signed off after extraction.

## Commands

| Command | What it does |
|---|---|
| `make` | Creates the project's virtual environment .venv with the system's python3 and installs klayout, numpy and pytest into it (and Debian's python3-venv through apt-get where python3 has no ensurepip), builds every layout into build/gds, writes the SPICE and LEF views into cells/ and lef/ and prints a line per cell |
| `make test` | Builds every view afresh into build/, runs the guard-ring check and pytest, and then `signoff run signoff/elliptic_lpf.toml` whole |
| `make draw SEED=N` | Draws 25 random legal sizes over every primitive, builds them into build/draw and prints how many are clean in signoff's DRC, LVS and LEF checks; a score, which `make test` does not run. `ONLY=mos_row_cell` draws from one sampler |
| `make bank-table` | Writes the tables of doc/cmim_bank.md from the bank runs that `make test` leaves in build/signoff/ |
| `make lpf-table RUN=text` | Writes the tables of doc/elliptic_lpf.md from the filter's bench runs that `make test` leaves in build/signoff/, naming the run by the given text |
| `make cost-table BEFORE=folder RUN=text` | Prints the run time by bench of two sign-off runs (the build/signoff/elliptic_lpf folders of an earlier run and of this one) and, for the ac, tran and startup benches, how many runs of each figure are equal to their fourth digit, as the filter note's section Cost gives them |
| `make picture GDS=file CELL=name OUT=file.png` | Renders a cell of a GDS file into a small PNG with a fixed colour per layer (benches/layout_picture.py), as the op-amp note's pictures are made |

Every Python step of the Makefile runs from .venv, whose bin folder leads PATH, so the benches that sign-off starts as python3 run in it too. CI runs `.ci/run`, which runs `make` once with nothing but /usr/sbin, /usr/bin, /sbin and /bin on PATH, so that Debian's own python3 sets up the project, then runs `make test` and prints signoff/pending.

## Tools that must be on the machine

- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, with its KLayout PCells and ngspice models.
- `signoff`, the sign-off command. It runs the kit's DRC and LVS, extracts parasitics and holds every figure of the specification to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- Python 3.11 or newer as python3, with its venv module. The packages klayout, numpy and pytest are installed into .venv by `make`.

## Cells

| Cell | Dataclass | Ports |
|---|---|---|
| guard_ring_p_npn13g2 | `GuardRing(kind="p")` | C B E VSS |
| guard_ring_n_pmos_netb | `GuardRing(kind="n", net="B")` | D G S B |
| hbt_pair_nx1, hbt_pair_nx4 | `HbtPair(emitters=1)`, `HbtPair(emitters=4)` | CA CB BA BB E VSS |
| pmos_mirror_1_1_w2, pmos_mirror_1_4_w2 | `MosMirror(kind="p", w=2.0, ratios=(1, 1))`, `(1, 4)` | D1 D2 G S B |
| nmos_mirror_1_2 | `MosMirror(kind="n", ratios=(1, 2))` | D1 D2 G S B |
| nmos_row_w2_l1_csx2_crx2 | `MosRow(kind="n", w=2.0, devices=(("CS", 2), ("CR", 2)))`, the op-amp's CMFB pair | CSD CSG CSS CRD CRG CRS B |
| pmos_row_w5_l0p5_opx4_onx4 | `MosRow(kind="p", w=5.0, l=0.5, devices=(("OP", 4), ("ON", 4)))`, the op-amp's second-stage pair | OPD OPG OPS OND ONG ONS B |
| rppd_array_w0p5_l4_ra4s_rb4s, rppd_array_w1_l2_ra2p_rb3s | `RppdArray(w=0.5, l=4.0, groups=(("RA", 4, "series"), ("RB", 4, "series")))` and a mixed one | RAA RAB RBA RBB VSS |
| cmim_bank_u6p4_f26, cmim_bank_u2_f4 | `CmimBank(unit=6.4, fixed=26)`, the filter's trim bank, and a small test bank | S O b0 to b4 bb0 to bb4 VDD |
| nmos_mirror_twins, pmos_mirror_twins | `MirrorTwins(kind="n")`, `MirrorTwins(kind="p")` | GL SL D1L D2L GR SR D1R D2R, and VSS (n) or VDD (p) |
| mim_w5_l5 | `Mim(w=5.0, l=5.0)`, a single cap_cmim | T (top plate) B (bottom plate) |
| hbt_opamp1_s10_lift20_rd12_cc360f, hbt_opamp2_s12_lift32_rd8_cc420f_iw1p5, hbt_opamp3_s8_lift10_rz4_rd16_cc420f | `EllipticLpf().opamps()`, the filter's three op-amps (doc/opamp.md) | inp inn outp outn vcm ib en enb VDD VSS |

The channel filter is the block elliptic_lpf (`EllipticLpf()`, doc/elliptic_lpf.md), with ports inp inn outp outn bw0 to bw4 gain0 to gain2 en VDD VSS. It holds the Bias block, the three op-amps (HbtOpamp, doc/opamp.md), six trim banks, four gain banks (GainBank), the trim logic (TrimLogic) and the 0.70 V reference (CmReference). The op-amps are laid out and signed off as cells of their own, and the filter has only its SPICE view so far. Sign-off holds the filter's schematic to the specification with the ac, tran and startup benches. The op-amps have a bench of their own in the filter, `python3 benches/inplace.py`, and sign-off judges their own rows in the same seats on their extracted netlists with benches/seat.py. The Bias block has its own too, `ngspice -b benches/bias_startup.sp`, run after writing build/bias.spice.

Every value that a primitive's dataclass accepts must build a layout that is clean in the kit's DRC and LVS. A value out of range, a bool or a string raises a RuleError that names the field and the rule. The build also writes the twenty regression cells of `catalogue.edges()`, which stand at the edges of the legal sizes, and sign-off lists them with the cells above.

A cell's name holds every field that differs from its default. Net and group names enter it in lower case, as SPICE reads them, and writing two unequal cells under one name raises a ValueError. A length within 1e-9 um of its grid is stored as the grid value, so that float noise (49.830000000001) gives the same cell and the same name as the grid value.

MosMirror takes a bus pitch (`bus`, 0.6 to 3 um) for its source and drain buses below the row, so that a row whose drains carry sensitive nets (the op-amp's outputs in its bias mirror) can keep them apart. Mim is a single cap_cmim with both plates brought down to Metal2 pins at its right edge, its top plate through a TopVia1 beside the bottom plate. Its own TopMetal1 covers the PCell's plate with at least TM1.a on each side, because the PCell's plate is narrower than TM1.a below 1.6 um.

MosRow draws the devices that no other primitive holds. Each named device has its own drain, gate and source ports (the device's name followed by D, G or S), and its fingers are spread about the row's centre as in MosMirror, with dummies on B at both ends. Sources and drains run on Metal2 buses below the row. A row of one device joins its gates with a Metal1 strap, and a row of several devices takes each gate net up on Metal1 to a Metal2 bus of its own above the row. Device names are 1 to 8 capital letters, so that the cell name (`nmos_row_w2_l1_csx2_crx2`) holds each name and finger count in lower case without clashing with another row. A row holds at least two fingers, so a device that the schematic gives as one finger (the op-amp's pull-ups of w=0.5u) must be drawn as two fingers of half its width.

The guard-ring cells are test structures. A ring is signed off around one kit device, whose bulk it ties, because an analog cell without a device cannot be compared in LVS. GuardRing therefore refuses `content=False`.

The other primitives draw their tap rings through `Ring(kind, ring, net)`, which is not a cell. Its `draw_around` raises a ValueError for a box under two contact pitches (0.68 um) on a side. A p+ ring also grows its pSD 0.1 um into the box, and the hole of (width - 0.2) by (height - 0.2) um must meet pSD.l, the kit's least pSD enclosed area of 0.25 um2.

A block places its children as GDS instances through `Canvas.place(child, x, y, mirror)`, which draws each child once per layout and returns its outline and pins in the parent's frame. A mirrored child is flipped about its vertical axis within the same outline. Children keep their own texts, and the parent labels its own ports, because sign-off names nets from the top cell's texts only. Routes join placed pins by name, with Metal2 across and Metal3 along a block on 0.5 um tracks. MirrorTwins holds two copies of one MosMirror (ratios 1:2), the right one mirrored, each on signal nets of its own and both rings on VSS (n) or VDD (p). It is the proof of the hierarchy in DRC and LVS. The guard-ring check follows a ring's Metal1 net through the vias of the flattened layout and names it from the top cell's texts only, so an HbtPair placed in a block passes once the block joins the pair's VSS to a VSS text of its own.

A block with many parts places them in shelves (`konbrik.shelves`). The parts of a shelf stand side by side on one floor, each followed by a channel of Metal3 tracks, one for each of its nets. Every pin goes across on Metal2 to its track, and the tracks rise to Metal2 lanes above the shelf, one lane per net. A net that spans shelves, or that is a port, takes a Metal3 track in a side channel, on the left for the nets that the block names (the op-amp's inp and inn) and on the right for the others, and a port is labelled there. A ring's Metal1 pin goes down to the shelf's floor first, because a wire along the ring would cross the Metal2 that leaves the ring from inside. A shelf may hold one part on the block's axis (the op-amp's HbtPair). The op-amp builds its netlist from the same parts that it places, so the schematic and the layout hold the same rows.

## Repository

| Folder | Contents |
|---|---|
| konbrik/ | the library: cell base, kit access, routing, writers, primitives, blocks (Bias, HbtOpamp, EllipticLpf and its trim cells) and the filter's transfer function and synthesis |
| cells/, lef/ | generated SPICE and LEF views, committed |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest files, with cases/ and faults/, and draw_sizes.py, which `make draw` runs |
| benches/ | ngspice decks and bench scripts: the filter's ac, tran and startup benches with the trim search, input-referred noise and offset and start-up measurements that they include, the trim bank's capacitance, the bias start-up, the op-amps in place and in their sign-off seats, the input common-mode study, and the generators of the notes' tables |
| doc/ | design review, the filter note, the trim bank's characterisation, the bias and op-amp notes and figures |
