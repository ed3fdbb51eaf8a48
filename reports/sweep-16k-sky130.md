# Sweep of the SKY130 row decoder candidates

## 1. Run

The tables below come from two runs of the sizing tool at commit 2e0ccf0, on the 8-core machine while other work ran beside them, from the project's root with `PDK_ROOT=/opt/pdk`. The commands were `bin/hullpath sweep --bits 16384 --word 32 --kit sky130 --jobs 3` and `bin/hullpath sweep --bits 2048 --word 32 --kit sky130 --jobs 3`, each with the default corners tt, ss and ff. The figures of each run are listed below.

| figure | 16,384 bits | 2,048 bits |
|---|---|---|
| shapes (r, c) | (6,3), (7,2), (8,1), (9,0) | (3,3), (4,2), (5,1), (6,0) |
| candidates | 64 | 52 |
| ngspice runs | 256 | 208 |
| workers | 3 | 3 |
| wall time | 745.8 s | 465.5 s |
| rows with an error or too slow | 0 | 0 |
| largest path netlist | 882 kit devices, (9,0) n = 2 k = 2 | 340 kit devices, (6,0) n = 2 k = 2 |

These wall times do not show whether the 16,384-bit sweep meets the 5-minute budget of the architecture. At commit bf758cc, with the predecode wires in metal2, the same two sweeps took 266.6 s and 150.7 s on 8 workers with nothing else running, and the 16,384-bit sweep met the budget then. Neither commit was timed on 2 cores. The peak memory of one run was measured after the runs at bf758cc by running single decks of the 16,384-bit sweep again under GNU time, one at a time. The largest path, (9,0) with n = 2 and k = 2 at ss, peaked at 748 MB and took 11.8 s, and a leakage run of a small path peaked at 273 MB. The kit file therefore sets `run_memory_mb` to 800, which caps the workers at 25 under the 20 GB budget and so does not limit them on this machine. GNU time around the whole 16,384-bit sweep at 2e0ccf0 gave a largest resident set of 747,888 kB for one process, inside that setting.

## 2. Conditions and model

Each candidate runs one transient at tt, ss and ff, at 1.8 V and 27 C, and one static run at ff, 125 C and 1.95 V for the leakage. The transient starts with all address bits high and steps them to all low through 4x address drivers fed by a 100 ps ramp. It runs to the 50 ns cap, and the energy window runs from 100 ps before the step until every node of the path has settled within 1% of VDD. Delay is taken from the first address pin crossing VDD/2 to the far end of word line 0 crossing VDD/2, and the rise is the 10% to 90% time at that end.

The path netlist holds the whole input cone of word line 0, so each predecoder has its own path into the word-line NAND. Word line 0 hangs at the far end of its predecode wires. Every gate of the decoder belongs to one key, which is its stage, kind, size, input values before and after the step, and its load. Each key has one representative on its own supply meter, and its energy is multiplied by the number of gates of that key. Every net of the netlist carries all of its real readers, merged with `m=` on the kit instances, and the tests check the gate width on every node against the whole decoder. The access transistors of the word-line load have their drain and source at ground, which gives the largest gate capacitance.

The transient uses `reltol = 1e-4` with a largest step of 200 ps. With the metal2 predecode wires, on the (6,0) candidate with n = 1.5 and k = 1.5 at ss, the same deck with `reltol = 1e-5` and a largest step of 5 ps gave a delay 0.24% lower, a rise 4.1% lower and an energy 0.15% lower, and took 23.6 s against 5.9 s.

The predecode wires run in metal3 since commit 3093f68. The wire values are the kit file's hand calculation from sheet resistance and substrate capacitance, without coupling to neighbouring wires. They are not yet extracted from drawn wires.

## 3. Results for 16,384 bits

The table below lists every candidate of the 16,384-bit memory. Energy and its non-switching part are per access at tt, and the rise is that of word line 0 at ss. It was typed out from `candidates.csv` by `tclsh reports/sweep_tables.tcl`.

