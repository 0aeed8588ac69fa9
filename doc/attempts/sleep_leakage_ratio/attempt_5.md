# Attempt 5: less sink on the source line

The switch and clamp were chosen from a map of the off current of nfet_01v8 across the kit's bins. The kit fits the device in 48 bins (nshort_model.1 to .48), with width edges at 0.55, 1, 3, 5 and 7 um and length edges at 0.18, 0.25, 0.5, 1, 2, 4 and 8 um.

## Map

Off current at Vgs = 0 and Vds = 0.2 V, 85 C, in pA per um of width. Each entry is the drawn device (ad = as = 0.29 um times W, pd = ps = 2(W + 0.29) um) with its channel part in parentheses (the same device with no junctions). The L = 0.15 um rows come from `python3 scripts/device_map.py off`, the others from `python3 scripts/device_map.py off --widths 0.42 2 4 8 --lengths 0.15 0.18 0.25 0.5 1 2 4 8 --stack`. Both runs print every step from 0.1 to 0.5 V.

| W/L um | bin (W, L) | device | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 0.42-0.55, 0.15-0.18 | single | 1.15 (0.501) | 0.688 (0.0388) | 3.87 (3.22) | 7.57 (6.92) | 0.706 (0.0561) |
| 0.42/0.18 | 0.42-0.55, 0.18-0.25 | single | 0.772 (0.122) | 0.673 (0.024) | 2.72 (2.07) | 2.16 (1.51) | 0.68 (0.0301) |
| 1/0.15 | 1-3, 0.15-0.18 | single | 1.55 (1.03) | 0.741 (0.223) | 5.57 (5.05) | 4.74 (4.22) | 0.775 (0.257) |
| 2/0.15 | 1-3, 0.15-0.18 | single | 2.61 (2.14) | 1.11 (0.639) | 7.55 (7.08) | 6.67 (6.2) | 1.21 (0.739) |
| 2/0.18 | 1-3, 0.18-0.25 | single | 1.01 (0.536) | 0.647 (0.177) | 2.08 (1.61) | 2.08 (1.61) | 0.65 (0.18) |
| 4/0.15 | 3-5, 0.15-0.18 | single | 3.48 (3.03) | 1.79 (1.34) | 7.62 (7.17) | 7.89 (7.44) | 1.68 (1.23) |
| 6/0.15 | 5-7, 0.15-0.18 | single | 1.55 (1.11) | 1.35 (0.911) | 1.63 (1.19) | 3.34 (2.9) | 0.861 (0.423) |
| 8/0.15 | 7-1010, 0.15-0.18 | single | 0.874 (0.44) | 0.964 (0.529) | 0.706 (0.272) | 1.68 (1.24) | 0.59 (0.156) |
| 8/0.18 | 7-1010, 0.18-0.25 | single | 2.32 (1.89) | 2.02 (1.59) | 2.55 (2.12) | 4.68 (4.25) | 1.27 (0.836) |
| 8/0.5 | 7-1010, 0.5-1 | single | 2.54 (2.11) | 1.85 (1.42) | 3.56 (3.12) | 4.58 (4.15) | 1.5 (1.07) |
| 8/2 | 7-1010, 2-4 | single | 2.31 (1.87) | 1.75 (1.32) | 3.1 (2.66) | 3.91 (3.48) | 1.44 (1.01) |
| 8/8 | 7-1010, 8-20.2 | single | 1.15 (0.712) | 0.937 (0.503) | 1.44 (1.01) | 1.75 (1.31) | 0.82 (0.386) |
| 8/0.15 | 7-1010, 0.15-0.18 | stack of 2 | 0.734 (0.176) | 0.789 (0.226) | 0.633 (0.0967) | 1.11 (0.498) | 0.563 (0.0629) |

The drain junction of a drawn device carries 0.40 pA per um of width at every corner, and it is already saturated at 0.1 V. It is about half or more of the off current of the 8/0.15 um switch at tt, ss and fs, so no choice of bin removes it, and only less drain diffusion on the line does.

