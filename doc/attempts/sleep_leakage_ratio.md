# sleep_leakage_ratio

The row requires the array's supply current awake standby over asleep, settled, to be 5 or more at 85 C at every process and supply corner (10 for the stretch row). It is not met.

## Attempt 1: the chosen devices

Pull-up pfet_01v8_hvt 0.42/0.65 um, switch nfet_01v8 10/0.15 um, clamp nfet_01v8 0.42/0.15 um. The leakage bench at tt and 85 C (`signoff sim signoff/sram16x16.toml leakage --corner tt`, schematic) gave 1917 pA awake, 713 pA asleep with the source lines at 0.167 V, a ratio of 2.69. The gmin check moved the sleeping current by 0.03%. The one-row study of the same devices gave 2.73 (tt), 1.39 (ss), 4.46 (ff), 4.14 (sf) and 1.20 (fs).

## Attempt 2: a smaller switch and a long clamp

To let the line rise further, the switch was cut to 4 um and the clamp lengthened to 4 um (`python3 scripts/row_study.py --switch-width 4 --clamp 0.42/4`, schematic). The line moved by less than 20 mV at every corner and the ratio did not improve:

| corner | pull-up L | switch W | clamp W/L | awake pA | pull-up % | pull-down % | access % | junction % | asleep pA | line V | switch % | clamp % | junction % | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.65 | 4.0 | 0.42/4.0 | 112.8 | 0.0 | 57.0 | 21.6 | 10.3 | 47.8 | 0.135 | 25.0 | 25.6 | 49.4 | 2.36 |
| ss | 0.65 | 4.0 | 0.42/4.0 | 40.5 | 0.0 | 53.4 | 5.6 | 28.7 | 29.8 | 0.076 | 18.3 | 7.1 | 74.6 | 1.36 |
| ff | 0.65 | 4.0 | 0.42/4.0 | 572.5 | 0.0 | 55.1 | 37.1 | 2.0 | 128.5 | 0.194 | 23.2 | 58.1 | 18.6 | 4.46 |
| sf | 0.65 | 4.0 | 0.42/4.0 | 606.4 | 0.0 | 54.8 | 42.5 | 1.9 | 132.2 | 0.178 | 22.7 | 59.2 | 18.1 | 4.59 |
| fs | 0.65 | 4.0 | 0.42/4.0 | 29.1 | 0.5 | 31.7 | 10.8 | 39.9 | 24.7 | 0.045 | 15.8 | 3.0 | 81.2 | 1.18 |

## Attempt 3: the weakest gate

Switch 2 um and clamp 0.42/8 um (`python3 scripts/row_study.py --switch-width 2 --clamp 0.42/8`, schematic), a switch far too small for the read current, as a bound on what the gate can do:

| corner | pull-up L | switch W | clamp W/L | awake pA | pull-up % | pull-down % | access % | junction % | asleep pA | line V | switch % | clamp % | junction % | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.65 | 2.0 | 0.42/8.0 | 112.8 | 0.0 | 57.0 | 21.6 | 10.3 | 42.5 | 0.164 | 11.4 | 32.4 | 56.1 | 2.65 |
| ss | 0.65 | 2.0 | 0.42/8.0 | 40.5 | 0.0 | 53.4 | 5.6 | 28.7 | 27.4 | 0.102 | 6.9 | 8.8 | 84.3 | 1.48 |
| ff | 0.65 | 2.0 | 0.42/8.0 | 572.5 | 0.0 | 55.1 | 37.1 | 2.0 | 113.6 | 0.219 | 13.9 | 65.0 | 21.1 | 5.04 |
| sf | 0.65 | 2.0 | 0.42/8.0 | 606.4 | 0.0 | 54.8 | 42.5 | 1.9 | 115.6 | 0.204 | 11.6 | 67.6 | 20.7 | 5.24 |
| fs | 0.65 | 2.0 | 0.42/8.0 | 29.1 | 0.5 | 31.7 | 10.8 | 39.9 | 23.7 | 0.060 | 7.1 | 3.2 | 89.8 | 1.23 |

Only the corners with fast NMOS (ff, sf) reach 5, and only with a switch that fails the read.

## Analysis

Asleep, the NMOS junctions carry 56% to 90% of the row's current at tt, ss and fs (the junction column). Two groups of junctions set this floor. The drains held at VDD (the storage node at 1 and both bitlines' access drains) leak exactly as much asleep as awake. The junctions on the lifted line (the pull-down sources and the node at 0) are reverse biased as soon as the line rises by a few thermal voltages, and their saturation current then sinks the cells' channel current before the clamp does, so the line cannot rise to one threshold. At fs and 85 C the junctions already carry 40% of the awake current, so even a sleeping current made of junctions alone would give a ratio of at most 2.5. At ss the bound is 3.5. No size of switch or clamp moves these bounds. The junction areas and perimeters of the schematic are estimates for a compact mirrored cell, and the drawn array will set them.

The row stays unmet. In the whole CI run of 2026-12-25 on the schematic, the leakage bench gave 4.45 at ff_hot, 2.69 at tt and 1.19 at fs_hot, all at 85 C. Lowering the bitline precharge in sleep, which the specification leaves to later work, removes the bitline junctions and access leakage from the sleeping current and is the step that can move the bound.
