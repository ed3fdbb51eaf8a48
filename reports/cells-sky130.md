# Leaf cells and tiles of SKY130

## 1. Design

Every gate of SKY130 is one bitcell high, 2.72 um, with its gates along the row, the nmos in the lower band and the pmos in the upper band. Its input is a metal1 pad on a vertical poly spine at bus level, y = 1.20 to 1.49 um, and its output is a vertical metal1 strap at the right end of its last device pair. A driver joins two gates abutted in x with a metal1 bar at bus level from the output strap to the next gate's input pad. That bar only works when no metal of another net lies at bus level to the right of the output strap.

The NAND2 is drawn by `::draw::nand2` in `layout/sky130/gates.tcl`. Its series nmos are each 0.84 um wide and its pmos 0.84 um, as the kit file's minimum inverter sets them. From left to right the cell holds the tap column, the spine of input A, the A device pair, the spine of input B, the B device pair and the output strap. B's spine stands in the gap between the pairs, which is 0.635 um wide. That gap is the 0.13 um end cap of A's gates, the 0.21 um poly space (poly.2) to B's spine, the spine's half width of 0.085 um and the 0.21 um from the spine to the B diffusion that every spine of the inverters keeps. The series node runs in locali through the same gap, under B's spine.

The earlier NAND2 put B's spine after the B pair, so that B's pad (x = 3.395 to 3.685 um) lay to the right of the output strap (x = 2.93 to 3.21 um). A bar from the output to the next gate then joined B to the output, and that wire was clean in DRC.

The tile `nand2_chain` shows the wiring. Each of its two rows is a NAND2 abutted in x to inv1, inv4 and inv16, which are the gates of a chain of value 1.5, and each output is wired to the next input at bus level. The upper row is the mirror of the lower one and shares its VDD rail. The tile's schematic `cells/sky130/nand2_chain.spice` is written apart from the layout and joins each output to the next gate's input and each B to its own port only. Its word-line stage is the existing inv16, whose pmos has the length of the other stages, so the tile is the start of the word-line driver and not the driver itself.

The word-line stage of a driver has its pmos at the kit file's word-line length of 0.25 um, against 0.18 um in every other pmos. The cells `inv1_wl`, `inv4_wl`, `inv16_wl` and `inv64_wl` are inv1, inv4, inv16 and inv64 drawn by the same `::draw::inverter` at that length. The predecoder's chains need a 64x inverter at the other length, so `inv64` is drawn at 0.18 um and the driver of k = 2 ends in `inv64_wl`. The schematics of inv64 and the four word-line cells are typed out by `cells/sky130/inverter.tcl`.

The word-line driver `wldrv_kK` is a NAND2 and the k chain of the chain rule, abutted in x and wired output to input at bus level. One script, `layout/sky130/wldrv.tcl`, draws all four, and a make rule passes it the name. The stages of each cell are listed below, left to right. Only the last stage, which drives the word line, has the word-line length.

| cell | k | stages |
|---|---|---|
| `wldrv_k0` | 0 | nand2, inv1_wl |
| `wldrv_k1` | 1 | nand2, inv1, inv1, inv4_wl |
| `wldrv_k1p5` | 1.5 | nand2, inv1, inv4, inv16_wl |
| `wldrv_k2` | 2 | nand2, inv1, inv1, inv4, inv16, inv64_wl |

The driver's VDD rail and n-well end with its last gate, and the cell goes on for the n-well spacing of 1.27 um with only the VSS rail and the word line in it. So a driver abuts the bitcell row on its right, shares VSS with it, and keeps VDD one n-well space from the row's VDDA. The word line leaves the last output strap at y = 1.05 to 1.35 um and drops to the bitcell strap's height, y = 0.975 to 1.205 um, before the right edge. The NAND2's inputs A and B each take a via1 on their pad, grown to 0.32 um in y for the via's metal1 overhang, up to a vertical metal2 stub of 0.26 by 1.26 um. The stubs are the ports that the decoder's tiling script reaches from the predecode lines on metal2 jogs, as `reports/rowdec6-sky130.md` describes, and they stop 0.715 um from the bottom edge and 0.745 um from the top, so that stacked rows stay apart. The ports are A, B, WL, VDD and VSS.

`row32` is one word line of 32 bitcells, the columns mirrored in x by turns, with a well tap before every group of 8 cells and one closing the row, at x = 0, 25.88, 51.76, 77.64 and 103.52 um. The taps and the n-well carry VDDA. One metal1 strap runs from the left edge over the leading tap to the right end at the bitcell strap's height. Each bitcell's poly word line ends inside the cell, and its own strap now stops 0.07 um short of both side edges, so the row's strap alone joins the 32 word-line contacts. The bit lines run through the cell in metal2 and are ports BL0 to BLB31, followed by WL, VDDA and VSS. Its schematic is typed out by `cells/sky130/row32.tcl`.

