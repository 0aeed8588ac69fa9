# One-row study

The device choice of the array rests on one row of 16 cells with its source-line gate, solved at its operating point awake (SWON high) and asleep (SWON low, line settled) at the five process corners moved to 85 C. Each off device carries a zero-volt probe, so that the current of the pull-up, pull-down and access device of a cell storing 1 can be read, with the current into the NMOS bodies (junctions) and the currents of the open switch and of the clamp. Supplies are those of the corners: 1.8 V at tt, 1.98 V at ff and 1.62 V at ss, sf and fs. gmin is 1e-17 S.

The table below was made by `python3 scripts/row_study.py --pull-up-length 0.15 0.65` (switch 8 um, clamp 0.42/0.15 um, the defaults), on the kit's combined models, from the schematic netlists of the leaf cells with their estimated junction areas. Shares awake are of the row's awake current, shares asleep of its sleeping current. A row whose operating point leaves a cell within 20% of its trip point is marked as not held, and its figures are meaningless.

| corner | pull-up L | switch W | clamp W/L | awake pA | pull-up % | pull-down % | access % | junction % | asleep pA | line V | switch % | clamp % | junction % | ratio | cells held |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.15 | 8.0 | 0.42/0.15 | 147.0 | 5.8 | 43.7 | 16.6 | 7.9 | 51.4 | 0.196 | 13.6 | 39.8 | 46.7 | 2.86 | yes |
| ss | 0.15 | 8.0 | 0.42/0.15 | 49.3 | 0.7 | 43.9 | 4.6 | 23.6 | 30.4 | 0.110 | 22.2 | 1.2 | 76.6 | 1.62 | yes |
| ff | 0.15 | 8.0 | 0.42/0.15 | 891.4 | 29.1 | 35.4 | 23.8 | 1.3 | 336.3 | 0.240 | 1.8 | 91.1 | 7.1 | 2.65 | yes |
| sf | 0.15 | 8.0 | 0.42/0.15 | 613.5 | 0.0 | 54.1 | 42.0 | 1.9 | 147.9 | 0.159 | 8.4 | 75.5 | 16.1 | 4.15 | yes |
| fs | 0.15 | 8.0 | 0.42/0.15 | 523.5 | 93.1 | 1.8 | 0.6 | 2.2 | 277141.0 | 0.707 | 0.0 | 100.0 | 0.0 | 0.00 | no |
| tt | 0.65 | 8.0 | 0.42/0.15 | 112.8 | 0.0 | 57.0 | 21.6 | 10.3 | 41.4 | 0.171 | 16.3 | 25.9 | 57.8 | 2.73 | yes |
| ss | 0.65 | 8.0 | 0.42/0.15 | 40.5 | 0.0 | 53.4 | 5.6 | 28.7 | 29.1 | 0.083 | 21.5 | 1.0 | 77.5 | 1.39 | yes |
| ff | 0.65 | 8.0 | 0.42/0.15 | 572.5 | 0.0 | 55.1 | 37.1 | 2.0 | 128.3 | 0.194 | 4.4 | 77.0 | 18.7 | 4.46 | yes |
| sf | 0.65 | 8.0 | 0.42/0.15 | 606.4 | 0.0 | 54.8 | 42.5 | 1.9 | 146.4 | 0.159 | 8.5 | 75.2 | 16.3 | 4.14 | yes |
| fs | 0.65 | 8.0 | 0.42/0.15 | 29.1 | 0.5 | 31.7 | 10.8 | 39.9 | 24.2 | 0.052 | 13.6 | 1.0 | 85.4 | 1.20 | yes |

## Choice

The pull-up is a pfet_01v8_hvt of 0.42/0.65 um. At minimum length it carries 29% of the awake row current at ff and 93% at fs, and at fs the sleeping row then falls to a state with a cell at its trip point. At 0.65 um it carries at most 0.5%, inside the budget of 20% of the awake cell leakage (9% for the stretch ratio). A length of 0.5 um was tried first, but the kit's ss model of that geometry (phighvt_model.46) stops ngspice with negative Dsub and Pclm, so the next safe length was taken (see the failure note on the pull-up length).

