# Attempt 3: the weakest gate

Switch 2 um and clamp 0.42/8 um (`python3 scripts/row_study.py --switch-width 2 --clamp 0.42/8`, schematic), a switch far too small for the read current, as a bound on what the gate can do:

| corner | pull-up L | switch W | clamp W/L | awake pA | pull-up % | pull-down % | access % | junction % | asleep pA | line V | switch % | clamp % | junction % | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.65 | 2.0 | 0.42/8.0 | 112.8 | 0.0 | 57.0 | 21.6 | 10.3 | 42.5 | 0.164 | 11.4 | 32.4 | 56.1 | 2.65 |
| ss | 0.65 | 2.0 | 0.42/8.0 | 40.5 | 0.0 | 53.4 | 5.6 | 28.7 | 27.4 | 0.102 | 6.9 | 8.8 | 84.3 | 1.48 |
| ff | 0.65 | 2.0 | 0.42/8.0 | 572.5 | 0.0 | 55.1 | 37.1 | 2.0 | 113.6 | 0.219 | 13.9 | 65.0 | 21.1 | 5.04 |
| sf | 0.65 | 2.0 | 0.42/8.0 | 606.4 | 0.0 | 54.8 | 42.5 | 1.9 | 115.6 | 0.204 | 11.6 | 67.6 | 20.7 | 5.24 |
| fs | 0.65 | 2.0 | 0.42/8.0 | 29.1 | 0.5 | 31.7 | 10.8 | 39.9 | 23.7 | 0.060 | 7.1 | 3.2 | 89.8 | 1.23 |

Only the corners with fast NMOS (ff, sf) reach 5, and only with a switch that fails the read.