`driver_row` shows the array's abutment. It holds three rows of the picked driver, `wldrv_k1p5` of `designs/rowdec6_sky130.tcl`, each beside a row32, with the middle row mirrored in y, so that the supply rails and the ground rail are each met from both sides. Its schematic `cells/sky130/driver_row.tcl` and its layout script both read the chain value from the design file.

`predec3to8_nN` is the 3-to-8 predecoder with an n chain of value N, drawn for N = 0, 1, 1.5 and 2 by `layout/sky130/decode.tcl` with the name passed by a make rule. It has eight rows of gates, one per output, stacked as the drivers stack, with every odd row mirrored in y. Each row ends in its output's NAND2 and the n chain, listed below from left to right. Row 2u leads with the upper AND u, a nand2 and an inv1, whose output is wired at bus level into the NAND2 of line 2u and taken up to line 2u+1 by a metal2 bar. Rows 1, 3 and 5 lead with the inv1 input inverters of bits 0, 1 and 2, and row 7 leaves its lead slot empty.

| cell | n | stages of each output row |
|---|---|---|
| `predec3to8_n0` | 0 | nand2, inv1 |
| `predec3to8_n1` | 1 | nand2, inv1, inv1, inv4 |
| `predec3to8_n1p5` | 1.5 | nand2, inv1, inv4, inv16 |
| `predec3to8_n2` | 2 | nand2, inv1, inv1, inv4, inv16, inv64 |

The address lines A0 to A2 and their complements NB0 to NB2 are vertical metal3 tracks in a channel on the left, beside a VSS and a VDD strap of metal3 0.60 um wide that take a via stack onto every rail. A gate input reaches its track on a metal2 jog at one of three heights in its row, so that no two jogs of a row share a height. The eight outputs P0 to P7 leave their rows at bus level to the right, each onto its own metal3 track that runs the cell's full height at the kit file's predecode wire width of 0.30 um and spacing of 0.33 um. The ports are A0, A1, A2, P0 to P7, VDD and VSS. The schematics are typed out by `cells/sky130/predec.tcl` from group 0 of the tool's decode rule.

## 2. Runs

The new figures come from `signoff run signoff/rowdec6_sky130.toml -j 8`, run by `bash .ci/run` on a fresh clone of commit 78849a4 with an empty HOME. The earlier NAND2's figures come from `signoff run signoff/rowdec6_sky130.toml --only pex,drc,lvs -j 6` on a clone of commit 328a02e after `make layout KIT=sky130`. The capacitance of each node is the sum of the coupling capacitors on that node in the netlist that sign-off extracted, `build/signoff/rowdec6_sky130/netlists/CELL.spice`.

The figures of the word-line inverters, drivers, row and tile come from the runs of `bash .ci/run` on a fresh clone of commit 9ca7048 with an empty HOME: sign-off's figures from `signoff run signoff/rowdec6_sky130.toml -j 8` and the driver bench at the corners from `make benches KIT=sky130`. The corner crossings come from `make crossings KIT=sky130`, and the parts of the wiring from `tclsh benches/sky130/wldrv.tcl --parts --only tt --out build/sky130/bench/parts wldrv_k0 wldrv_k1 wldrv_k1p5 wldrv_k2`, both run once outside CI at the same commit.

The predecoders' sign-off figures come from `signoff run signoff/rowdec6_sky130.toml --only drc,lvs,pex -j 6` on commit f6c2d07 after `make layout KIT=sky130`. Their bench figures come from `tclsh benches/sky130/predec.tcl predec3to8_n0 predec3to8_n1 predec3to8_n1p5 predec3to8_n2`, the command that `make benches KIT=sky130` runs, and from the same command with `--crossings`, both on commit 3727258. The parts of the wiring come from the same command with `--parts --only tt` on commit 853af87, whose bench differs from 3727258 only by that option. The logic check comes from `tclsh benches/sky130/predec_logic.tcl predec3to8_n0 predec3to8_n1 predec3to8_n1p5 predec3to8_n2`, the command that `make logic KIT=sky130` runs, on commit 853af87.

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

The new cells are listed below with sign-off's area and wiring and the device count that its LVS matched. As a hand check, wldrv_k1p5 is 3.57 + 2.095 + 4.615 + 16.625 + 1.27 = 28.175 um wide, row32 is 5 x 0.84 + 32 x 3.13 = 104.36 um wide, and driver_row is 28.175 + 104.36 = 132.535 um by 3 x 2.72 = 8.16 um, 1081.49 um2.

| cell | size (um) | area (um2) | devices | wiring (fF) |
|---|---|---|---|---|
| inv1_wl | 2.095 x 2.72 | 5.698 | 2 | 1.547 |
| inv4_wl | 4.615 x 2.72 | 12.553 | 2 | 3.272 |
| inv16_wl | 16.625 x 2.72 | 45.220 | 8 | 14.68 |
| wldrv_k0 | 6.935 x 2.72 | 18.863 | 6 | 4.827 |
| wldrv_k1 | 13.645 x 2.72 | 37.114 | 10 | 9.536 |
| wldrv_k1p5 | 28.175 x 2.72 | 76.636 | 16 | 22.72 |
| wldrv_k2 | 93.425 x 2.72 | 254.12 | 46 | 82.54 |
| row32 | 104.36 x 2.72 | 283.86 | 192 | 125.6 |
| driver_row | 132.535 x 8.16 | 1081.5 | 624 | 425.3 |

