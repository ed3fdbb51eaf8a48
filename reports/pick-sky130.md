# Pick of the SKY130 row decoder

## 1. Design

The picked decoder is shape (6,0) of a 2,048-bit memory with 32-bit words, the drawn array of 64 word lines of 32 bitcells. It has two 3-to-8 predecoders, an n chain of value 1 after each predecoder output and a k chain of value 1.5 after each word-line NAND2. Every nmos is 0.15 um long, the word-line stage pmos 0.25 um and every other pmos 0.18 um. The design file `designs/rowdec6_sky130.tcl` holds these values, and its worst screened figures are compared with the limits of the locked specification in the table below.

| row | screened figure | limit | allowed after the 20% margin | conditions |
|---|---|---|---|---|
| delay | 0.986 ns | 1.5 ns | 1.2 ns | ss, 1.6 V, -40 C |
| rise | 136 ps | 400 ps | 320 ps | ss, 1.6 V, -40 C |
| energy | 0.994 pJ | 3.0 pJ | 2.4 pJ | tt, 1.95 V, 125 C |
| leakage | 1.17 uA | 10 uA | 8 uA | ff, 1.95 V, 125 C |

## 2. Run

The figures come from two runs at commit a7a17f4 on an 8-core machine with nothing else running, from the project's root with `PDK_ROOT=/opt/pdk`. The pick is `bin/hullpath pick --bits 2048 --word 32 --shape 6,0 --kit sky130`, which ran 80 ngspice runs of 16 candidates on 8 workers in 71.4 s and wrote the same design file as the one committed. The length study is `tclsh reports/pick_lengths.tcl build/lengths`, which runs the same screens on copies of the kit file with other channel lengths. The tables below were printed by `tclsh reports/pick_tables.tcl screens build/runs/pick-sky130-2048-32-r6_c0/screens.csv` and `tclsh reports/pick_tables.tcl lengths build/lengths`.

## 3. Screens

Each candidate runs the access path of the sizing tool at five conditions, given in the table below. The conditions are the worst points of the specification's rows. At 1.6 V on SKY130 the cold end is the slower one, and both ends are screened. The pick reads the limits from `signoff/rowdec6_sky130.limits.toml` and stops when a screen falls outside the supplies, temperatures or process corners of its row.

| screen | process | supply | temperature | figures |
|---|---|---|---|---|
| slow_cold | ss | 1.6 V | -40 C | delay, rise |
| slow_hot | ss | 1.6 V | 125 C | delay, rise |
| typical_cold | tt | 1.95 V | -40 C | energy |
| typical_hot | tt | 1.95 V | 125 C | energy |
| fast_hot | ff | 1.95 V | 125 C | leakage |

A candidate passes when the worst of each figure over its screens stays at or under its limit less the margin of the kit file, `pick_margin_pct = 20`. The margin equals the band that the delay_error row allows between the extracted delay and the tool's prediction. The pick is the passing candidate of least energy, and delay breaks a tie.

## 4. Candidates of (6,0)

The screens of all 16 candidates at the kit file's lengths are listed below. The hull column marks the candidates that are not dominated in the screened energy and the screened delay. Four candidates pass every screen. Every candidate with k = 0 or k = 1 misses the rise row, and n = 2 with k of 1 or more misses the energy row. The pick, n = 1 and k = 1.5, lies on the hull.

| n | k | delay ss -40 C (ns) | delay ss 125 C (ns) | rise ss (ps) | energy tt (pJ) | leakage ff (uA) | verdict | hull | pick |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 1.73 | 1.34 | 1732 | 0.685 | 0.378 | fail | yes | no |
| 0 | 1 | 1.33 | 1.1 | 439 | 0.739 | 1.04 | fail | yes | no |
| 0 | 1.5 | 1.28 | 1.06 | 134 | 0.9 | 1.06 | fail | no | no |
| 0 | 2 | 1.38 | 1.18 | 62.3 | 1.6 | 1.59 | fail | no | no |
| 1 | 0 | 1.44 | 1.18 | 1726 | 0.781 | 0.487 | fail | no | no |
| 1 | 1 | 1.04 | 0.941 | 443 | 0.836 | 1.15 | fail | yes | no |
| 1 | 1.5 | 0.986 | 0.898 | 136 | 0.994 | 1.17 | pass | yes | yes |
| 1 | 2 | 1.09 | 1.02 | 63.1 | 1.67 | 1.7 | pass | no | no |
| 1.5 | 0 | 1.4 | 1.15 | 1728 | 1.07 | 0.746 | fail | no | no |
| 1.5 | 1 | 1 | 0.911 | 438 | 1.13 | 1.41 | fail | no | no |
| 1.5 | 1.5 | 0.951 | 0.866 | 137 | 1.29 | 1.43 | pass | yes | no |
| 1.5 | 2 | 1.05 | 0.986 | 62.6 | 1.96 | 1.96 | pass | no | no |
| 2 | 0 | 1.51 | 1.27 | 1729 | 2.36 | 1.5 | fail | no | no |
| 2 | 1 | 1.11 | 1.03 | 437 | 2.41 | 2.16 | fail | no | no |
| 2 | 1.5 | 1.06 | 0.989 | 130 | 2.58 | 2.19 | fail | no | no |
| 2 | 2 | 1.16 | 1.11 | 62.9 | 3.25 | 2.71 | fail | no | no |

