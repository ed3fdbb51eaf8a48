# Bitcell of SKY130: read margin, write trip and leakage

## 1. Design

The SKY130 bitcell is a 6T cell of 3.13 by 2.72 um, drawn by `layout/sky130/array.tcl` from the devices of `kits/sky130.kit` and written apart as `cells/sky130/bitcell.spice`. It is signed off inside `bitcell_tile`, two rows of two cells with their well taps. The devices of each cell are listed below.

| device | count | W (um) | L (um) |
|---|---|---|---|
| access nmos | 2 | 0.42 | 0.15 |
| pulldown nmos | 2 | 0.78 | 0.15 |
| pullup pmos | 2 | 0.42 | 0.18 |

The testbench `benches/sky130/bitcell.tcl` judges the cell as a circuit on the extracted tile and prints the three figures below, each the worst over every cell and every point of section 3.

| figure | unit | meaning |
|---|---|---|
| `read_margin_mv` | mV | least butterfly read noise margin |
| `write_trip_v` | V | least bit-line voltage at which a write flips the cell |
| `cell_leakage_na` | nA | largest current per cell drawn from VDDA in hold |

The first two are held by the rows `read_margin` and `write_trip` of `signoff/rowdec6_sky130.toml`, with the minima of section 6. The leakage is printed for this report and no row holds it, since the specification's leakage row covers the decoder's supply alone.

## 2. Method

Sign-off runs the testbench as a command at its tt corner. The testbench reads the netlist that `signoff extract` writes, and turns the sign-off header of section tt into sections sf and fs by exchanging the includes in which the sections differ, so that no deck loads two model sections. In the SKY130 model file, section sf gives more nmos current and less pmos current than tt, and fs the reverse, although the heading of the file names them the other way round. Section sf is therefore the worst read and fs the worst write.

Each point runs two ngspice decks. The sweep deck holds three tiles on one DC source, swept from VDDA down to ground in 1 mV steps. The read tile is a copy of the extracted tile in which the gates driven by each storage node hang on an input of their own. The sweep drives every input, with both word lines at VWL and every bit line at VDDA, so that one sweep gives both transfer curves of each cell while its access devices load it. The first write tile starts with every Q high and has its bit lines BL on the sweep, which writes a zero. The second starts with every QB high and has BLB on the sweep, which writes a one. Both write tiles have their word lines at VWL and their other bit lines at VDDA.

The hold deck holds two tiles with the word lines at ground and the bit lines at VDDA, one storing ones and one storing zeros, each on its own supply at VDDA. A cell whose state stands under half of VDDA fails the run.

The read margin of a cell is Seevinck's largest square in each lobe of its butterfly, and the smaller lobe is the margin. A lobe that the curves do not open counts as zero, since a cell that cannot hold a state has no margin in it, and the row's minimum then fails it. The write trip is the bit-line voltage at which the node that held the high level first falls to its complement. A write that never trips fails the run. The leakage is each hold supply's current over the four cells.

Every run has one ngspice thread and `ngbehavior=hsa`, and its deck, log and table stay in `$SIGNOFF_DIR/runs/NN_PROCESS_TEMP_VDDA_VWL/`. The testbench writes `points.csv` there, with one row per point. A failed run or a missing figure stops it with one line and a non-zero exit. Sign-off sets `OMP_NUM_THREADS=1` for the command, which `nproc` reads as one core, so under sign-off the 32 runs follow one another.

## 3. Points

The testbench runs 16 points in the order of the table below, each process at each temperature and each supply pair. VDDA is the array supply, which feeds the cells and the bit lines, and VWL the high level of the word line, which the decoder's supply VDD sets.

| runs | process | temperature | VDDA and VWL |
|---|---|---|---|
| 01 to 04 | sf | -40 C | 1.6 and 1.6 V, 1.95 and 1.95 V, 1.6 and 1.95 V, 1.95 and 1.6 V |
| 05 to 08 | sf | 125 C | the same four pairs |
| 09 to 12 | fs | -40 C | the same four pairs |
| 13 to 16 | fs | 125 C | the same four pairs |

## 4. Results

The figures of every point are listed below, each the least over the four cells of the tile.