The predecoders are listed below with sign-off's area and wiring and the device count that its LVS matched. Every predecoder is eight rows of 2.72 um, 21.76 um high. As a hand check of the width of predec3to8_n0, the channel is the 0.20 um edge, two straps of 0.60 um each followed by 0.33 um, and six tracks at a pitch of 0.63 um, which ends at 5.84 um. The first gate stands 0.30 um past the last track, at 5.81 um, and the lead slot of nand2 and inv1 and the line of nand2 and inv1 are 5.665 um each. The first output track is centred 0.40 + 0.15 um past the row's end at 17.69 um, the eighth at 22.10 um, and the cell ends half a space past its edge at 22.415 um.

| cell | size (um) | area (um2) | devices | wiring (fF) |
|---|---|---|---|---|
| predec3to8_n0 | 22.415 x 21.76 | 487.75 | 78 | 119.6 |
| predec3to8_n1 | 29.125 x 21.76 | 633.76 | 110 | 153.2 |
| predec3to8_n1p5 | 43.655 x 21.76 | 949.93 | 158 | 248.8 |
| predec3to8_n2 | 108.905 x 21.76 | 2369.8 | 398 | 683.4 |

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

The new cells' sign-off items are listed below, as the run at 9ca7048 printed them. Each passed DRC in the kit's KLayout deck and in Magic's full rules with zero errors. The pex column gives the wiring capacitance and the count of wiring resistors, since every new cell is extracted with `parasitics = "rc"`. Each typed-out schematic equals a fresh build, which sign-off's rebuilt check compares.

| item | lvs | pex |
|---|---|---|
| inv1_wl | 2 devices and 4 ports match | 1.547 fF and 11 resistors |
| inv4_wl | 2 devices and 4 ports match | 3.272 fF and 27 resistors |
| inv16_wl | 8 devices and 4 ports match | 14.68 fF and 122 resistors |
| wldrv_k0 | 6 devices and 5 ports match | 4.827 fF and 49 resistors |
| wldrv_k1 | 10 devices and 5 ports match | 9.536 fF and 107 resistors |
| wldrv_k1p5 | 16 devices and 5 ports match | 22.72 fF and 248 resistors |
| wldrv_k2 | 46 devices and 5 ports match | 82.54 fF and 869 resistors |
| row32 | 192 devices and 67 ports match | 125.6 fF and 1274 resistors |
| driver_row | 624 devices and 76 ports match | 425.3 fF and 4252 resistors |

The fault `strap_open` draws row32's strap in two pieces with a 0.14 um gap centred on the boundary between its fourth and fifth bitcells. The cut row is clean in Magic's DRC, and sign-off's LVS fails both row32 and driver_row on it. The outcome of each fault at 9ca7048 is given below. Sign-off names the first item that failed. Under poly_diff_space that is now a tile, because the fault build remakes nand2 alone and the tiles that place it keep their old spacing around the narrower cell. The fault's own rule poly.4 also failed in nand2 and in every cell that places it.

| fault | caught by | what sign-off printed |
|---|---|---|
| poly_diff_space | drc of driver_row, rule nwell.2a, and drc of nand2, rule poly.4 | 3 places of nwell spacing under 1.27 um in driver_row, and 6 places of poly spacing to diffusion under 0.075 um in nand2 |
| nand2_input_joined | lvs of nand2_chain | 15 nets in the layout against 16 in the schematic, with port B0 joined to the NAND2's output and inv1's input |
| strap_open | lvs of driver_row and of row32 | in row32, 132 nets in the layout against 131 in the schematic, and port WL lacking the gates of 56 access nmos |

The layout tests check the new cells' drawing on the built views. For each driver they check the stage cells and their order from the chain rule, that only the last stage's pmos has the word-line length, the cell's width, that the VDD rail and the n-well end 1.27 um before the right edge while VSS reaches it, the word line at the strap's height at the right edge, and the input stubs' clearance from the top and bottom edges. For row32 they check the five taps and their places, that no diffusion lies 15 um or more from a tap column, the single strap, the bitcell's strap ends, the 64 bit-line labels on their columns, and a Magic DRC of row32 over its mirror over row32. For driver_row they check that it places the picked driver and row32 in three rows and that its schematic names the same driver.

The predecoders' sign-off items at f6c2d07 are listed below. Each passed DRC in the kit's KLayout deck and in Magic's full rules with zero errors, and its port order matched the configuration's.

| item | lvs | pex |
|---|---|---|
| predec3to8_n0 | 78 devices and 13 ports match | 119.6 fF and 748 resistors |
| predec3to8_n1 | 110 devices and 13 ports match | 153.2 fF and 1027 resistors |
| predec3to8_n1p5 | 158 devices and 13 ports match | 248.8 fF and 1764 resistors |
| predec3to8_n2 | 398 devices and 13 ports match | 683.4 fF and 5477 resistors |