The switch was chosen as four nfet_01v8 fingers of 2/0.18 um, drawn as repeated devices with their drains shared in pairs, and the clamp an nfet_01v8 of 0.42/16 um. They replaced a single 8/0.15 um switch and a 0.42/0.15 um clamp (the defaults of the script and the gate of the table above). The fingers sit in a bin whose channel leaks a third as much as 8/0.15 um at ss, and the shared drains halve the junction on the line. The long clamp sinks a quarter to a seventh of the current of the short one at ff and sf, which brings those corners over a ratio of 5. The read penalty at ss_cold rose from 0.70% to 0.78% on the schematic. The drawn gate holds the same switch as five 1.6/0.18 um fingers in the same bin, because the row pitch of 2.27 um takes no wider finger, and the one-row study gives the same ratios within 0.03 (`python3 scripts/row_study.py --switch 1.6/0.18/5 --clamp 0.42/16`). The map behind the choice and its figures are in the attempt record of the sleep_leakage_ratio row, attempt 5.

A single-device sweep made earlier (a scratch deck at tt and 85 C, 1 um wide devices, not committed) showed a thick-oxide nfet_g5v0d10v5 leaking more per micrometre than nfet_01v8 (22 pA/um against 1.5 pA/um at 0.4 V), with a lower on-conductance, so it was not used.

## What the study shows about the sleep ratio

Asleep, the junctions of the nodes held at VDD (storage nodes and bitlines) and of the lifted line itself carry 58% to 85% of the row's current at tt, ss and fs. They do not shrink when the line rises, and the line cannot rise far, because these junctions sink the cells' channel current before the clamp does. With the gate of the table above the ratio is therefore 1.2 to 4.5 over the corners, against the limit of 5, and the chosen gate brings only ff and sf over it. The attempts on that row are recorded with the row's own attempt record.

## Bitline level asleep

Asleep the precharge can release the pairs, and the study holds both lines of the row's pair at one of five levels while the row sleeps (awake they stay at VDD): VDD, VDD less one threshold through a diode-connected nfet_01v8 of 0.42/0.5 um from VDD, the row's own source line (an ideal copy of it), floating, and VSS. Every cell of the row stores 1 on BL, so BL carries the access devices of the nodes at 1 and BLB those of the nodes at 0. A bitline that sinks current from the cells carries array current, so the sleeping figure is all that VDD and any sourcing bitline deliver, and the column "out by bitlines" is the part that leaves through a sinking bitline. The bound is the awake current over what no gate can remove: the junction of the node at 1, the junctions of both bitlines, and on the bitline of the node at 1 the larger of its junction current and the access current out of the node, since that access current feeds the same junction first.

The table was made by `python3 scripts/row_study.py --switch 1.6/0.18/5 --clamp 0.42/16 --drawn --shares --bitline vdd diode line float vss`, with the drawn cell's diffusions and the drawn gate. The access columns are channel currents into the node at 0 and out of the node at 1.

