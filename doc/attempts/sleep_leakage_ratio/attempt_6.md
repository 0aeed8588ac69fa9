# Attempt 6: less junction on the line

The analysis of attempt 4 points at the line junction, now the largest share of the sleeping current at tt, ss and fs (36% to 44%). A pull-down turned so that its source is a contacted end shared with the neighbouring cell would carry the schematic's source diffusion, 0.093 um2 and 0.93 um. The one-row study with the drawn diffusions and that source (`python3 scripts/row_study.py --switch 1.6/0.18/5 --clamp 0.42/16 --drawn --pull-down-source 0.0928/0.93 --shares`) gave:

| corner | switch W/L | clamp W/L | asleep pA | bitline junction % | node at 1 junction % | node at 0 junction % | line junction % | switch channel % | switch junction % | clamp % | pull-up % | pull-down % | access % | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.6/0.18 x5 | 0.42/16.0 | 36.1 | 8.9 | 14.1 | 14.0 | 11.5 | 8.6 | 3.4 | 39.5 | 0.1 | 51.2 | 4.7 | 3.05 | 13.23 |
| ss | 1.6/0.18 x5 | 0.42/16.0 | 22.5 | 14.3 | 22.7 | 21.9 | 17.9 | 3.6 | 5.3 | 14.4 | 0.1 | 30.0 | 7.2 | 1.68 | 4.55 |
| ff | 1.6/0.18 x5 | 0.42/16.0 | 98.8 | 3.3 | 5.2 | 5.2 | 4.2 | 11.7 | 1.2 | 69.2 | 0.0 | 77.8 | 1.9 | 5.77 | 68.50 |
| sf | 1.6/0.18 x5 | 0.42/16.0 | 101.5 | 3.2 | 5.0 | 5.0 | 4.1 | 10.9 | 1.2 | 70.6 | 0.0 | 84.6 | 1.9 | 5.95 | 72.56 |
| fs | 1.6/0.18 x5 | 0.42/16.0 | 19.4 | 16.5 | 26.3 | 23.5 | 19.2 | 3.8 | 5.7 | 5.0 | 0.7 | 16.4 | 8.8 | 1.36 | 3.18 |

The line rises and the ratio gains 10% to 23% at tt, ss and fs (3.05, 1.68 and 1.36), still far below 5, since the bound itself is 13.2, 4.6 and 3.2. The cell was therefore not redrawn, and keeps the side-edge source contact that two cells share.