`benches/sky130/predec_logic.tcl` drives each extracted predecoder through its eight address codes at tt, 1.8 V and 27 C, and fails unless exactly the addressed output stands at or above 0.9 VDD and every other at or below 0.1 VDD. All four cells passed on every code. The lowest asserted output was 1.8 V in every cell, and the highest output that was not asserted was 28 uV, in predec3to8_n2 at code 7.

## 5. Word-line driver bench

`benches/sky130/wldrv.tcl` runs each driver on the word line of the drawn array, lumped as the sizing tool's path netlist lumps it. That load is a pi section of 32 x 3.13 = 100.16 um of metal1 strap, 54.39 ohm and 8.724 fF from the kit file's wire values, with the 32 cells' 64 access nmos split between its two ends. Input B is held at VDD, and A rises in 100 ps at 0.2 ns and falls in 100 ps at 5.2 ns. The bench measures the delay from A at half the supply to the far end of the word line at half the supply, and the word line's 10 to 90% rise, on both edges. It runs three forms of each driver under the same stimulus and load. The first is the netlist that `signoff extract` writes with resistance and capacitance. The second is the committed schematic. The third is the driver's devices as the path netlist models them, with islands merged by `m=` and with no wiring or junctions. The bench fails when a run fails, when the word line does not start low, stand high before A falls and end low, or when a figure of the schematic differs from the model's by more than 1%. In the CI run the schematic and the model agreed to 0.000% on every figure at every point. The test `stage-measures-hand` runs the bench's measures on a 10 kohm and 100 fF line and finds the hand values of 693.6 ps delay, 2197.2 ps rise and 686.8 ps fall delay within 0.2%.

The extracted drivers at the specification's three corners are listed below, each with the model's figure and the extracted figure's excess over it. The corners are tt at 1.8 V and 27 C, ss at 1.6 V and 125 C, and ff at 1.95 V and -40 C.

| cell | corner | delay (ps) | model (ps) | excess | rise (ps) | model (ps) | excess | fall delay (ps) | fall (ps) |
|---|---|---|---|---|---|---|---|---|---|
| wldrv_k0 | tt | 575.6 | 500.0 | 15.1% | 1196.1 | 1089.6 | 9.8% | 420.8 | 459.3 |
| wldrv_k0 | ss | 719.4 | 622.3 | 15.6% | 1466.5 | 1352.4 | 8.4% | 638.7 | 748.5 |
| wldrv_k0 | ff | 453.9 | 391.1 | 16.1% | 957.1 | 856.9 | 11.7% | 307.4 | 331.3 |
| wldrv_k1 | tt | 391.4 | 274.0 | 42.9% | 355.7 | 281.6 | 26.3% | 393.9 | 136.9 |
| wldrv_k1 | ss | 547.0 | 385.4 | 41.9% | 436.1 | 353.5 | 23.4% | 542.9 | 193.6 |
| wldrv_k1 | ff | 299.0 | 207.2 | 44.3% | 297.2 | 229.0 | 29.7% | 296.7 | 106.6 |
| wldrv_k1p5 | tt | 366.8 | 246.7 | 48.7% | 139.8 | 90.6 | 54.3% | 408.0 | 79.9 |
| wldrv_k1p5 | ss | 506.4 | 341.8 | 48.1% | 178.9 | 117.9 | 51.7% | 567.0 | 108.7 |
| wldrv_k1p5 | ff | 277.5 | 184.8 | 50.1% | 113.6 | 72.7 | 56.3% | 308.7 | 63.9 |
| wldrv_k2 | tt | 519.8 | 318.7 | 63.1% | 87.5 | 44.7 | 96.0% | 563.2 | 67.1 |
| wldrv_k2 | ss | 736.7 | 461.3 | 59.7% | 117.3 | 60.9 | 92.6% | 770.9 | 88.9 |
| wldrv_k2 | ff | 390.3 | 235.0 | 66.1% | 69.3 | 34.4 | 101.4% | 425.8 | 54.5 |

The drawn drivers are slower than the tool's model by 8 to 23% at k = 0 and by 22 to 135% at the larger chains, over the four figures and three corners, so the model does not hold the drawn driver to the 20% band that the specification allows the whole decoder. The bench prints a note for each figure whose ratio to the model lies outside 0.667 to 1.5, and the cases `stage-band-wldrv_k1p5` and `stage-band-wldrv_k2` of `tests/stage.test`, which require that band at tt, are listed misses. The parts of the extracted netlist show where the difference comes from. Each form below keeps more of the extraction than the one before it: the bare devices, the devices with their junction areas and perimeters, those with the wiring capacitance and every resistor's nodes joined, and the whole extraction.