The channel part depends on the bin far more than on the geometry inside it. At L = 0.15 um a 4 um device (bin 3 to 5 um) leaks 7 times as much channel current per um as an 8 um device at tt, which is why the 4 um switch of attempt 2 did worse than 8 um. From 7 um up the channel part is flat with width. Longer channels do not help. At W = 8 um every length bin above 0.15 um leaks more than 8/0.15 um, and only 8/8 um comes near it. The exception is the L = 0.18 to 0.25 um bin of the narrow widths. Per um, 2/0.18 um leaks a third of the channel current of 8/0.15 um at ss and about as much at tt and fs, and 0.42/0.18 um less still at tt, ss and fs. A stack of two cuts the channel part by 2.5 to 3 times but leaves the drain junction, and needs twice the width for the same on-resistance, so it was not used.

ngspice bins a device with nf above 1 by its total width (an 8 um nf=2 device gets the model of the 7 um bin), while the extraction of a drawn layout gives one device per finger. Fingers are therefore drawn as repeated devices.

On-resistance at Vgs = 1.62 V and Vds = 50 mV, ss, -40 C (`python3 scripts/device_map.py on --widths 0.42 1 2 4 6 7 8 --lengths 0.15 0.18 0.25 0.5`), in ohm um:

| W/L um | single | stack of 2 |
|---|---|---|
| 0.42/0.15 | 1137 | 2251 |
| 0.42/0.18 | 1259 | 2496 |
| 2/0.15 | 815 | 1610 |
| 2/0.18 | 946 | 1871 |
| 4/0.15 | 799 | 1578 |
| 8/0.15 | 779 | 1538 |
| 8/0.18 | 789 | 1558 |
| 8/0.5 | 1773 | 3517 |

Diode-connected clamp with drawn junctions at 85 C, current in pA at the line voltages the row settles to. The rows come from `python3 scripts/device_map.py clamp --clamps 0.42/0.15 0.42/0.18 0.42/0.5 0.42/1 0.42/2 0.42/4 0.42/8` and `python3 scripts/device_map.py clamp --clamps 0.42/8 0.42/12 0.42/16`, which print every step from 0.05 to 0.5 V.

| W/L um | corner | 0.10 V | 0.15 V | 0.20 V | 0.25 V |
|---|---|---|---|---|---|
| 0.42/0.15 | tt | 1.88 | 6.34 | 22.3 | 79.2 |
| 0.42/0.15 | ff | 9.26 | 33 | 115 | 393 |
| 0.42/0.15 | sf | 23.7 | 87.6 | 315 | 1110 |
| 0.42/0.18 | tt | 0.803 | 2.68 | 10.6 | 44.3 |
| 0.42/0.18 | ff | 8.46 | 31.4 | 115 | 418 |
| 0.42/0.18 | sf | 8.44 | 36.2 | 153 | 634 |
| 0.42/8 | tt | 3.61 | 10.3 | 29.5 | 84.6 |
| 0.42/8 | ff | 5.85 | 17.1 | 49.7 | 143 |
| 0.42/8 | sf | 8.6 | 25 | 71.8 | 203 |
| 0.42/16 | tt | 2.44 | 6.59 | 18.3 | 50.7 |
| 0.42/16 | ff | 3.53 | 9.95 | 28.3 | 79.8 |
| 0.42/16 | sf | 5.49 | 15.3 | 42.7 | 117 |

In the top length bin the clamp current falls about as 1/L. A 0.42/20 um clamp stops ngspice at ss (negative Pclm in nshort_model.41).

## Choice

| device | cell | geometry | reason |
|---|---|---|---|
| MSW1 to MSW4 | sl_gate | four 2/0.18 um fingers, drains shared in pairs | a third of the channel leakage of 8/0.15 um at ss and as much at tt and fs, half the drain diffusion on the line, and 118 ohm against 97 ohm |
| MCL | sl_gate | 0.42/16 um | a quarter to a seventh of the current of 0.42/0.15 um at 0.2 V at ff and sf, where the clamp carries three quarters of the sleeping current |
| MSW | replica_gate | one 2/0.18 um finger | 4 of 16 read currents at the row switch's current density |
| MCL | replica_gate | 0.42/16 um | as in the row clamp |

