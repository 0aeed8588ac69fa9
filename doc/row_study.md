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