| cell | form | delay (ps) | rise (ps) | fall delay (ps) | fall (ps) |
|---|---|---|---|---|---|
| wldrv_k0 | model | 500.0 | 1089.6 | 345.9 | 410.5 |
| wldrv_k0 | bare devices | 500.0 | 1089.6 | 345.9 | 410.5 |
| wldrv_k0 | with junctions | 513.8 | 1099.3 | 364.9 | 415.0 |
| wldrv_k0 | with capacitance | 537.1 | 1114.5 | 393.9 | 422.8 |
| wldrv_k0 | extracted | 575.6 | 1196.1 | 420.8 | 459.3 |
| wldrv_k1 | model | 274.0 | 281.6 | 279.7 | 110.7 |
| wldrv_k1 | bare devices | 274.0 | 281.6 | 279.7 | 110.7 |
| wldrv_k1 | with junctions | 296.6 | 289.9 | 305.8 | 114.6 |
| wldrv_k1 | with capacitance | 348.2 | 301.0 | 364.0 | 123.7 |
| wldrv_k1 | extracted | 391.4 | 355.7 | 393.9 | 136.9 |
| wldrv_k1p5 | model | 246.7 | 90.6 | 269.6 | 47.4 |
| wldrv_k1p5 | bare devices | 246.7 | 90.6 | 269.6 | 47.4 |
| wldrv_k1p5 | with junctions | 268.4 | 99.0 | 296.1 | 51.6 |
| wldrv_k1p5 | with capacitance | 329.4 | 115.3 | 362.9 | 65.6 |
| wldrv_k1p5 | extracted | 366.8 | 139.8 | 408.0 | 79.9 |
| wldrv_k2 | model | 318.7 | 44.7 | 360.2 | 29.3 |
| wldrv_k2 | bare devices | 318.7 | 44.7 | 360.2 | 29.3 |
| wldrv_k2 | with junctions | 350.4 | 52.8 | 395.3 | 33.4 |
| wldrv_k2 | with capacitance | 453.6 | 70.3 | 499.9 | 50.1 |
| wldrv_k2 | extracted | 519.8 | 87.5 | 563.2 | 67.1 |

The bare extracted devices give the model's figures to the digit, so the drawn devices are the model's and the whole difference is parasitic. At k = 1.5 the junctions add 21.7 ps of the 120.1 ps by which the delay exceeds the model, the wiring capacitance 61.0 ps and the wiring resistance 37.4 ps. At k = 2 the rise nearly doubles, and the wiring capacitance and resistance add 34.7 of its 42.8 ps. The path netlist carries none of these parasitics today, and the calibration of its cell parasitics is to add them. Until then the tool's delay of the picked design reads fast, and the access bench of the whole decoder will show by how much.

The rise row of the specification allows 400 ps. At every corner and crossing, the picked k = 1.5 driver's rise stays at or under 200.0 ps, its largest figure coming at ss, -40 C and 1.6 V. The k = 0 driver's rise of 957 to 1855 ps and the k = 1 driver's 436 ps at ss and 526 ps at that crossing would miss the row on the word line alone.

The bench also ran once outside CI at the corner crossings, which are listed below. The supply and temperature crossings are ss at -40 C and 1.6 V and ff at 125 C and 1.6 V. The wire corners scale every resistor and capacitor of the extracted cell and the strap of the load by the kit's own corner spread, 0.847 and 1.153 for resistance from the metal1 sheet resistance of 0.124 ohm/sq moving by 0.019 in `parameters_res_low` and `_high`, and 0.81 and 1.19 for capacitance from `sw_fox_cap` moving by 0.19 in `parameters_cap_low` and `_high`. They run at ss and ff at each corner's own supply and temperature.