## 5. Channel lengths

Six settings of the channel lengths were screened on all 16 candidates, and their outcome is summarised below. The kit file's setting was kept.

| setting | nmos L (um) | word-line pmos L (um) | other pmos L (um) | passing candidates | pick |
|---|---|---|---|---|---|
| minimum | 0.15 | 0.15 | 0.15 | 0 | none |
| short | 0.15 | 0.18 | 0.18 | 6 | r6_c0_n1_k1 |
| kit | 0.15 | 0.25 | 0.18 | 4 | r6_c0_n1_k1.5 |
| long | 0.15 | 0.25 | 0.25 | 0 | none |
| fast_other | 0.15 | 0.25 | 0.15 | 0 | none |
| long_nmos | 0.18 | 0.25 | 0.18 | 4 | r6_c0_n1_k1.5 |

The setting with every device at the minimum leaks 13.8 to 663 uA, and the leakage grows with k, since each idle word line holds the pmos of its k chain off. The settings with every pmos at 0.25 um, or with the other pmos at 0.15 um, leave no candidate that passes, the first on delay and the second on leakage. An nmos of 0.18 um lowers the leakage by 1 to 6% and adds 4 to 8% to the delay at ss, 1.6 V and -40 C, so every nmos stays at 0.15 um.

Two settings remain. With every pmos at 0.18 um, the pick would be n = 1 and k = 1, at 0.950 ns, 1.54 uA and 0.830 pJ. Its rise of 312.5 ps lies 2% under the 320 ps allowed, which leaves nothing for the extracted word line. The design review gives 7.6 uA for the whole decoder with n = 1.5 and k = 1.5 at 0.18 um, where the tool reads 2.99 uA at this setting. The tool's leakage has not yet been compared with a static run of the full decoder, so that gap is open. The kit file's setting, with 0.25 um on the word-line stage pmos, picks n = 1 and k = 1.5 at 0.986 ns, 136 ps and 1.17 uA. It keeps the leakage under the allowed 8 uA even if the tool reads 2.5 times low, and costs 0.034 ns of delay against the same candidate at 0.18 um.

### 5.1 Setting minimum

All devices at the kit minimum of 0.15 um. The screens of each candidate are listed below.

| n | k | delay ss -40 C (ns) | delay ss 125 C (ns) | leakage ff (uA) | verdict | rows missed |
|---|---|---|---|---|---|---|
| 0 | 0 | 1.12 | 0.93 | 13.8 | fail | rise, leakage |
| 0 | 1 | 0.969 | 0.84 | 47.5 | fail | leakage |
| 0 | 1.5 | 0.961 | 0.826 | 149 | fail | leakage |
| 0 | 2 | 1.06 | 0.935 | 542 | fail | leakage |
| 1 | 0 | 0.916 | 0.813 | 21.5 | fail | rise, leakage |
| 1 | 1 | 0.762 | 0.731 | 55.2 | fail | leakage |
| 1 | 1.5 | 0.754 | 0.715 | 156 | fail | leakage |
| 1 | 2 | 0.852 | 0.826 | 550 | fail | leakage |
| 1.5 | 0 | 0.886 | 0.78 | 44.7 | fail | rise, leakage |
| 1.5 | 1 | 0.731 | 0.699 | 78.4 | fail | leakage |
| 1.5 | 1.5 | 0.723 | 0.683 | 180 | fail | leakage |
| 1.5 | 2 | 0.821 | 0.794 | 573 | fail | leakage |
| 2 | 0 | 0.975 | 0.892 | 135 | fail | rise, leakage |
| 2 | 1 | 0.819 | 0.806 | 169 | fail | energy, leakage |
| 2 | 1.5 | 0.81 | 0.791 | 270 | fail | energy, leakage |
| 2 | 2 | 0.908 | 0.901 | 663 | fail | energy, leakage |

### 5.2 Setting short