| r | c | n | k | devices | delay tt (ns) | delay ss (ns) | delay ff (ns) | rise ss (ps) | energy tt (pJ) | non-switching tt (pJ) | leakage (uA) | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 6 | 3 | 0 | 0 | 268 | 4.12 | 4.62 | 3.66 | 9618 | 1.52 | 0.0174 | 0.378 | ok |
| 6 | 3 | 0 | 1 | 280 | 1.59 | 1.78 | 1.41 | 2298 | 1.56 | 0.0143 | 1.04 | ok |
| 6 | 3 | 0 | 1.5 | 280 | 1 | 1.15 | 0.869 | 658 | 1.7 | 0.0144 | 1.06 | ok |
| 6 | 3 | 0 | 2 | 292 | 0.935 | 1.09 | 0.801 | 270 | 2.25 | 0.0132 | 1.59 | ok |
| 6 | 3 | 1 | 0 | 292 | 3.98 | 4.45 | 3.55 | 9618 | 1.6 | 0.0172 | 0.487 | ok |
| 6 | 3 | 1 | 1 | 304 | 1.45 | 1.61 | 1.31 | 2300 | 1.64 | 0.0148 | 1.15 | ok |
| 6 | 3 | 1 | 1.5 | 304 | 0.863 | 0.983 | 0.76 | 651 | 1.78 | 0.014 | 1.17 | ok |
| 6 | 3 | 1 | 2 | 316 | 0.798 | 0.924 | 0.692 | 272 | 2.33 | 0.0135 | 1.7 | ok |
| 6 | 3 | 1.5 | 0 | 292 | 3.96 | 4.43 | 3.54 | 9618 | 1.82 | 0.0125 | 0.746 | ok |
| 6 | 3 | 1.5 | 1 | 304 | 1.43 | 1.59 | 1.3 | 2303 | 1.87 | 0.0152 | 1.41 | ok |
| 6 | 3 | 1.5 | 1.5 | 304 | 0.85 | 0.959 | 0.751 | 661 | 2.01 | 0.014 | 1.43 | ok |
| 6 | 3 | 1.5 | 2 | 316 | 0.785 | 0.901 | 0.683 | 269 | 2.55 | 0.0139 | 1.96 | ok |
| 6 | 3 | 2 | 0 | 316 | 4.04 | 4.51 | 3.6 | 9618 | 2.79 | 0.0145 | 1.5 | ok |
| 6 | 3 | 2 | 1 | 328 | 1.51 | 1.68 | 1.36 | 2302 | 2.83 | 0.0164 | 2.16 | ok |
| 6 | 3 | 2 | 1.5 | 328 | 0.924 | 1.05 | 0.815 | 659 | 2.97 | 0.0145 | 2.19 | ok |
| 6 | 3 | 2 | 2 | 340 | 0.859 | 0.99 | 0.748 | 272 | 3.5 | 0.0133 | 2.71 | ok |
| 7 | 2 | 0 | 0 | 506 | 3.35 | 3.87 | 2.9 | 4810 | 1.84 | 0.113 | 0.55 | ok |
| 7 | 2 | 0 | 1 | 518 | 2.12 | 2.5 | 1.79 | 1149 | 1.87 | 0.101 | 1.87 | ok |
| 7 | 2 | 0 | 1.5 | 518 | 1.86 | 2.22 | 1.55 | 321 | 2.01 | 0.102 | 1.92 | ok |
| 7 | 2 | 0 | 2 | 530 | 1.87 | 2.24 | 1.55 | 117 | 2.53 | 0.102 | 2.96 | ok |
| 7 | 2 | 1 | 0 | 542 | 2.45 | 2.76 | 2.17 | 4803 | 1.95 | 0.114 | 0.714 | ok |
| 7 | 2 | 1 | 1 | 554 | 1.23 | 1.4 | 1.08 | 1145 | 1.99 | 0.102 | 2.04 | ok |
| 7 | 2 | 1 | 1.5 | 554 | 0.963 | 1.11 | 0.833 | 322 | 2.12 | 0.0916 | 2.09 | ok |
| 7 | 2 | 1 | 2 | 566 | 0.976 | 1.14 | 0.839 | 117 | 2.66 | 0.0892 | 3.12 | ok |
| 7 | 2 | 1.5 | 0 | 542 | 2.24 | 2.51 | 1.99 | 4804 | 2.3 | 0.105 | 1.1 | ok |
| 7 | 2 | 1.5 | 1 | 554 | 1.02 | 1.15 | 0.909 | 1151 | 2.33 | 0.102 | 2.42 | ok |
| 7 | 2 | 1.5 | 1.5 | 554 | 0.76 | 0.869 | 0.662 | 321 | 2.46 | 0.0921 | 2.48 | ok |
| 7 | 2 | 1.5 | 2 | 566 | 0.772 | 0.894 | 0.668 | 117 | 3 | 0.0893 | 3.51 | ok |
| 7 | 2 | 2 | 0 | 578 | 2.28 | 2.56 | 2.02 | 4803 | 3.74 | 0.112 | 2.23 | ok |
| 7 | 2 | 2 | 1 | 590 | 1.07 | 1.21 | 0.943 | 1154 | 3.79 | 0.112 | 3.55 | ok |
| 7 | 2 | 2 | 1.5 | 590 | 0.801 | 0.921 | 0.696 | 321 | 3.91 | 0.0873 | 3.61 | ok |
| 7 | 2 | 2 | 2 | 602 | 0.814 | 0.947 | 0.702 | 117 | 4.44 | 0.0909 | 4.64 | ok |
| 8 | 1 | 0 | 0 | 730 | 2.8 | 3.28 | 2.38 | 2420 | 2.16 | 0.134 | 0.569 | ok |
| 8 | 1 | 0 | 1 | 742 | 2.21 | 2.63 | 1.84 | 587 | 2.2 | 0.131 | 3.21 | ok |
| 8 | 1 | 0 | 1.5 | 742 | 2.11 | 2.53 | 1.76 | 170 | 2.33 | 0.127 | 3.32 | ok |
| 8 | 1 | 0 | 2 | 754 | 2.15 | 2.58 | 1.79 | 67.8 | 2.86 | 0.13 | 5.36 | ok |
| 8 | 1 | 1 | 0 | 770 | 1.7 | 1.93 | 1.48 | 2415 | 2.28 | 0.134 | 0.733 | ok |
| 8 | 1 | 1 | 1 | 782 | 1.13 | 1.3 | 0.978 | 587 | 2.32 | 0.119 | 3.38 | ok |
| 8 | 1 | 1 | 1.5 | 782 | 1.03 | 1.19 | 0.882 | 169 | 2.44 | 0.116 | 3.49 | ok |
| 8 | 1 | 1 | 2 | 794 | 1.08 | 1.26 | 0.922 | 67.2 | 2.96 | 0.115 | 5.52 | ok |
| 8 | 1 | 1.5 | 0 | 770 | 1.42 | 1.61 | 1.25 | 2412 | 2.63 | 0.133 | 1.12 | ok |
| 8 | 1 | 1.5 | 1 | 782 | 0.863 | 0.987 | 0.751 | 579 | 2.67 | 0.12 | 3.77 | ok |
| 8 | 1 | 1.5 | 1.5 | 782 | 0.757 | 0.873 | 0.654 | 167 | 2.79 | 0.112 | 3.88 | ok |
| 8 | 1 | 1.5 | 2 | 794 | 0.809 | 0.938 | 0.695 | 67.6 | 3.31 | 0.11 | 5.91 | ok |
| 8 | 1 | 2 | 0 | 810 | 1.42 | 1.61 | 1.26 | 2410 | 4.09 | 0.131 | 2.25 | ok |
| 8 | 1 | 2 | 1 | 822 | 0.868 | 0.999 | 0.757 | 590 | 4.12 | 0.122 | 4.9 | ok |
| 8 | 1 | 2 | 1.5 | 822 | 0.762 | 0.882 | 0.659 | 169 | 4.25 | 0.113 | 5 | ok |
| 8 | 1 | 2 | 2 | 834 | 0.814 | 0.949 | 0.701 | 68.3 | 4.77 | 0.111 | 7.04 | ok |
| 9 | 0 | 0 | 0 | 786 | 3.18 | 3.75 | 2.71 | 1239 | 3.17 | 0.197 | 0.598 | ok |
| 9 | 0 | 0 | 1 | 798 | 2.91 | 3.46 | 2.45 | 304 | 3.21 | 0.193 | 5.88 | ok |
| 9 | 0 | 0 | 1.5 | 798 | 2.9 | 3.45 | 2.44 | 101 | 3.34 | 0.193 | 6.11 | ok |
| 9 | 0 | 0 | 2 | 810 | 2.96 | 3.52 | 2.48 | 48 | 3.86 | 0.193 | 10.2 | ok |
| 9 | 0 | 1 | 0 | 822 | 1.5 | 1.72 | 1.31 | 1223 | 3.27 | 0.175 | 0.762 | ok |
| 9 | 0 | 1 | 1 | 834 | 1.26 | 1.46 | 1.09 | 307 | 3.3 | 0.168 | 6.05 | ok |
| 9 | 0 | 1 | 1.5 | 834 | 1.24 | 1.43 | 1.07 | 98.2 | 3.43 | 0.173 | 6.27 | ok |
| 9 | 0 | 1 | 2 | 846 | 1.31 | 1.51 | 1.12 | 48.6 | 3.96 | 0.171 | 10.3 | ok |
| 9 | 0 | 1.5 | 0 | 822 | 1.07 | 1.22 | 0.94 | 1220 | 3.63 | 0.173 | 1.15 | ok |
| 9 | 0 | 1.5 | 1 | 834 | 0.842 | 0.971 | 0.729 | 307 | 3.66 | 0.16 | 6.44 | ok |
| 9 | 0 | 1.5 | 1.5 | 834 | 0.816 | 0.94 | 0.706 | 99.1 | 3.77 | 0.154 | 6.66 | ok |
| 9 | 0 | 1.5 | 2 | 846 | 0.886 | 1.03 | 0.764 | 48.1 | 4.29 | 0.154 | 10.7 | ok |
| 9 | 0 | 2 | 0 | 858 | 1.03 | 1.18 | 0.906 | 1218 | 5.11 | 0.175 | 2.28 | ok |
| 9 | 0 | 2 | 1 | 870 | 0.804 | 0.931 | 0.697 | 308 | 5.14 | 0.161 | 7.57 | ok |
| 9 | 0 | 2 | 1.5 | 870 | 0.777 | 0.899 | 0.673 | 99 | 5.26 | 0.153 | 7.79 | ok |
| 9 | 0 | 2 | 2 | 882 | 0.849 | 0.985 | 0.733 | 48.5 | 5.78 | 0.154 | 11.8 | ok |