| run | process | temperature (C) | VDDA (V) | VWL (V) | read, lobe 0 (mV) | read, lobe 1 (mV) | write 0 (V) | write 1 (V) | leakage, 1 held (nA) | leakage, 0 held (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| 01 | sf | -40 | 1.6 | 1.6 | 313.4 | 313.4 | 0.702 | 0.702 | 0.005 | 0.005 |
| 02 | sf | -40 | 1.95 | 1.95 | 377.4 | 377.4 | 0.915 | 0.915 | 0.013 | 0.013 |
| 03 | sf | -40 | 1.6 | 1.95 | 215.9 | 215.9 | 1.045 | 1.045 | 0.005 | 0.005 |
| 04 | sf | -40 | 1.95 | 1.6 | 460.1 | 460.1 | 0.579 | 0.579 | 0.013 | 0.013 |
| 05 | sf | 125 | 1.6 | 1.6 | 281.0 | 281.0 | 0.697 | 0.697 | 0.199 | 0.199 |
| 06 | sf | 125 | 1.95 | 1.95 | 309.6 | 309.6 | 0.896 | 0.896 | 0.254 | 0.254 |
| 07 | sf | 125 | 1.6 | 1.95 | 182.4 | 182.4 | 1.042 | 1.042 | 0.199 | 0.199 |
| 08 | sf | 125 | 1.95 | 1.6 | 399.6 | 399.6 | 0.556 | 0.556 | 0.254 | 0.254 |
| 09 | fs | -40 | 1.6 | 1.6 | 429.8 | 429.8 | 0.420 | 0.420 | 0.006 | 0.006 |
| 10 | fs | -40 | 1.95 | 1.95 | 498.4 | 498.4 | 0.618 | 0.618 | 0.013 | 0.013 |
| 11 | fs | -40 | 1.6 | 1.95 | 313.5 | 313.5 | 0.769 | 0.769 | 0.006 | 0.006 |
| 12 | fs | -40 | 1.95 | 1.6 | 602.7 | 602.7 | 0.274 | 0.274 | 0.013 | 0.013 |
| 13 | fs | 125 | 1.6 | 1.6 | 400.9 | 400.9 | 0.416 | 0.416 | 5.006 | 5.006 |
| 14 | fs | 125 | 1.95 | 1.95 | 439.8 | 439.8 | 0.597 | 0.597 | 6.008 | 6.008 |
| 15 | fs | 125 | 1.6 | 1.95 | 288.6 | 288.6 | 0.769 | 0.769 | 5.006 | 5.006 |
| 16 | fs | 125 | 1.95 | 1.6 | 537.3 | 537.3 | 0.251 | 0.251 | 6.008 | 6.008 |

The split supplies set both worst figures. A word line above the array supply takes a third of the read margin, at run 07 against run 05, and a word line below it gives the least write trip, at run 16. The least read margin is 182.4 mV, the least write trip 0.251 V and the largest leakage 6.008 nA per cell, which is 12.3 uA for the 2,048 cells of the drawn array.

## 5. Sizing

The first drawing had a pulldown of 0.64 um and a pullup length of 0.15 um. Four sizings were drawn in the same 3.13 by 2.72 um box and measured with the testbench, and their worst figures are listed below. Each is clean in Magic's DRC of `bitcell_tile`.

| pulldown W (um) | pullup L (um) | read margin (mV) | write trip (V) | leakage per cell (nA) | rows |
|---|---|---|---|---|---|
| 0.64 | 0.15 | 141.0 | 0.222 | 21.754 | read missed |
| 0.64 | 0.18 | 134.2 | 0.270 | 6.003 | read missed |
| 0.78 | 0.15 | 189.0 | 0.200 | 21.758 | write missed |
| 0.78 | 0.18 | 182.4 | 0.251 | 6.008 | both met |

The read margin of the first drawing fell short at run 07 only, where the word line stands at 1.95 V over an array at 1.6 V. A wider pulldown raises the cell ratio and with it the read margin, and 0.78 um is the widest that keeps the pulldown diffusion 0.34 um below the nwell. It lowers the write trip, which a longer pullup restores, since the access device then fights a weaker pmos. The longer pullup also cuts the array's leakage by a factor of 3.6, from 44.6 uA to 12.3 uA for 2,048 cells at fs, 125 C and 1.95 V. A longer access device was tried too, at 0.17 um with the other two changes, and the cell no longer fits its pitch: the layout script stops because the storage bars do not fit below the pullups. The kit file therefore holds a pulldown of 0.78 um and a pullup length of 0.18 um.

## 6. Mismatch and minima

The spread under local mismatch is measured by `reports/bitcell_mismatch.tcl` on the schematic bitcell, with the mismatch sections of the model file (tt_mm, sf_mm and fs_mm, which set `MC_MM_SWITCH=1`) and `.option seed=N` for seeds 1 to 100. Each seed simulates one open cell for both read lobes and one intact cell for each write, so each spread holds 200 lobes or 200 writes. The script runs at tt, 1.8 V and 27 C, at the worst read point of run 07 and at the worst write point of run 16, and gives the nominal figure of the section without mismatch beside each spread.

The array of 2,048 cells holds 4,096 lobes and 4,096 writes. At 4.57 standard deviations each falls short with a chance of 2.5e-6, so that one array in a hundred holds a failing lobe and one in a hundred a failing write. The figure that a point needs is therefore 4.57 standard deviations of its spread plus the amount by which mismatch lowers the mean. The spreads of the drawn cell are listed below, with the read margin in mV and the write trip in V. The write spreads were measured with both write cells on one swept source, where the first flip drags the second, and read low.

| point | figure | nominal | mean | standard deviation | skew | least sample | depth of the least (sigmas) | drop of the mean | sigmas | needed |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | read margin (mV) | 397 | 396 | 26.5 | -0.02 | 334 | 2.35 | 0.611 | 4.57 | 122 |
| typical | write trip (V) | 0.672 | 0.69 | 0.0453 | -0.22 | 0.527 | 3.6 | 0 | 4.57 | 0.207 |
| read_worst | read margin (mV) | 182 | 182 | 27 | 0 | 118 | 2.38 | 0.464 | 4.57 | 124 |
| read_worst | write trip (V) | 1.04 | 1.04 | 0.0408 | -0.66 | 0.897 | 3.63 | 0 | 4.57 | 0.186 |
| write_worst | read margin (mV) | 537 | 537 | 26.1 | -0.05 | 477 | 2.28 | 0.744 | 4.57 | 120 |
| write_worst | write trip (V) | 0.251 | 0.281 | 0.0413 | 0.16 | 0.174 | 2.6 | 0 | 4.57 | 0.189 |

The spreads of the first drawing, with a pulldown of 0.64 um and a pullup length of 0.15 um, are listed below. Its narrower pulldown gives a wider read spread. The write spreads were measured with both write cells on one swept source, where the first flip drags the second, and read low.

| point | figure | nominal | mean | standard deviation | skew | least sample | depth of the least (sigmas) | drop of the mean | sigmas | needed |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | read margin (mV) | 368 | 368 | 31.9 | -0.02 | 291 | 2.42 | 0.715 | 4.57 | 146 |
| typical | write trip (V) | 0.665 | 0.681 | 0.0462 | -0.4 | 0.511 | 3.7 | 0 | 4.57 | 0.211 |
| read_worst | read margin (mV) | 141 | 140 | 32.2 | 0 | 62.5 | 2.42 | 0.575 | 4.57 | 148 |
| read_worst | write trip (V) | 1.06 | 1.07 | 0.0481 | -0.56 | 0.897 | 3.54 | 0 | 4.57 | 0.22 |
| write_worst | read margin (mV) | 522 | 521 | 30.1 | -0.06 | 450 | 2.37 | 0.944 | 4.57 | 138 |
| write_worst | write trip (V) | 0.222 | 0.252 | 0.0427 | 0.12 | 0.142 | 2.58 | 0 | 4.57 | 0.195 |

Each row's minimum is the largest figure that either drawing needs at any of the three points, rounded up. That is 148 mV for the read margin and 0.220 V for the write trip, both from the first drawing at the worst read point. The drawn cell needs at most 124 mV of read margin, so the read minimum holds a margin over its own read spread, and a redraw with a narrower read spread does not lower it.

The rule takes each spread as normal. The read spreads are close to it, with a skew between -0.06 and 0. The write spreads lean low at tt and at the worst read point, with skews of -0.22 to -0.66 and their least samples up to 3.7 standard deviations under the mean, so the figures they need there may read low. At the worst write point, which sets the least write trip, their skews of 0.12 and 0.16 add no such error.

## 7. Sign-off rows

Both rows hold at tt only, since the testbench runs its own sf and fs points, and a sign-off corner at sf or fs would hold every locked row there too. Their verdicts on the drawn cell are listed below.

| row | figure | minimum | measured | verdict |
|---|---|---|---|---|
| read_margin | `bitcell.read_margin_mv` | 148 mV | 182.4 mV | met |
| write_trip | `bitcell.write_trip_v` | 0.220 V | 0.251 V | met |

## 8. Second simulations

`tests/margin.test` checks the testbench's method on the schematic bitcell at the worst points. Seevinck's noise-source method, with two series DC sources of opposite polarity at the inverter inputs and a bisection of 16 steps in ngspice, gives 182.42 mV in each lobe at sf, 125 C, VDDA 1.6 V and VWL 1.95 V, where the butterfly of the same open netlist gives 182.43 mV. At fs, 125 C, VDDA 1.95 V and VWL 1.6 V, the swept write trip of 0.2507 V agrees with 0.2495 V from a transient in which the bit line falls by about 1 mV per ns. The test allows 5% in both.

## 9. Runs

The figures come from the commands below, run from the project's root with `PDK_ROOT=/opt/pdk` at commit ba8ace7. The sizings of section 5 other than the drawn one, and the first drawing of section 6, were run in clones of that commit, with `pulldown_width_um` and `pullup_length_um` of the kit file and the devices of `cells/sky130/bitcell.spice` set as the tables give. Each of those runs printed its verdicts against the minima of section 6, as the rows column of section 5 gives them.

| command | gave |
|---|---|
| `bash .ci/run` on a fresh clone, whose `make signoff KIT=sky130` ran the testbench | sections 4 and 7, from `points.csv` and the specification table |
| `tclsh reports/bitcell_tables.tcl points POINTS.csv` | the table of section 4 |
| `make layout`, then `signoff sim signoff/rowdec6_sky130.toml bitcell`, in each clone | the other rows of section 5 |
| `tclsh reports/bitcell_mismatch.tcl 100 build/mismatch`, in the project and in the clone of the first drawing | section 6 |
| `tclsh reports/bitcell_tables.tcl spread build/mismatch/summary.csv` | the tables of section 6 |
| `tclsh tests/all.tcl margin`, in a clone without the suite's last line, which removes its run folders | section 8 |