Every pmos at 0.18 um. The screens of each candidate are listed below.

| n | k | delay ss -40 C (ns) | delay ss 125 C (ns) | leakage ff (uA) | verdict | rows missed |
|---|---|---|---|---|---|---|
| 0 | 0 | 1.47 | 1.15 | 1.02 | fail | delay, rise |
| 0 | 1 | 1.25 | 1.04 | 1.43 | fail | delay |
| 0 | 1.5 | 1.24 | 1.03 | 2.62 | fail | delay |
| 0 | 2 | 1.36 | 1.15 | 5.73 | fail | delay |
| 1 | 0 | 1.18 | 0.999 | 1.13 | fail | rise |
| 1 | 1 | 0.95 | 0.878 | 1.54 | pass |  |
| 1 | 1.5 | 0.952 | 0.868 | 2.73 | pass |  |
| 1 | 2 | 1.07 | 0.994 | 5.84 | pass |  |
| 1.5 | 0 | 1.14 | 0.97 | 1.39 | fail | rise |
| 1.5 | 1 | 0.918 | 0.847 | 1.8 | pass |  |
| 1.5 | 1.5 | 0.917 | 0.836 | 2.99 | pass |  |
| 1.5 | 2 | 1.03 | 0.964 | 6.1 | pass |  |
| 2 | 0 | 1.25 | 1.09 | 2.14 | fail | delay, rise |
| 2 | 1 | 1.03 | 0.97 | 2.55 | fail | energy |
| 2 | 1.5 | 1.03 | 0.959 | 3.74 | fail | energy |
| 2 | 2 | 1.14 | 1.09 | 6.85 | fail | energy |

### 5.3 Setting kit

The kit file's lengths, 0.25 um on the word-line stage pmos and 0.18 um on every other pmos. The screens of each candidate are listed below.

| n | k | delay ss -40 C (ns) | delay ss 125 C (ns) | leakage ff (uA) | verdict | rows missed |
|---|---|---|---|---|---|---|
| 0 | 0 | 1.73 | 1.34 | 0.378 | fail | delay, rise |
| 0 | 1 | 1.33 | 1.1 | 1.04 | fail | delay, rise |
| 0 | 1.5 | 1.28 | 1.06 | 1.06 | fail | delay |
| 0 | 2 | 1.38 | 1.18 | 1.59 | fail | delay |
| 1 | 0 | 1.44 | 1.18 | 0.487 | fail | delay, rise |
| 1 | 1 | 1.04 | 0.941 | 1.15 | fail | rise |
| 1 | 1.5 | 0.986 | 0.898 | 1.17 | pass |  |
| 1 | 2 | 1.09 | 1.02 | 1.7 | pass |  |
| 1.5 | 0 | 1.4 | 1.15 | 0.746 | fail | delay, rise |
| 1.5 | 1 | 1 | 0.911 | 1.41 | fail | rise |
| 1.5 | 1.5 | 0.951 | 0.866 | 1.43 | pass |  |
| 1.5 | 2 | 1.05 | 0.986 | 1.96 | pass |  |
| 2 | 0 | 1.51 | 1.27 | 1.5 | fail | delay, rise |
| 2 | 1 | 1.11 | 1.03 | 2.16 | fail | rise, energy |
| 2 | 1.5 | 1.06 | 0.989 | 2.19 | fail | energy |
| 2 | 2 | 1.16 | 1.11 | 2.71 | fail | energy |

### 5.4 Setting long

Every pmos at 0.25 um. The screens of each candidate are listed below.

| n | k | delay ss -40 C (ns) | delay ss 125 C (ns) | leakage ff (uA) | verdict | rows missed |
|---|---|---|---|---|---|---|
| 0 | 0 | 2.22 | 1.7 | 0.00996 | fail | delay, rise |
| 0 | 1 | 1.87 | 1.5 | 0.0172 | fail | delay, rise |
| 0 | 1.5 | 1.88 | 1.51 | 0.0462 | fail | delay |
| 0 | 2 | 2.04 | 1.67 | 0.158 | fail | delay |
| 1 | 0 | 1.74 | 1.42 | 0.0124 | fail | delay, rise |
| 1 | 1 | 1.39 | 1.22 | 0.0196 | fail | delay, rise |
| 1 | 1.5 | 1.41 | 1.23 | 0.0486 | fail | delay |
| 1 | 2 | 1.55 | 1.4 | 0.16 | fail | delay |
| 1.5 | 0 | 1.71 | 1.4 | 0.021 | fail | delay, rise |
| 1.5 | 1 | 1.35 | 1.19 | 0.0282 | fail | delay, rise |
| 1.5 | 1.5 | 1.37 | 1.21 | 0.0573 | fail | delay |
| 1.5 | 2 | 1.53 | 1.37 | 0.169 | fail | delay |
| 2 | 0 | 1.85 | 1.55 | 0.0562 | fail | delay, rise, energy |
| 2 | 1 | 1.49 | 1.35 | 0.0634 | fail | delay, rise, energy |
| 2 | 1.5 | 1.51 | 1.36 | 0.0924 | fail | delay, energy |
| 2 | 2 | 1.67 | 1.52 | 0.204 | fail | delay, energy |