| corner | bitline | switch W/L | clamp W/L | asleep pA | bitline V | line V | bitline junction % | node at 1 junction % | node at 0 junction % | line junction % | switch channel % | switch junction % | clamp % | pull-up % | pull-down % | access at 0 % | access at 1 % | out by bitlines % | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | vdd | 1.6/0.18 x5 | 0.42/16.0 | 40.3 | 1.800/1.800 | 0.161 | 8.0 | 12.7 | 12.5 | 35.8 | 7.3 | 3.0 | 20.6 | 0.1 | 41.7 | 4.4 | -4.0 | 0.0 | 2.73 | 13.23 |
| ss | vdd | 1.6/0.18 x5 | 0.42/16.0 | 27.6 | 1.620/1.620 | 0.071 | 11.6 | 18.5 | 15.4 | 44.4 | 2.5 | 3.7 | 3.8 | 0.1 | 25.5 | 6.0 | -5.8 | 0.0 | 1.37 | 4.55 |
| ff | vdd | 1.6/0.18 x5 | 0.42/16.0 | 101.6 | 1.980/1.980 | 0.237 | 3.2 | 5.0 | 5.0 | 14.4 | 11.3 | 1.2 | 59.9 | 0.0 | 72.9 | 1.9 | -1.6 | 0.0 | 5.61 | 68.50 |
| sf | vdd | 1.6/0.18 x5 | 0.42/16.0 | 104.3 | 1.620/1.620 | 0.220 | 3.1 | 4.9 | 4.9 | 14.0 | 10.5 | 1.2 | 61.4 | 0.0 | 80.0 | 1.9 | -1.5 | 0.0 | 5.79 | 72.56 |
| fs | vdd | 1.6/0.18 x5 | 0.42/16.0 | 22.5 | 1.620/1.620 | 0.039 | 14.3 | 22.7 | 14.3 | 41.1 | 2.4 | 3.5 | 1.7 | 0.6 | 10.8 | 9.1 | -7.2 | 0.0 | 1.18 | 3.18 |
| tt | diode | 1.6/0.18 x5 | 0.42/16.0 | 40.2 | 1.460/1.460 | 0.161 | 8.0 | 12.7 | 12.5 | 35.9 | 7.4 | 3.0 | 20.6 | 0.1 | 41.8 | 4.3 | -4.0 | 0.0 | 2.74 | 13.23 |
| ss | diode | 1.6/0.18 x5 | 0.42/16.0 | 27.6 | 1.278/1.278 | 0.071 | 11.7 | 18.5 | 15.4 | 44.4 | 2.5 | 3.7 | 3.8 | 0.1 | 25.5 | 6.0 | -5.8 | 0.0 | 1.37 | 4.55 |
| ff | diode | 1.6/0.18 x5 | 0.42/16.0 | 101.5 | 1.645/1.645 | 0.237 | 3.2 | 5.0 | 5.0 | 14.4 | 11.3 | 1.2 | 59.8 | 0.0 | 73.0 | 1.8 | -1.6 | 0.0 | 5.62 | 68.50 |
| sf | diode | 1.6/0.18 x5 | 0.42/16.0 | 104.2 | 1.353/1.353 | 0.220 | 3.1 | 4.9 | 4.9 | 14.0 | 10.5 | 1.2 | 61.4 | 0.0 | 80.0 | 1.8 | -1.5 | 0.0 | 5.79 | 72.56 |
| fs | diode | 1.6/0.18 x5 | 0.42/16.0 | 22.4 | 1.252/1.252 | 0.039 | 14.4 | 22.8 | 14.2 | 40.9 | 2.4 | 3.4 | 1.7 | 0.6 | 11.1 | 8.5 | -7.2 | 0.0 | 1.18 | 3.18 |
| tt | line | 1.6/0.18 x5 | 0.42/16.0 | 40.1 | 0.161/0.161 | 0.161 | 7.9 | 12.7 | 12.5 | 36.0 | 7.4 | 3.0 | 20.5 | 0.1 | 42.0 | 3.9 | -3.5 | 0.0 | 2.74 | 13.32 |
| ss | line | 1.6/0.18 x5 | 0.42/16.0 | 27.0 | 0.071/0.071 | 0.071 | 9.9 | 18.9 | 15.7 | 45.2 | 2.5 | 3.8 | 3.9 | 0.1 | 26.2 | 4.9 | -4.7 | 0.0 | 1.40 | 4.87 |
| ff | line | 1.6/0.18 x5 | 0.42/16.0 | 101.3 | 0.237/0.237 | 0.237 | 3.2 | 5.0 | 5.0 | 14.5 | 11.3 | 1.2 | 59.8 | 0.0 | 73.2 | 1.6 | -1.3 | 0.0 | 5.62 | 68.57 |
| sf | line | 1.6/0.18 x5 | 0.42/16.0 | 104.0 | 0.220/0.220 | 0.220 | 3.1 | 4.9 | 4.9 | 14.1 | 10.5 | 1.2 | 61.3 | 0.0 | 80.3 | 1.5 | -1.2 | 0.0 | 5.80 | 72.68 |
| fs | line | 1.6/0.18 x5 | 0.42/16.0 | 20.9 | 0.038/0.038 | 0.038 | 9.4 | 24.5 | 15.0 | 43.1 | 2.6 | 3.6 | 1.8 | 0.7 | 12.5 | 4.7 | -2.5 | 0.0 | 1.27 | 3.73 |
| tt | float | 1.6/0.18 x5 | 0.42/16.0 | 38.8 | 0.092/0.034 | 0.158 | 6.1 | 13.2 | 12.9 | 37.1 | 7.6 | 3.1 | 20.0 | 0.1 | 44.4 | 0.0 | -0.0 | 0.0 | 2.83 | 14.73 |
| ss | float | 1.6/0.18 x5 | 0.42/16.0 | 24.8 | 0.012/0.002 | 0.071 | 1.9 | 20.6 | 17.1 | 49.2 | 2.7 | 4.1 | 4.2 | 0.1 | 28.7 | -0.0 | 0.0 | 0.0 | 1.53 | 6.78 |
| ff | float | 1.6/0.18 x5 | 0.42/16.0 | 100.1 | 0.175/0.087 | 0.236 | 3.0 | 5.1 | 5.1 | 14.6 | 11.4 | 1.2 | 59.5 | 0.0 | 74.4 | 0.0 | 0.0 | 0.0 | 5.69 | 70.19 |
| sf | float | 1.6/0.18 x5 | 0.42/16.0 | 102.8 | 0.171/0.105 | 0.219 | 3.0 | 5.0 | 4.9 | 14.2 | 10.6 | 1.2 | 61.0 | 0.0 | 81.6 | -0.0 | 0.0 | 0.0 | 5.87 | 73.80 |
| fs | float | 1.6/0.18 x5 | 0.42/16.0 | 19.6 | 0.024/0.002 | 0.038 | 4.1 | 26.0 | 15.8 | 45.6 | 2.7 | 3.8 | 1.9 | 0.7 | 13.5 | 0.0 | -0.0 | 0.0 | 1.34 | 4.46 |
| tt | vss | 1.6/0.18 x5 | 0.42/16.0 | 61.1 | 0.000/0.000 | 0.152 | 0.0 | 8.4 | 8.2 | 23.5 | 4.8 | 2.0 | 11.3 | 0.0 | 29.6 | -4.7 | 37.2 | 41.8 | 1.80 | 3.96 |
| ss | vss | 1.6/0.18 x5 | 0.42/16.0 | 25.0 | 0.000/0.000 | 0.071 | 0.0 | 20.4 | 17.0 | 48.8 | 2.7 | 4.1 | 4.2 | 0.1 | 28.4 | -0.3 | 2.5 | 2.7 | 1.52 | 6.62 |
| ff | vss | 1.6/0.18 x5 | 0.42/16.0 | 315.8 | 0.000/0.000 | 0.222 | 0.0 | 1.6 | 1.6 | 4.6 | 3.5 | 0.4 | 14.3 | 0.0 | 25.5 | -7.2 | 66.7 | 73.9 | 1.80 | 2.64 |
| sf | vss | 1.6/0.18 x5 | 0.42/16.0 | 372.9 | 0.000/0.000 | 0.191 | 0.0 | 1.4 | 1.4 | 3.9 | 2.8 | 0.3 | 9.4 | 0.0 | 26.7 | -12.2 | 68.6 | 80.8 | 1.62 | 2.31 |
| fs | vss | 1.6/0.18 x5 | 0.42/16.0 | 20.4 | 0.000/0.000 | 0.037 | 0.0 | 25.0 | 15.3 | 43.9 | 2.6 | 3.7 | 1.8 | 0.7 | 13.0 | -0.5 | 7.2 | 7.7 | 1.30 | 4.02 |