| cell | crossing | delay (ps) | model (ps) | rise (ps) | model (ps) | fall delay (ps) | fall (ps) |
|---|---|---|---|---|---|---|---|
| wldrv_k0 | ss, -40 C, 1.6 V | 923.1 | 815.5 | 1855.3 | 1719.6 | 608.5 | 577.1 |
| wldrv_k0 | ff, 125 C, 1.6 V | 580.7 | 505.0 | 1215.9 | 1110.8 | 410.7 | 491.0 |
| wldrv_k0 | ss, low wire | 680.2 | 597.1 | 1396.2 | 1300.7 | 610.5 | 710.4 |
| wldrv_k0 | ss, high wire | 759.1 | 647.5 | 1537.7 | 1404.1 | 667.1 | 787.2 |
| wldrv_k0 | ff, low wire | 428.4 | 375.9 | 908.8 | 826.0 | 293.0 | 312.6 |
| wldrv_k0 | ff, high wire | 480.0 | 406.4 | 1006.4 | 887.9 | 322.2 | 350.5 |
| wldrv_k1 | ss, -40 C, 1.6 V | 598.6 | 418.2 | 525.6 | 430.7 | 613.2 | 161.1 |
| wldrv_k1 | ff, 125 C, 1.6 V | 402.2 | 286.8 | 375.9 | 301.1 | 387.9 | 156.9 |
| wldrv_k1 | ss, low wire | 517.4 | 379.1 | 411.2 | 341.5 | 517.5 | 183.4 |
| wldrv_k1 | ss, high wire | 577.1 | 391.8 | 461.6 | 365.6 | 568.6 | 204.0 |
| wldrv_k1 | ff, low wire | 280.2 | 203.1 | 277.9 | 221.2 | 282.1 | 100.8 |
| wldrv_k1 | ff, high wire | 318.0 | 211.2 | 317.0 | 236.9 | 311.5 | 113.0 |
| wldrv_k1p5 | ss, -40 C, 1.6 V | 553.1 | 368.5 | 200.0 | 130.2 | 635.2 | 99.4 |
| wldrv_k1p5 | ff, 125 C, 1.6 V | 383.7 | 261.7 | 152.0 | 100.8 | 406.5 | 90.4 |
| wldrv_k1p5 | ss, low wire | 480.4 | 339.9 | 167.0 | 115.1 | 538.4 | 100.6 |
| wldrv_k1p5 | ss, high wire | 532.8 | 343.7 | 191.2 | 121.3 | 596.0 | 117.6 |
| wldrv_k1p5 | ff, low wire | 261.4 | 183.7 | 105.2 | 70.6 | 291.6 | 58.9 |
| wldrv_k1p5 | ff, high wire | 293.9 | 186.1 | 122.7 | 74.6 | 326.4 | 69.2 |
| wldrv_k2 | ss, -40 C, 1.6 V | 787.8 | 471.8 | 121.1 | 56.7 | 891.4 | 88.1 |
| wldrv_k2 | ff, 125 C, 1.6 V | 539.9 | 338.5 | 98.0 | 52.6 | 565.3 | 74.1 |
| wldrv_k2 | ss, low wire | 694.0 | 460.5 | 108.6 | 59.8 | 729.2 | 80.2 |
| wldrv_k2 | ss, high wire | 780.2 | 462.1 | 126.4 | 62.0 | 813.4 | 97.5 |
| wldrv_k2 | ff, low wire | 364.1 | 234.4 | 63.3 | 34.3 | 400.6 | 49.5 |
| wldrv_k2 | ff, high wire | 417.1 | 235.5 | 75.0 | 35.6 | 451.5 | 60.5 |

Every driver at ss is slower at -40 C than at 125 C at 1.6 V, 553.1 against 506.4 ps at k = 1.5, which agrees with the plan's choice of -40 C for the mismatch row. Against the low wire corner, the high one adds 10.9% to the k = 1.5 delay at ss and 12.4% at ff, while the model, whose only wire is the load's strap, moves by 1.1 and 1.3%.

## 6. Predecoder bench

`benches/sky130/predec.tcl` runs each predecoder on the load that the sizing tool's path netlist gives one predecoder output in the drawn array. Each output drives its predecode wire, a pi section of 64 x 2.72 = 174.08 um of metal3, 27.33 ohm and 14.92 fF from the kit file's wire values, and the eight word-line NAND2s that read it on input A, four at each end, with their B at VDD. A ramp of 100 ps at 0.2 ns drives A0, A1 and A2 through one 4x inverter each, so that the address steps from all ones to all zeros. The bench measures the delay from A0 at half the supply to the far end of P0 at half the supply and P0's 10 to 90% rise, and the same delay and 90 to 10% fall on P7, which falls at that step. It runs the same three forms as the driver bench, the extracted cell, the committed schematic and the predecoder's devices as the path netlist models them, under one stimulus and load. The bench fails when a run fails, when P0 does not start low and end high, P7 start high and end low and the other six outputs end low, or when a figure of the schematic differs from the model's by more than 1%. In the run at 3727258 the schematic and the model agreed to 0.000% on every figure at every point. The test `predec-measures-hand` runs the bench's measures on two 5 kohm and 100 fF lines and finds the hand values of 347.4 ps delay and 1098.6 ps edge on both within 0.2%.

The extracted predecoders at the specification's three corners are listed below, each with the model's figure and the extracted delay's and rise's excess over it.