The non-switching term is 0.4% to 6.2% of the energy per access over this memory, and it grows with r. The least delay at ss is 0.869 ns, and the leakage reaches 11.8 uA for (9,0) with k = 2.

Against the metal2 wires of bf758cc, the delays of (9,0) fell by 7 to 15% with n of 1.5 or 2 and by 3 to 6% with n = 1, and those of (8,1) with n of 1 or more by up to 6%. The energies of (8,1) and (9,0) rose by 1.3 to 3.5%. Every other delay, energy and rise moved by 2% or less, each leakage by under 1%, and the non-switching term by -15 to +14%.

## 4. Results for 2,048 bits

The table below lists every candidate of the 2,048-bit memory, whose shape (6,0) is the drawn decoder's. With r = 3 the predecode lines are the word lines, so that shape has no n chain and only four candidates. The table was typed out in the same way.

| r | c | n | k | devices | delay tt (ns) | delay ss (ns) | delay ff (ns) | rise ss (ps) | energy tt (pJ) | non-switching tt (pJ) | leakage (uA) | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 3 | 3 | 0 | 0 | 86 | 3.75 | 4.17 | 3.35 | 9618 | 1.2 | 0.00514 | 0.104 | ok |
| 3 | 3 | 0 | 1 | 98 | 1.21 | 1.33 | 1.11 | 2303 | 1.24 | 0.0042 | 0.187 | ok |
| 3 | 3 | 0 | 1.5 | 98 | 0.63 | 0.704 | 0.563 | 648 | 1.38 | 0.0042 | 0.187 | ok |
| 3 | 3 | 0 | 2 | 110 | 0.565 | 0.646 | 0.496 | 271 | 1.93 | 0.00379 | 0.277 | ok |
| 4 | 2 | 0 | 0 | 202 | 2.15 | 2.42 | 1.9 | 4804 | 0.797 | 0.013 | 0.353 | ok |
| 4 | 2 | 0 | 1 | 214 | 0.932 | 1.06 | 0.823 | 1151 | 0.838 | 0.0118 | 0.519 | ok |
| 4 | 2 | 0 | 1.5 | 214 | 0.668 | 0.775 | 0.574 | 319 | 0.975 | 0.0112 | 0.523 | ok |
| 4 | 2 | 0 | 2 | 226 | 0.683 | 0.801 | 0.58 | 117 | 1.51 | 0.011 | 0.675 | ok |
| 4 | 2 | 1 | 0 | 226 | 2.13 | 2.39 | 1.89 | 4802 | 0.874 | 0.0151 | 0.462 | ok |
| 4 | 2 | 1 | 1 | 238 | 0.914 | 1.04 | 0.809 | 1153 | 0.917 | 0.0122 | 0.628 | ok |
| 4 | 2 | 1 | 1.5 | 238 | 0.649 | 0.75 | 0.562 | 321 | 1.05 | 0.0117 | 0.632 | ok |
| 4 | 2 | 1 | 2 | 250 | 0.662 | 0.776 | 0.568 | 118 | 1.59 | 0.0112 | 0.784 | ok |
| 4 | 2 | 1.5 | 0 | 226 | 2.16 | 2.42 | 1.92 | 4803 | 1.09 | 0.0187 | 0.722 | ok |
| 4 | 2 | 1.5 | 1 | 238 | 0.947 | 1.07 | 0.84 | 1154 | 1.14 | 0.0126 | 0.888 | ok |
| 4 | 2 | 1.5 | 1.5 | 238 | 0.682 | 0.782 | 0.592 | 319 | 1.27 | 0.0117 | 0.891 | ok |
| 4 | 2 | 1.5 | 2 | 250 | 0.695 | 0.808 | 0.599 | 117 | 1.81 | 0.0113 | 1.04 | ok |
| 4 | 2 | 2 | 0 | 250 | 2.25 | 2.53 | 1.99 | 4804 | 2.05 | 0.00663 | 1.48 | ok |
| 4 | 2 | 2 | 1 | 262 | 1.04 | 1.18 | 0.917 | 1154 | 2.1 | 0.0023 | 1.64 | ok |
| 4 | 2 | 2 | 1.5 | 262 | 0.771 | 0.889 | 0.669 | 319 | 2.23 | 0.0115 | 1.64 | ok |
| 4 | 2 | 2 | 2 | 274 | 0.785 | 0.915 | 0.676 | 117 | 2.76 | 0.0114 | 1.8 | ok |
| 5 | 1 | 0 | 0 | 254 | 1.35 | 1.54 | 1.18 | 2411 | 0.607 | 0.0146 | 0.365 | ok |
| 5 | 1 | 0 | 1 | 266 | 0.789 | 0.922 | 0.679 | 587 | 0.652 | 0.0132 | 0.696 | ok |
| 5 | 1 | 0 | 1.5 | 266 | 0.685 | 0.805 | 0.58 | 168 | 0.779 | 0.0127 | 0.706 | ok |
| 5 | 1 | 0 | 2 | 278 | 0.737 | 0.871 | 0.622 | 67.6 | 1.3 | 0.0127 | 0.984 | ok |
| 5 | 1 | 1 | 0 | 282 | 1.28 | 1.45 | 1.13 | 2407 | 0.687 | 0.0145 | 0.474 | ok |
| 5 | 1 | 1 | 1 | 294 | 0.724 | 0.84 | 0.629 | 580 | 0.73 | 0.0137 | 0.805 | ok |
| 5 | 1 | 1 | 1.5 | 294 | 0.619 | 0.723 | 0.531 | 169 | 0.858 | 0.013 | 0.816 | ok |
| 5 | 1 | 1 | 2 | 306 | 0.671 | 0.79 | 0.573 | 68.3 | 1.38 | 0.0129 | 1.09 | ok |
| 5 | 1 | 1.5 | 0 | 282 | 1.29 | 1.46 | 1.14 | 2412 | 0.909 | 0.0156 | 0.734 | ok |
| 5 | 1 | 1.5 | 1 | 294 | 0.736 | 0.845 | 0.642 | 588 | 0.949 | 0.0145 | 1.06 | ok |
| 5 | 1 | 1.5 | 1.5 | 294 | 0.63 | 0.727 | 0.543 | 169 | 1.08 | 0.0135 | 1.08 | ok |
| 5 | 1 | 1.5 | 2 | 306 | 0.683 | 0.795 | 0.586 | 67.8 | 1.6 | 0.0131 | 1.35 | ok |
| 5 | 1 | 2 | 0 | 310 | 1.37 | 1.56 | 1.21 | 2412 | 1.86 | 0.0147 | 1.49 | ok |
| 5 | 1 | 2 | 1 | 322 | 0.819 | 0.944 | 0.713 | 582 | 1.91 | 0.0133 | 1.82 | ok |
| 5 | 1 | 2 | 1.5 | 322 | 0.713 | 0.827 | 0.614 | 167 | 2.04 | 0.0131 | 1.83 | ok |
| 5 | 1 | 2 | 2 | 334 | 0.765 | 0.895 | 0.657 | 67.5 | 2.56 | 0.0131 | 2.11 | ok |
| 6 | 0 | 0 | 0 | 268 | 1.02 | 1.18 | 0.88 | 1215 | 0.565 | 0.0172 | 0.378 | ok |
| 6 | 0 | 0 | 1 | 280 | 0.795 | 0.937 | 0.671 | 309 | 0.608 | 0.013 | 1.04 | ok |
| 6 | 0 | 0 | 1.5 | 280 | 0.768 | 0.907 | 0.647 | 98.4 | 0.735 | 0.014 | 1.06 | ok |
| 6 | 0 | 0 | 2 | 292 | 0.837 | 0.992 | 0.705 | 48.2 | 1.26 | 0.0138 | 1.59 | ok |
| 6 | 0 | 1 | 0 | 292 | 0.883 | 1.01 | 0.768 | 1220 | 0.645 | 0.0164 | 0.487 | ok |
| 6 | 0 | 1 | 1 | 304 | 0.656 | 0.771 | 0.562 | 307 | 0.688 | 0.0133 | 1.15 | ok |
| 6 | 0 | 1 | 1.5 | 304 | 0.628 | 0.737 | 0.536 | 99.2 | 0.812 | 0.0128 | 1.17 | ok |
| 6 | 0 | 1 | 2 | 316 | 0.701 | 0.824 | 0.597 | 48 | 1.33 | 0.0129 | 1.7 | ok |
| 6 | 0 | 1.5 | 0 | 292 | 0.868 | 0.989 | 0.759 | 1213 | 0.873 | 0.0176 | 0.746 | ok |
| 6 | 0 | 1.5 | 1 | 304 | 0.642 | 0.747 | 0.553 | 308 | 0.913 | 0.0135 | 1.41 | ok |
| 6 | 0 | 1.5 | 1.5 | 304 | 0.615 | 0.714 | 0.528 | 101 | 1.04 | 0.0131 | 1.43 | ok |
| 6 | 0 | 1.5 | 2 | 316 | 0.687 | 0.801 | 0.588 | 48.6 | 1.55 | 0.0131 | 1.96 | ok |
| 6 | 0 | 2 | 0 | 316 | 0.943 | 1.08 | 0.824 | 1221 | 1.84 | 0.0105 | 1.5 | ok |
| 6 | 0 | 2 | 1 | 328 | 0.717 | 0.836 | 0.617 | 308 | 1.87 | 0.0144 | 2.16 | ok |
| 6 | 0 | 2 | 1.5 | 328 | 0.689 | 0.802 | 0.592 | 99 | 1.99 | 0.0131 | 2.19 | ok |
| 6 | 0 | 2 | 2 | 340 | 0.761 | 0.891 | 0.653 | 48.4 | 2.51 | 0.0134 | 2.71 | ok |

Against the metal2 wires of bf758cc, every delay, energy and rise of this memory moved by 2% or less and each leakage by under 1%. The non-switching term, at most 3.0% of the energy here, moved by -80 to +29%. These figures are at the nominal supply and temperature. The specification's rows are held at the low supply and both temperature ends, where the pick screens them, and they are not judged here.