A level one threshold below VDD changes nothing. The bitline junctions are saturated far below it, and the kit's nfet_01v8 has so little barrier lowering that the access device on the node at 0 leaks nearly as much from 1.25 V as from VDD. VSS removes the bitline junctions but puts the access device of every node at 1 under the whole supply. At ss and fs that leaks less than the junctions did, and the ratio rises to 1.52 and 1.30. At tt, ff and sf it carries 37% to 69% of a sleeping current that grows 1.5 to 3.6 times, and the ratio falls to 1.80, 1.80 and 1.62, so ff and sf, the two corners that meet 5 today, would miss it. The source-line level cuts both access currents and keeps the junctions, a gain of 8% at fs and less elsewhere.

A floating pair settles where the access current out of the nodes at 1 equals what the bitline junctions and the access devices of the nodes at 0 take, at 2 mV to 175 mV. That is the lowest sleeping current at every corner, a ratio of 2.83 at tt, 1.53 at ss, 5.69 at ff, 5.87 at sf and 1.34 at fs, and the largest bound (14.7, 6.8, 70.2, 73.8 and 4.5). No level brings tt, ss or fs to 5.

The chosen level is floating. It sinks least at every corner, it needs no holding device, no supply and no current of its own, and it is the state that the pairs take once the periphery is switched off asleep, with the precharge gate held high from the always-on side. VSS is ruled out by ff and sf, and the two held levels between gain less than floating and would need a device that holds them.

In the column as built, however, the pairs do not fall. With the precharge held off, the precharge and equalize devices still tie each line to VDD through their off current, which is far larger than the picoamperes that 16 cells take from a bitline, so the pair floats within 4 mV of VDD at every corner (the leakage bench's lowest bitline asleep) and the array's figures are those of the VDD level. The failure note "Floating bitlines stay at VDD" gives the cause and what the level needs, and the leakage bench's figures are in attempt 7 of the sleep_leakage_ratio row's attempt record.