A shared drain or inner source is given half its diffusion on each finger (0.29 um2 and 2.29 um), and the two outer sources 0.58 um2 and 4.58 um. The 2/0.18 um fingers leak more channel current than 8/0.15 um at ff and sf, where the clamp sets the line, so they cost little there. In a sweep of the one-row study (`python3 scripts/row_study.py --switch 8/0.15/1 7/0.15/1 6/0.15/1 2/0.18/4 2/0.18/2 2/0.18/1 0.42/0.18/16 --clamp 0.42/0.15 0.42/0.18 0.42/1 0.42/4 0.42/8`), sixteen 0.42/0.18 um fingers came within 0.06 of the chosen switch at every corner, with a third more on-resistance. Two 2/0.18 um fingers gained 0.02 to 0.10 with the chosen clamp (`python3 scripts/row_study.py --switch 2/0.18/4 2/0.18/2 --clamp 0.42/12 0.42/16`) for twice the on-resistance, and were not taken. A 0.42/0.18 um clamp would sink less at tt but more at ff and sf, the only corners where the ratio can reach 5.

## Results

One-row study of the present gate, each change alone, and the chosen gate (`python3 scripts/row_study.py --switch 8/0.15/1 2/0.18/4 --clamp 0.42/0.15 0.42/16`, schematic):

| corner | pull-up L | switch W/L | clamp W/L | awake pA | pull-up % | pull-down % | access % | junction % | asleep pA | line V | switch % | clamp % | junction % | ratio | cells held |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.65 | 8/0.15 | 0.42/0.15 | 112.8 | 0.0 | 57.0 | 21.6 | 10.3 | 41.4 | 0.171 | 16.3 | 25.9 | 57.8 | 2.73 | yes |
| ss | 0.65 | 8/0.15 | 0.42/0.15 | 40.5 | 0.0 | 53.4 | 5.6 | 28.7 | 29.1 | 0.083 | 21.5 | 1.0 | 77.5 | 1.39 | yes |
| ff | 0.65 | 8/0.15 | 0.42/0.15 | 572.5 | 0.0 | 55.1 | 37.1 | 2.0 | 128.3 | 0.194 | 4.4 | 77.0 | 18.7 | 4.46 | yes |
| sf | 0.65 | 8/0.15 | 0.42/0.15 | 606.4 | 0.0 | 54.8 | 42.5 | 1.9 | 146.4 | 0.159 | 8.5 | 75.2 | 16.3 | 4.14 | yes |
| fs | 0.65 | 8/0.15 | 0.42/0.15 | 29.1 | 0.5 | 31.7 | 10.8 | 39.9 | 24.2 | 0.052 | 13.6 | 1.0 | 85.4 | 1.20 | yes |
| tt | 0.65 | 8/0.15 | 0.42/16.0 | 112.8 | 0.0 | 57.0 | 21.6 | 10.3 | 41.1 | 0.173 | 16.4 | 25.4 | 58.2 | 2.74 | yes |
| ss | 0.65 | 8/0.15 | 0.42/16.0 | 40.5 | 0.0 | 53.4 | 5.6 | 28.7 | 29.6 | 0.078 | 20.7 | 4.0 | 75.3 | 1.37 | yes |
| ff | 0.65 | 8/0.15 | 0.42/16.0 | 572.5 | 0.0 | 55.1 | 37.1 | 2.0 | 100.7 | 0.244 | 5.9 | 70.2 | 23.9 | 5.68 | yes |
| sf | 0.65 | 8/0.15 | 0.42/16.0 | 606.4 | 0.0 | 54.8 | 42.5 | 1.9 | 105.6 | 0.223 | 13.2 | 64.0 | 22.7 | 5.74 | yes |
| fs | 0.65 | 8/0.15 | 0.42/16.0 | 29.1 | 0.5 | 31.7 | 10.8 | 39.9 | 24.3 | 0.051 | 13.4 | 2.0 | 84.6 | 1.20 | yes |
| tt | 0.65 | 2/0.18 x4 | 0.42/0.15 | 112.8 | 0.0 | 57.0 | 21.6 | 10.3 | 40.8 | 0.174 | 12.8 | 28.6 | 58.6 | 2.76 | yes |
| ss | 0.65 | 2/0.18 x4 | 0.42/0.15 | 40.5 | 0.0 | 53.4 | 5.6 | 28.7 | 26.1 | 0.118 | 8.8 | 1.5 | 89.7 | 1.55 | yes |
| ff | 0.65 | 2/0.18 x4 | 0.42/0.15 | 572.5 | 0.0 | 55.1 | 37.1 | 2.0 | 130.1 | 0.191 | 10.6 | 71.0 | 18.4 | 4.40 | yes |
| sf | 0.65 | 2/0.18 x4 | 0.42/0.15 | 606.4 | 0.0 | 54.8 | 42.5 | 1.9 | 146.6 | 0.159 | 8.9 | 74.8 | 16.3 | 4.14 | yes |
| fs | 0.65 | 2/0.18 x4 | 0.42/0.15 | 29.1 | 0.5 | 31.7 | 10.8 | 39.9 | 23.6 | 0.062 | 8.1 | 1.1 | 90.8 | 1.23 | yes |
| tt | 0.65 | 2/0.18 x4 | 0.42/16.0 | 112.8 | 0.0 | 57.0 | 21.6 | 10.3 | 40.5 | 0.177 | 12.9 | 28.0 | 59.1 | 2.79 | yes |
| ss | 0.65 | 2/0.18 x4 | 0.42/16.0 | 40.5 | 0.0 | 53.4 | 5.6 | 28.7 | 27.3 | 0.103 | 8.2 | 6.9 | 84.8 | 1.49 | yes |
| ff | 0.65 | 2/0.18 x4 | 0.42/16.0 | 572.5 | 0.0 | 55.1 | 37.1 | 2.0 | 103.0 | 0.239 | 14.5 | 62.1 | 23.3 | 5.56 | yes |
| sf | 0.65 | 2/0.18 x4 | 0.42/16.0 | 606.4 | 0.0 | 54.8 | 42.5 | 1.9 | 105.7 | 0.222 | 13.7 | 63.6 | 22.7 | 5.74 | yes |
| fs | 0.65 | 2/0.18 x4 | 0.42/16.0 | 29.1 | 0.5 | 31.7 | 10.8 | 39.9 | 23.7 | 0.060 | 7.9 | 2.4 | 89.6 | 1.23 | yes |

