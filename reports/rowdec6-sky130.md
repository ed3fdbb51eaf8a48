# rowdec6 on SKY130

## 1. Design

`rowdec6` is the picked 6-bit row decoder of `designs/rowdec6_sky130.tcl`, with n = 1 and k = 1.5, tiled from the signed-off cells by `layout/sky130/rowdec6.tcl` through `layout/sky130/blocks.tcl`. The script reads the design file and the tool's decode rule, so a changed pick draws another decoder from source. Its schematic `cells/sky130/rowdec6.spice` is typed out by `cells/sky130/rowdec6.tcl` from the same decode rule and is not read back from the layout.

The 64 drivers `wldrv_k1p5` form one column, one bitcell height of 2.72 um per word line, with every odd row mirrored in y so that neighbours share a rail. Word line 0 is at the bottom. Both predecoders `predec3to8_n1` stand above the column's row-63 end, group 0 (a0 to a2) over the column and group 1 (a3 to a5) over group 0, each 0.50 um clear of the cells below it because their rail contacts do not line up. Word line 0 therefore hangs at the far end of every predecode line, as in the sizing tool's path netlist.

Each predecoder's output tracks run straight down over the drivers' chains as the predecode lines, in metal3 at the kit file's width of 0.30 um and spacing of 0.33 um. Left to right they are the eight lines of group 0, a VSS shield, the eight lines of group 1 and a VDD track. On the specification's step from all ones to all zeros line 7 of each group falls while line 0 rises, and the shield keeps the falling line 7 of group 0 from the rising line 0 of group 1. Every other pair of neighbours has at most one line that switches. Driver i takes line i mod 8 of group 0 on input A and line i div 8 of group 1 on input B, as the decode rule gives them. Input B jogs in metal2 at its via height to its line and drops a via2. Input A lies left of B, so its stub is carried up past the end of B's stub and its jog runs above it. Each via2 lands on its jog under the line and not on the driver's stub, so the 0.26 um stubs keep their drawn width. Each line ends just past the via of the lowest driver it serves.

The shield takes a via stack onto every VSS rail of the column and of group 0, and the VDD track onto every VDD rail of the column and of both predecoders. The predecoders' rails reach the two tracks in metal1, and metal1 bridges join the rails on either side of each 0.50 um gap. The two tracks are the block's VDD and VSS ports.

`rowdec6_array` is `rowdec6` beside 64 rows of `row32`, each row mirrored as its driver is, so that the drivers' VSS rails meet the rows' and each word-line pin meets its row's strap. The rows run from the array supply VDDA. Their VDDA rails run on in metal1 past the closing well taps to a metal2 strap one n-well space clear of the rows, since no metal2 inside a row is free of bit lines. The driver's VDD rail and n-well stop 1.27 um before the row, so VDD and VDDA stay apart.

## 2. Ports

The ports of both blocks are listed below in the schematics' order.

| port | rowdec6 | rowdec6_array | layer |
|---|---|---|---|
| a0 to a5 | address inputs | address inputs | metal3, the predecoders' input tracks |
| wl0 to wl63 | word lines | word lines | metal1, at the drivers' right edge |
| BL0, BLB0 to BL31, BLB31 | | bit lines through all 64 rows | metal2 |
| VDD | decoder supply | decoder supply | metal3 |
| VDDA | | array supply | metal2 |
| VSS | ground | ground | metal3 |

## 3. Area

The figures below come from `signoff run signoff/rowdec6_sky130.toml -j 4` at commit 6d3397d, which gives the bounding box as `rowdec6.area_um2`, and from the instance boxes in `build/sky130/mag/rowdec6.mag` of the same build. The predecode lines add no area of their own, since they run over the drivers and, beside group 0, within the bounding box that group 1 sets.

