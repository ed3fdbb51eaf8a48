# Leaf cells and tiles of SKY130

## 1. Design

Every gate of SKY130 is one bitcell high, 2.72 um, with its gates along the row, the nmos in the lower band and the pmos in the upper band. Its input is a metal1 pad on a vertical poly spine at bus level, y = 1.20 to 1.49 um, and its output is a vertical metal1 strap at the right end of its last device pair. A driver joins two gates abutted in x with a metal1 bar at bus level from the output strap to the next gate's input pad. That bar only works when no metal of another net lies at bus level to the right of the output strap.

The NAND2 is drawn by `::draw::nand2` in `layout/sky130/gates.tcl`. Its series nmos are each 0.84 um wide and its pmos 0.84 um, as the kit file's minimum inverter sets them. From left to right the cell holds the tap column, the spine of input A, the A device pair, the spine of input B, the B device pair and the output strap. B's spine stands in the gap between the pairs, which is 0.635 um wide. That gap is the 0.13 um end cap of A's gates, the 0.21 um poly space (poly.2) to B's spine, the spine's half width of 0.085 um and the 0.21 um from the spine to the B diffusion that every spine of the inverters keeps. The series node runs in locali through the same gap, under B's spine.

The earlier NAND2 put B's spine after the B pair, so that B's pad (x = 3.395 to 3.685 um) lay to the right of the output strap (x = 2.93 to 3.21 um). A bar from the output to the next gate then joined B to the output, and that wire was clean in DRC.

The tile `nand2_chain` shows the wiring. Each of its two rows is a NAND2 abutted in x to inv1, inv4 and inv16, which are the gates of a chain of value 1.5, and each output is wired to the next input at bus level. The upper row is the mirror of the lower one and shares its VDD rail. The tile's schematic `cells/sky130/nand2_chain.spice` is written apart from the layout and joins each output to the next gate's input and each B to its own port only. Its word-line stage is the existing inv16, whose pmos has the length of the other stages, so the tile is the start of the word-line driver and not the driver itself.

## 2. Runs

The new figures come from `signoff run signoff/rowdec6_sky130.toml -j 8`, run by `bash .ci/run` on a fresh clone of commit 78849a4 with an empty HOME. The earlier NAND2's figures come from `signoff run signoff/rowdec6_sky130.toml --only pex,drc,lvs -j 6` on a clone of commit 328a02e after `make layout KIT=sky130`. The capacitance of each node is the sum of the coupling capacitors on that node in the netlist that sign-off extracted, `build/signoff/rowdec6_sky130/netlists/CELL.spice`.

## 3. Areas and wiring

The area of each NAND2 view before and after the redraw and the area of the chain tile are given below. The area is sign-off's figure `CELL.area_um2`, and the wiring is its figure `CELL.wiring_fF`, the total extracted capacitance of the cell's wires. As a hand check, the chain tile is 3.57 + 2.095 + 4.615 + 16.625 = 26.905 um wide, the widths of nand2, inv1, inv4 and inv16, and two rows high, which gives 26.905 x 5.44 = 146.36 um2.

| cell | commit | size (um) | area (um2) | devices | wiring (fF) |
|---|---|---|---|---|---|
| nand2 | 328a02e | 3.78 x 2.72 | 10.282 | 4 | 2.942 |
| nand2 | 78849a4 | 3.57 x 2.72 | 9.710 | 4 | 2.903 |
| nand2_stack | 328a02e | 3.78 x 8.16 | 30.845 | 12 | 8.226 |
| nand2_stack | 78849a4 | 3.57 x 8.16 | 29.131 | 12 | 8.136 |
| nand2_chain | 78849a4 | 26.905 x 5.44 | 146.36 | 32 | 40.30 |

The redraw made the NAND2 0.21 um narrower, because B's spine now shares the gap between the pairs instead of standing beside the B pair. The extracted capacitance of each node of the NAND2 is listed below. B's spine now crosses the pmos drain strap, which raised the coupling from B to the output from 0.077 to 0.110 fF. The output node grew by 0.013 fF in all.

| node | 328a02e (fF) | 78849a4 (fF) |
|---|---|---|
| A | 0.503 | 0.511 |
| B | 0.514 | 0.556 |
| Y | 0.848 | 0.862 |
| series node | 0.403 | 0.416 |

In the chain tile, the net from the NAND2's output to inv1's input carries 1.502 fF of wiring, of which 0.862 fF is the NAND2's own output node.

## 4. Checks

The sign-off items of the three views are listed below, as the run at 78849a4 printed them. DRC is the kit's KLayout deck and Magic's full rules, both with zero errors.

| item | drc | lvs | pex |
|---|---|---|---|
| nand2 | pass | 4 devices and 5 ports match | 2.903 fF |
| nand2_stack | pass | 12 devices and 11 ports match | 8.136 fF |
| nand2_chain | pass | 32 devices and 8 ports match | 40.30 fF |

Two faults of the configuration test these views, and the outcome of each is given below. The fault `nand2_input_joined` draws the bar at bus level from the B pad of the lower NAND2 to its output strap, which is the wire that the earlier drawing invited. Magic's DRC passes it with zero errors, and sign-off's LVS of the tile catches it.

| fault | patch | caught by | what sign-off printed |
|---|---|---|---|
| poly_diff_space | `tests/faults/poly_diff_space.patch` | drc of nand2, rule poly.4 | 6 places of poly spacing to diffusion under 0.075 um |
| nand2_input_joined | `tests/faults/nand2_input_joined.patch` | lvs of nand2_chain | 15 nets in the layout against 16 in the schematic, with port B0 joined to the NAND2's output and inv1's input |

The layout tests of `tests/layout.test` require, on the built cells, that no metal1 of another net crosses bus level to the right of the output strap in inv1, inv4, inv16, inv64 and nand2, and that nand2 holds A, B and its output in that order from the left. They also redraw nand2 from a copy of the kit file with 0.6 um and 1.2 um minimum widths, which must be clean in Magic's DRC and keep its output clear.