### 5.5 Setting fast_other

The word-line stage pmos at 0.25 um and every other pmos at the minimum. The screens of each candidate are listed below.

| n | k | delay ss -40 C (ns) | delay ss 125 C (ns) | leakage ff (uA) | verdict | rows missed |
|---|---|---|---|---|---|---|
| 0 | 0 | 1.51 | 1.2 | 5.02 | fail | delay, rise |
| 0 | 1 | 1.09 | 0.932 | 13.9 | fail | rise, leakage |
| 0 | 1.5 | 1.01 | 0.872 | 14.4 | fail | leakage |
| 0 | 2 | 1.09 | 0.968 | 49.8 | fail | leakage |
| 1 | 0 | 1.3 | 1.08 | 12.8 | fail | delay, rise, leakage |
| 1 | 1 | 0.883 | 0.824 | 21.7 | fail | rise, leakage |
| 1 | 1.5 | 0.805 | 0.76 | 22.1 | fail | leakage |
| 1 | 2 | 0.887 | 0.858 | 57.5 | fail | leakage |
| 1.5 | 0 | 1.27 | 1.05 | 35.9 | fail | delay, rise, leakage |
| 1.5 | 1 | 0.851 | 0.792 | 44.9 | fail | rise, leakage |
| 1.5 | 1.5 | 0.773 | 0.728 | 45.3 | fail | leakage |
| 1.5 | 2 | 0.855 | 0.826 | 80.7 | fail | leakage |
| 2 | 0 | 1.36 | 1.15 | 126 | fail | delay, rise, energy, leakage |
| 2 | 1 | 0.941 | 0.9 | 135 | fail | rise, energy, leakage |
| 2 | 1.5 | 0.86 | 0.836 | 136 | fail | energy, leakage |
| 2 | 2 | 0.943 | 0.934 | 171 | fail | energy, leakage |

### 5.6 Setting long_nmos

The kit file's pmos lengths with every nmos at 0.18 um. The screens of each candidate are listed below.

| n | k | delay ss -40 C (ns) | delay ss 125 C (ns) | leakage ff (uA) | verdict | rows missed |
|---|---|---|---|---|---|---|
| 0 | 0 | 1.79 | 1.4 | 0.373 | fail | delay, rise |
| 0 | 1 | 1.39 | 1.17 | 1.03 | fail | delay, rise |
| 0 | 1.5 | 1.35 | 1.13 | 1.04 | fail | delay |
| 0 | 2 | 1.46 | 1.26 | 1.49 | fail | delay |
| 1 | 0 | 1.49 | 1.24 | 0.481 | fail | delay, rise |
| 1 | 1 | 1.09 | 1.02 | 1.14 | fail | rise |
| 1 | 1.5 | 1.05 | 0.981 | 1.14 | pass |  |
| 1 | 2 | 1.17 | 1.12 | 1.6 | pass |  |
| 1.5 | 0 | 1.46 | 1.21 | 0.735 | fail | delay, rise |
| 1.5 | 1 | 1.07 | 0.989 | 1.39 | fail | rise |
| 1.5 | 1.5 | 1.03 | 0.947 | 1.4 | pass |  |
| 1.5 | 2 | 1.14 | 1.08 | 1.85 | pass |  |
| 2 | 0 | 1.57 | 1.35 | 1.46 | fail | delay, rise, energy |
| 2 | 1 | 1.18 | 1.13 | 2.12 | fail | rise, energy |
| 2 | 1.5 | 1.14 | 1.09 | 2.12 | fail | energy |
| 2 | 2 | 1.25 | 1.23 | 2.58 | fail | delay, energy |

## 6. What these figures leave out

The screens run the path netlist of the sizing tool, so the limits of that model apply to every figure here. The wire values are the kit file's hand calculation, without the extracted wiring of the cells, and the access transistors of the word-line load have their drain and source at ground. The glitch row is not screened, because the path netlist does not carry the idle word lines with their k chains. The leakage has no second simulation yet. The pending list holds each of these items until the benches and the full-decoder acceptance run.