| part | count | area, um2 |
|---|---|---|
| drivers `wldrv_k1p5`, 28.175 x 2.72 um each | 64 | 4,904.7 |
| predecoders `predec3to8_n1`, 29.125 x 21.76 um each | 2 | 1,267.5 |
| predecode lines, shield and VDD track | 18 tracks | 0 |
| bounding box of `rowdec6`, 49.735 x 218.600 um | | 10,872.1 |
| bounding box of `rowdec6_array` | | 34,032.7 |

The stretch row of the specification allows the decoder 2,000 um2, and sign-off prints it as missed. The drivers alone take 2.45 times that. Of the bounding box, 43% holds no cell, mostly the space left of the column below group 0, where group 0 overhangs the column by 21.56 um so that its output tracks lie over the drivers' inputs. The redraw of the drivers in the comb style of the architecture (section 5.1 there) would narrow the column, and the row stays in `signoff/pending` under `hullpath:sky130:area`.

## 4. Checks

Both blocks pass DRC in Magic's full rules and in the kit's KLayout deck, LVS and extraction in the same run. `rowdec6` is extracted with resistance and capacitance, since its benches simulate it, and `rowdec6_array` with capacitance only, since no bench simulates the whole array. The counts are listed below.

| block | devices matched in LVS | ports | wiring capacitance, fF | resistors |
|---|---|---|---|---|
| `rowdec6` | 1,244 | 72 | 2,079 | 13,496 |
| `rowdec6_array` | 13,532 | 137 | 9,651 | 0 |

The suite `tests/blocks.test` reads the built layouts with `tcl/hullpath/blocks.tcl` and fails unless the drivers of `rowdec6` stand edge to edge at one x, every odd one mirrored, as a column of the kit file's 64 rows, unless each word-line pin of `rowdec6_array` covers its row's word-line strap in y with the row meeting it in x, and unless the array holds 64 rows of 32 bitcells. It passed in the CI run of commit 6f5ef51, whose cases require 64 drivers from y = 0 to 174.08 um, one left edge shared by all 64 rows, and 64 rows of 32 bitcells.

The decoder's 1,244 devices are 2 x 110 in the predecoders and 64 x 16 in the drivers. With `row32` on word lines 0 and 63, 192 devices each, the access bench of the architecture (section 6.2 there) will hold 1,628 kit devices, under its budget of 2,000.

## 5. All addresses

`benches/sky130/rowdec6_logic.tcl` drives the extracted `rowdec6` through all 64 addresses as 64 operating points in one ngspice run, at the typical corner of the limits file (tt, 1.8 V, 27 C), with every word line carrying the lumped load of the path netlist, a pi section of 32 bitcell widths with 32 access gates at each end. The address pins sit on ideal DC sources. A run passes only if at every address the addressed line stands at or above 0.9 VDD and every other line at or below 0.1 VDD. `make logic KIT=sky130` runs it in CI.

At an operating point the wires carry leakage only, so the check shorts the extraction's 13,488 wire resistors and leaves out its capacitors before the run. With the resistors kept and ngspice's own solver and gmin, 14 operating points took 15 minutes. With KLU and a gmin of 1e-10 S, 28 of the 64 still went into gmin stepping and the run took 252 s. Shorting keeps every device and every join of the extraction, and a wire that would join two ports fails the check. The run of `tclsh benches/sky130/rowdec6_logic.tcl build/extracted/rowdec6.spice` at commit d8bb8f6 took 30 s on one core and printed the figures below.

| figure | value |
|---|---|
| addresses passed | 64 of 64 |
| lowest addressed line | 1.8 V |
| highest other line | 0.844 nV |

## 6. Predecode lines

The path netlist models each predecode line as 64 bitcell heights, 174.08 um. In the layout, line 0 of group 0 runs 173.67 um from its predecoder's output jog to the via of driver 0, and line 0 of group 1 runs 196.84 um, since group 1 stands one predecoder height and two gaps higher. These lengths are sums of the drawing's constants in `layout/sky130/blocks.tcl` and `layout/sky130/decode.tcl`. The calibration from this layout takes the longer line of group 1 and the lines' coupling into the path model.
