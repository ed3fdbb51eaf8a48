# CI time on SKY130

## 1. Run

The times below come from two runs of `bash .ci/run` on fresh clones, each with a copy of the shared folder beside it, an empty HOME and `env -i` leaving only PATH, PDK_ROOT and CI. The machine has 8 cores and 23 GiB. The first run was of commit b555d5b under `taskset -c 0,1`, so that `nproc`, the worker count of the sweep, the pick and both benches, and `signoff run -j` all saw 2 cores, while single-core tests of other work ran on the other six. Its parts took 1,177 s together, which is 19.6 minutes of the 27 minutes that SKY130 may take on two cores. The second was of commit 6f5ef51, which adds only tests of the decoder's schematic script to b555d5b. It used all 8 cores with no other simulation on the machine, and its parts took 741 s together.

## 2. Parts of `.ci/run`

Each part of the CI script took the wall time below, as the script printed it. The decoder `rowdec6` and its array added 5 s to the layout, the extraction of `rowdec6` and the tests of the blocks, their schematic script and the logic check to the test part, one logic run of about 30 s, and the DRC, LVS and extraction of both blocks to sign-off.

| part | command | 8 cores | 2 cores |
|---|---|---|---|
| deps | `make deps` | 0 s | 0 s |
| clean | `make clean` | 0 s | 0 s |
| layout | `make layout KIT=sky130`, 31 cells drawn, each but the bare bitcell checked in Magic, and 17 schematics typed out | 38 s | 35 s |
| parallel | `make parallel KIT=sky130`, the same cells drawn again with eight jobs and compared with the serial build | 11 s | 23 s |
| test | `make test`, inv16, the four drivers, the four predecoders and `rowdec6` extracted, then 1169 tests | 374 s | 529 s |
| memory | `make memory KIT=sky130` | 3 s | 4 s |
| benches | `make benches KIT=sky130`, 36 ngspice runs on the drivers and 36 on the predecoders that the test part extracted | 108 s | 272 s |
| logic | `make logic KIT=sky130`, one ngspice run of the eight address codes on each extracted predecoder and one of the 64 addresses on the extracted `rowdec6` | 68 s | 84 s |
| signoff | `make signoff KIT=sky130` | 139 s | 230 s |

## 3. Simulation runs of the tests

The tests start 158 ngspice runs on the SKY130 models. The 156 of commit b58698d were counted with a wrapper ahead of ngspice on PATH while `tclsh tests/all.tcl` ran on the 8-core clone after its CI run, and split by suite with one such count of `tclsh tests/all.tcl SUITE` for each suite. The suite `tests/rowdec6_logic.test`, added since, was counted alone in the same way at commit 6f5ef51. It runs the decoder's logic check once on the committed schematic and once on a copy with two word lines swapped, and feeds its other cases to a stand-in ngspice or straight to the judge. In `tests/path.test`, nine are the second simulations and candidate runs that the suite starts together, and twelve are a whole sweep of the smallest memory, 256 bits of 32-bit words, at tt and ss. In `tests/pick_run.test`, six screen one candidate at the pick's conditions and at nominal, 80 are the whole pick of shape (6,0) that must give the committed design file again, and two are runs of `hullpath predict`. In `tests/margin.test`, three check the bitcell bench's method against Seevinck's noise sources and a slow write ramp. In `tests/stage.test`, twelve run each driver's three forms at tt on the netlists that `make test` extracts before the suites, and one runs the bench's measures on an RC line. In `tests/predec.test`, twelve run each predecoder's three forms at tt, two run the schematic and the model of n = 1, and one runs the bench's measures on two RC lines. In `tests/predec_logic.test`, four run the logic check on the committed schematics and three on netlists with an unknown gate, two swapped outputs and an output stuck low. Nine runs in `tests/spice.test` check the run module on small decks, among them the reading of paths with and without a space. The pick is the largest part of the test time. The rest of the suite simulates nothing, and the structure tests of every path netlist from r = 3 to 9 take about 5 s.

## 4. Checks of `signoff run`

Sign-off printed the time of each check as listed below. The spec check runs the bitcell bench, whose 32 ngspice runs follow one another because sign-off gives its command one core. The seven rows of the decoder simulate nothing yet, because their benches do not exist, and lock, lef, rebuilt and goals take no measurable time. On two cores the checks overlap, so their times add up to more than the part's.

| check | items | 8 cores | 2 cores |
|---|---|---|---|
| drc | 29 cells | 54 s | 91 s |
| lvs | 58 items | 33 s | 118 s |
| pex | 29 cells, 15 of them with resistance | 34 s | 118 s |
| faults | poly_diff_space, nand2_input_joined, strap_open | 56 s | 111 s |
| spec | 10 rows, the bitcell bench run | 82 s | 92 s |

The two blocks take most of the growth. `rowdec6_array` holds 13,532 devices, and each fault's run checks it again in the LVS or DRC that the fault must fail.

## 5. One ngspice run

`make memory KIT=sky130` runs a 4 ns transient of the extracted inv16 at a 2 ps step, driving the gates of 64 access transistors, with the SKY130 combined models at tt and `ngbehavior=hsa`. In the 8-core run that transient of 9 kit device instances peaked at 79,156 kB of resident memory and took 3.4 s. The largest run of CI is the logic check of `rowdec6`, 1,244 kit devices and 128 access instances at 64 operating points, which peaked at 1,129,552 kB and took 25.0 s in `/usr/bin/time tclsh benches/sky130/rowdec6_logic.tcl build/extracted/rowdec6.spice` at commit 6f5ef51. The sizing tool's largest path netlist, 882 kit devices, peaked at 748 MB, as the sweep report gives.
