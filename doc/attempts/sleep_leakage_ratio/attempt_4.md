# Attempt 4: the drawn cell's own junctions

The array is drawn by layout/array.tcl, and the leakage bench runs on its extraction. Each storage node of the drawn cell is one diffusion shared by the pull-down drain and the access source, 0.19 um2 and 1.93 um together against 0.21 um2 and 2.92 um in the schematic, and each bitline contact is shared by two rows. The pull-down source, however, runs to the side edge for the contact that two cells share, so the drawn line junction is 0.22 um2 and 2.15 um for each pull-down against 0.09 um2 and 0.93 um in the schematic. Magic splits a shared diffusion equally between the devices on it, and its perimeters include the gate edge, as the kit's model (permod 1) expects. The gate is that of attempt 5, drawn as five 1.6/0.18 um fingers in the same width bin (1 to 3 um) with the 0.42/16 um clamp.

Leakage bench of the extracted array at 85 C, from the array's own configuration in the whole CI run of 2026-12-25 on commit 81af044 (`signoff run signoff/sram16x16_array.toml`; the macro's configuration gave the same figures in the same run). The last column is the schematic with the gate of attempt 5 as first chosen (four 2/0.18 um fingers):

| corner | awake pA | asleep pA | line V | replica line V | ratio | schematic ratio |
|---|---|---|---|---|---|---|
| tt | 1883.0 | 703.7 | 0.159 | 0.160 | 2.68 | 2.79 |
| ss_cold | 655.4 | 493.4 | 0.064 | 0.063 | 1.33 | 1.45 |
| ff_hot | 9703.5 | 1715.7 | 0.239 | 0.241 | 5.66 | 5.65 |
| sf_cold | 10274.2 | 1786.6 | 0.219 | 0.223 | 5.75 | 5.74 |
| fs_hot | 460.7 | 396.2 | 0.037 | 0.035 | 1.16 | 1.23 |

The one-row study with the interior cell's extracted diffusions in place of the schematic's (`python3 scripts/row_study.py --switch 1.6/0.18/5 --clamp 0.42/16 --shares --drawn`) gives the shares of the sleeping current and the bound, the awake current over the junctions of the nodes held at VDD:

| corner | switch W/L | clamp W/L | asleep pA | bitline junction % | node at 1 junction % | node at 0 junction % | line junction % | switch channel % | switch junction % | clamp % | pull-up % | pull-down % | access % | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.6/0.18 x5 | 0.42/16.0 | 40.3 | 8.0 | 12.7 | 12.5 | 35.8 | 7.3 | 3.0 | 20.6 | 0.1 | 41.7 | 4.4 | 2.73 | 13.23 |
| ss | 1.6/0.18 x5 | 0.42/16.0 | 27.6 | 11.6 | 18.5 | 15.4 | 44.4 | 2.5 | 3.7 | 3.8 | 0.1 | 25.5 | 6.0 | 1.37 | 4.55 |
| ff | 1.6/0.18 x5 | 0.42/16.0 | 101.6 | 3.2 | 5.0 | 5.0 | 14.4 | 11.3 | 1.2 | 59.9 | 0.0 | 72.9 | 1.9 | 5.61 | 68.50 |
| sf | 1.6/0.18 x5 | 0.42/16.0 | 104.3 | 3.1 | 4.9 | 4.9 | 14.0 | 10.5 | 1.2 | 61.4 | 0.0 | 80.0 | 1.9 | 5.79 | 72.56 |
| fs | 1.6/0.18 x5 | 0.42/16.0 | 22.5 | 14.3 | 22.7 | 14.3 | 41.1 | 2.4 | 3.5 | 1.7 | 0.6 | 10.8 | 9.1 | 1.18 | 3.18 |

The same study with the schematic's diffusions (`python3 scripts/row_study.py --switch 1.6/0.18/5 --clamp 0.42/16 --shares`):

| corner | switch W/L | clamp W/L | asleep pA | bitline junction % | node at 1 junction % | node at 0 junction % | line junction % | switch channel % | switch junction % | clamp % | pull-up % | pull-down % | access % | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.6/0.18 x5 | 0.42/16.0 | 40.1 | 8.3 | 20.6 | 20.4 | 10.3 | 7.6 | 3.0 | 29.7 | 0.1 | 48.9 | 4.4 | 2.81 | 9.72 |
| ss | 1.6/0.18 x5 | 0.42/16.0 | 27.1 | 12.3 | 30.6 | 28.4 | 14.4 | 2.8 | 4.2 | 7.3 | 0.1 | 31.3 | 6.2 | 1.50 | 3.49 |
| ff | 1.6/0.18 x5 | 0.42/16.0 | 102.4 | 3.2 | 8.1 | 8.1 | 4.1 | 11.3 | 1.2 | 64.1 | 0.0 | 75.9 | 1.9 | 5.59 | 49.35 |
| sf | 1.6/0.18 x5 | 0.42/16.0 | 105.1 | 3.2 | 7.9 | 7.8 | 4.0 | 10.5 | 1.2 | 65.5 | 0.0 | 82.6 | 1.9 | 5.77 | 52.26 |
| fs | 1.6/0.18 x5 | 0.42/16.0 | 23.6 | 14.1 | 35.0 | 27.5 | 13.9 | 2.8 | 4.1 | 2.5 | 0.6 | 18.8 | 8.0 | 1.23 | 2.51 |

The drawn cell raises the bound from 9.7 to 13.2 at tt, 3.5 to 4.6 at ss and 2.5 to 3.2 at fs, because its storage nodes and bitline drains have less junction. It loses as much again on the line. The larger line junction sinks the cells' current before the clamp does, so the line settles at 0.04 V at fs and 0.07 V at ss, and the ratio falls slightly at tt, ss and fs. The row is met at ff_hot and sf_cold only.