The sleeping current of the present and the chosen gate by device and junction, with the bound (the awake current over the junctions of the nodes held at VDD, which stay whatever the line does), from the rows of the present and chosen gate in `python3 scripts/row_study.py --switch 8/0.15/1 2/0.18/4 --clamp 0.42/0.15 0.42/16 --shares`. The junction and switch columns are the currents sunk to VSS, and the last three the channel currents that feed the line and the node at 0.

| corner | switch W/L | clamp W/L | asleep pA | bitline junction % | node at 1 junction % | node at 0 junction % | line junction % | switch channel % | switch junction % | clamp % | pull-up % | pull-down % | access % | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8/0.15 | 0.42/0.15 | 41.4 | 8.0 | 20.0 | 19.7 | 10.0 | 7.9 | 8.4 | 25.9 | 0.1 | 49.9 | 4.4 | 2.73 | 9.72 |
| ss | 8/0.15 | 0.42/0.15 | 29.1 | 11.4 | 28.5 | 24.9 | 12.6 | 11.0 | 10.6 | 1.0 | 0.1 | 35.5 | 5.8 | 1.39 | 3.49 |
| ff | 8/0.15 | 0.42/0.15 | 128.3 | 2.6 | 6.4 | 6.4 | 3.2 | 1.7 | 2.7 | 77.0 | 0.0 | 78.2 | 2.0 | 4.46 | 49.35 |
| sf | 8/0.15 | 0.42/0.15 | 146.4 | 2.3 | 5.7 | 5.5 | 2.8 | 6.2 | 2.4 | 75.2 | 0.0 | 86.0 | 2.7 | 4.14 | 52.26 |
| fs | 8/0.15 | 0.42/0.15 | 24.2 | 13.7 | 34.2 | 24.9 | 12.6 | 3.0 | 10.6 | 1.0 | 0.6 | 20.4 | 8.1 | 1.20 | 2.51 |
| tt | 2/0.18 x4 | 0.42/16.0 | 40.5 | 8.2 | 20.4 | 20.2 | 10.2 | 10.1 | 2.9 | 28.0 | 0.1 | 49.2 | 4.4 | 2.79 | 9.72 |
| ss | 2/0.18 x4 | 0.42/16.0 | 27.3 | 12.2 | 30.4 | 28.1 | 14.2 | 4.2 | 4.0 | 6.9 | 0.1 | 31.7 | 6.2 | 1.49 | 3.49 |
| ff | 2/0.18 x4 | 0.42/16.0 | 103.0 | 3.2 | 8.0 | 8.0 | 4.0 | 13.4 | 1.1 | 62.1 | 0.0 | 76.0 | 1.9 | 5.56 | 49.35 |
| sf | 2/0.18 x4 | 0.42/16.0 | 105.7 | 3.1 | 7.8 | 7.8 | 3.9 | 12.6 | 1.1 | 63.6 | 0.0 | 82.7 | 1.9 | 5.74 | 52.26 |
| fs | 2/0.18 x4 | 0.42/16.0 | 23.7 | 14.0 | 34.9 | 27.0 | 13.7 | 4.1 | 3.9 | 2.4 | 0.6 | 19.1 | 8.0 | 1.23 | 2.51 |