| cell | corner | delay (ps) | model (ps) | excess | rise (ps) | model (ps) | excess | fall delay (ps) | model (ps) | fall (ps) | model (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| predec3to8_n0 | tt | 765.0 | 467.1 | 63.8% | 738.6 | 586.6 | 25.9% | 315.5 | 223.0 | 422.5 | 334.9 |
| predec3to8_n0 | ss | 1014.5 | 612.8 | 65.6% | 932.0 | 752.6 | 23.8% | 501.4 | 361.7 | 706.2 | 576.2 |
| predec3to8_n0 | ff | 572.3 | 349.1 | 63.9% | 588.0 | 457.8 | 28.4% | 224.2 | 157.2 | 299.5 | 230.4 |
| predec3to8_n1 | tt | 670.9 | 356.2 | 88.3% | 233.5 | 158.9 | 47.0% | 335.2 | 214.1 | 130.2 | 91.5 |
| predec3to8_n1 | ss | 945.4 | 512.9 | 84.3% | 296.8 | 209.8 | 41.5% | 480.4 | 304.7 | 191.9 | 136.3 |
| predec3to8_n1 | ff | 492.3 | 259.3 | 89.9% | 190.6 | 124.9 | 52.6% | 245.8 | 157.6 | 100.3 | 69.2 |
| predec3to8_n1p5 | tt | 674.6 | 361.8 | 86.5% | 103.2 | 57.3 | 80.3% | 359.6 | 219.4 | 79.1 | 41.2 |
| predec3to8_n1p5 | ss | 939.1 | 510.1 | 84.1% | 135.8 | 78.1 | 73.9% | 518.6 | 321.9 | 108.6 | 58.5 |
| predec3to8_n1p5 | ff | 494.9 | 264.5 | 87.1% | 82.8 | 44.2 | 87.4% | 265.5 | 160.0 | 62.8 | 32.1 |
| predec3to8_n2 | tt | 843.2 | 441.6 | 90.9% | 90.4 | 31.3 | 189.0% | 531.2 | 315.4 | 73.8 | 26.2 |
| predec3to8_n2 | ss | 1186.2 | 639.2 | 85.6% | 116.4 | 44.4 | 162.3% | 741.2 | 444.6 | 96.2 | 35.6 |
| predec3to8_n2 | ff | 621.9 | 321.2 | 93.6% | 75.0 | 24.3 | 208.6% | 397.3 | 232.6 | 60.3 | 20.7 |

The drawn predecoders are slower than the tool's model on every figure, and their delay from A0 to the far end of P0 is 1.64 to 1.94 times the model's over the four cells and three corners. The bench prints a note for each figure whose ratio lies outside 0.667 to 1.5, and the cases `predec-band-predec3to8_n0` to `predec-band-predec3to8_n2` of `tests/predec.test`, which require that band at tt, are listed misses. At n = 1, the picked design's chain, the delay is 670.9 ps at tt against the model's 356.2 ps. The parts of the extracted netlist at tt are listed below in the same forms as the driver's in section 5.

| cell | form | delay (ps) | rise (ps) | fall delay (ps) | fall (ps) |
|---|---|---|---|---|---|
| predec3to8_n0 | model | 467.1 | 586.6 | 223.0 | 334.9 |
| predec3to8_n0 | bare devices | 467.1 | 586.6 | 223.0 | 334.9 |
| predec3to8_n0 | with junctions | 494.4 | 593.4 | 236.0 | 339.0 |
| predec3to8_n0 | with capacitance | 696.7 | 672.3 | 293.9 | 385.4 |
| predec3to8_n0 | extracted | 765.0 | 738.6 | 315.5 | 422.5 |
| predec3to8_n1 | model | 356.2 | 158.9 | 214.1 | 91.5 |
| predec3to8_n1 | bare devices | 356.2 | 158.9 | 214.1 | 91.5 |
| predec3to8_n1 | with junctions | 392.7 | 165.0 | 235.5 | 95.8 |
| predec3to8_n1 | with capacitance | 599.5 | 189.6 | 307.5 | 114.0 |
| predec3to8_n1 | extracted | 670.9 | 233.5 | 335.2 | 130.2 |
| predec3to8_n1p5 | model | 361.8 | 57.3 | 219.4 | 41.2 |
| predec3to8_n1p5 | bare devices | 361.8 | 57.3 | 219.4 | 41.2 |
| predec3to8_n1p5 | with junctions | 397.2 | 63.1 | 240.5 | 45.2 |
| predec3to8_n1p5 | with capacitance | 605.7 | 79.9 | 316.1 | 62.0 |
| predec3to8_n1p5 | extracted | 674.6 | 103.2 | 359.6 | 79.1 |
| predec3to8_n2 | model | 441.6 | 31.3 | 315.4 | 26.2 |
| predec3to8_n2 | bare devices | 441.6 | 31.3 | 315.4 | 26.2 |
| predec3to8_n2 | with junctions | 487.0 | 37.1 | 346.0 | 30.8 |
| predec3to8_n2 | with capacitance | 735.3 | 53.8 | 459.3 | 47.5 |
| predec3to8_n2 | extracted | 843.2 | 90.4 | 531.2 | 73.8 |

The bare extracted devices again give the model's figures to the digit. The junctions add 27 to 45 ps to the delay of the four cells, the wiring capacitance 202 to 248 ps and the wiring resistance 68 to 108 ps. The wiring capacitance is thus the larger part of the difference. It adds about the same delay at every n, so it lies mostly ahead of the n chain, on the nodes that the inv1 input inverters and upper ANDs drive. At n = 2 the edges of P0 and P7 grow most, the rise from 31.3 to 90.4 ps, of which the wiring resistance adds 36.6 ps.

The bench also ran once outside CI at the corner crossings of section 5, which are listed below with the same wire factors applied to the extracted cell and to the predecode wire of the load.

| cell | crossing | delay (ps) | model (ps) | excess | rise (ps) | model (ps) | excess | fall delay (ps) | model (ps) | fall (ps) | model (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| predec3to8_n0 | ss, -40 C, 1.6 V | 1286.1 | 756.7 | 70.0% | 1147.7 | 928.8 | 23.6% | 460.0 | 310.5 | 537.0 | 426.9 |
| predec3to8_n0 | ff, 125 C, 1.6 V | 736.9 | 449.8 | 63.8% | 726.7 | 577.0 | 25.9% | 320.8 | 230.2 | 451.7 | 359.6 |
| predec3to8_n0 | ss, low wire | 909.6 | 582.8 | 56.1% | 835.1 | 690.7 | 20.9% | 453.3 | 336.6 | 634.0 | 529.0 |
| predec3to8_n0 | ss, high wire | 1122.4 | 642.8 | 74.6% | 1030.9 | 814.7 | 26.5% | 550.0 | 386.8 | 779.8 | 623.6 |
| predec3to8_n0 | ff, low wire | 510.6 | 331.4 | 54.1% | 523.8 | 420.2 | 24.7% | 202.4 | 147.1 | 266.9 | 212.0 |
| predec3to8_n0 | ff, high wire | 636.1 | 366.9 | 73.4% | 654.1 | 495.4 | 32.0% | 246.6 | 167.3 | 333.2 | 248.9 |
| predec3to8_n1 | ss, -40 C, 1.6 V | 1121.1 | 564.8 | 98.5% | 336.0 | 236.5 | 42.0% | 533.7 | 329.6 | 150.7 | 106.1 |
| predec3to8_n1 | ff, 125 C, 1.6 V | 665.7 | 363.1 | 83.4% | 245.1 | 169.3 | 44.8% | 337.1 | 219.1 | 153.4 | 110.4 |
| predec3to8_n1 | ss, low wire | 860.6 | 505.1 | 70.4% | 266.4 | 195.7 | 36.1% | 448.0 | 299.0 | 172.7 | 127.0 |
| predec3to8_n1 | ss, high wire | 1032.7 | 520.5 | 98.4% | 328.5 | 224.1 | 46.6% | 513.0 | 310.4 | 210.3 | 145.7 |
| predec3to8_n1 | ff, low wire | 443.5 | 254.5 | 74.3% | 168.3 | 115.7 | 45.4% | 228.3 | 154.5 | 90.0 | 64.9 |
| predec3to8_n1 | ff, high wire | 542.8 | 264.2 | 105.5% | 214.0 | 134.1 | 59.6% | 263.6 | 160.5 | 111.3 | 73.6 |
| predec3to8_n1p5 | ss, -40 C, 1.6 V | 1123.2 | 571.7 | 96.4% | 141.1 | 77.7 | 81.7% | 568.9 | 336.6 | 98.3 | 49.8 |
| predec3to8_n1p5 | ff, 125 C, 1.6 V | 678.9 | 374.1 | 81.5% | 113.2 | 65.5 | 73.0% | 364.9 | 226.7 | 89.0 | 47.9 |
| predec3to8_n1p5 | ss, low wire | 860.4 | 507.6 | 69.5% | 122.9 | 74.5 | 64.8% | 486.0 | 319.6 | 97.7 | 56.0 |
| predec3to8_n1p5 | ss, high wire | 1020.1 | 512.5 | 99.0% | 149.2 | 81.7 | 82.7% | 551.8 | 324.0 | 119.7 | 61.0 |
| predec3to8_n1p5 | ff, low wire | 450.2 | 263.1 | 71.2% | 73.3 | 42.1 | 74.0% | 246.8 | 158.8 | 56.1 | 30.9 |
| predec3to8_n1p5 | ff, high wire | 541.3 | 265.9 | 103.6% | 92.8 | 46.3 | 100.6% | 284.8 | 161.2 | 69.8 | 33.3 |
| predec3to8_n2 | ss, -40 C, 1.6 V | 1380.7 | 687.2 | 100.9% | 115.1 | 36.9 | 211.9% | 846.2 | 493.1 | 95.6 | 33.4 |
| predec3to8_n2 | ff, 125 C, 1.6 V | 851.6 | 460.1 | 85.1% | 100.4 | 38.0 | 164.5% | 540.8 | 326.5 | 80.8 | 29.4 |
| predec3to8_n2 | ss, low wire | 1089.8 | 638.3 | 70.8% | 103.2 | 43.4 | 137.8% | 694.0 | 443.7 | 85.2 | 34.8 |
| predec3to8_n2 | ss, high wire | 1285.5 | 640.2 | 100.8% | 130.5 | 45.3 | 187.8% | 789.3 | 445.5 | 107.7 | 36.4 |
| predec3to8_n2 | ff, low wire | 565.8 | 320.6 | 76.5% | 64.5 | 23.8 | 171.4% | 369.2 | 232.1 | 52.6 | 20.1 |
| predec3to8_n2 | ff, high wire | 680.2 | 321.7 | 111.4% | 86.3 | 24.9 | 246.6% | 426.3 | 233.2 | 68.5 | 21.1 |

Every predecoder at ss is slower at -40 C than at 125 C at 1.6 V, 1121.1 against 945.4 ps at n = 1. Against the low wire corner, the high one adds 20.0% to the n = 1 delay at ss and 22.4% at ff, while the model, whose only wire is the predecode wire of the load, moves by 3.0 and 3.8%.