The chosen switch sinks 8% of the sleeping row at ss and fs against 21% and 14% for 8/0.15 um, and its junction share falls to about a third. The gain at those corners is small because the junctions of the cells sink 85% to 90% of what is left. The junctions of the node at 0 and of the line are saturated once the line has risen by 0.1 V, so they stay as well. Even with a switch and clamp that sank nothing, the row could reach no more than about 4.7 at tt, 1.7 at ss and 1.4 at fs.

Leakage bench of the whole array with the chosen gate, schematic, at 85 C (`signoff sim signoff/sram16x16.toml leakage --corner CORNER` for each corner):

| corner | awake pA | asleep pA | line V | replica line V | gmin shift % | ratio | row |
|---|---|---|---|---|---|---|---|
| tt | 1916.9 | 686.86 | 0.177 | 0.185 | 0.030 | 2.79 | missed |
| ss_cold | 689.38 | 473.86 | 0.096 | 0.109 | 0.038 | 1.45 | missed |
| ff_hot | 9737.5 | 1723.6 | 0.243 | 0.246 | 0.014 | 5.65 | met |
| sf_cold | 10308 | 1794.3 | 0.222 | 0.228 | 0.011 | 5.74 | met |
| fs_hot | 494.66 | 403.11 | 0.060 | 0.066 | 0.046 | 1.23 | missed |

The longer clamp does not lift the line further when cold. The snm bench at tt (`signoff sim signoff/sram16x16.toml snm --corner tt`) settled it at 0.204 to 0.216 V over its 40 mismatch samples (0.227 V with the old gate in the review runs note), with a hold SNM of 540 mV or more.

The read penalty with the chosen gate is 0.78% at ss_cold (`signoff sim signoff/sram16x16.toml penalty --corner ss_cold`, 2.0615 ns against 2.0456 ns with the lines tied), against 0.70% for the 8/0.15 um switch.

The row is met at ff (5.65) and sf (5.74) and missed at tt (2.79), ss (1.45) and fs (1.23). The stretch row is missed at every corner. The cells' own junctions set the limit at tt, ss and fs, as the analysis above found, so the next step remains the drawn junctions and the bitline level in sleep, not the gate.

The drawn gate has the same switch as five 1.6/0.18 um fingers (8 um), because the row pitch holds no finger wider than 1.6 um, and the replica gate two 1/0.18 um fingers. Both widths lie in the same bin (1 to 3 um at 0.18 to 0.25 um). The one-row study of the drawn switch (`python3 scripts/row_study.py --switch 1.6/0.18/5 --clamp 0.42/16`, schematic diffusions) gave 2.81 at tt, 1.50 at ss, 5.59 at ff, 5.77 at sf and 1.23 at fs, within 0.03 of the four 2/0.18 um fingers. The 16 um clamp is drawn with its channel along the row, which makes the gate column 21 um wide.
