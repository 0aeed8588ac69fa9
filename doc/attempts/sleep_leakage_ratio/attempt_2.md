# Attempt 2: a smaller switch and a long clamp

To let the line rise further, the switch was cut to 4 um and the clamp lengthened to 4 um (`python3 scripts/row_study.py --switch-width 4 --clamp 0.42/4`, schematic). The line moved by less than 20 mV at every corner and the ratio did not improve:

| corner | pull-up L | switch W | clamp W/L | awake pA | pull-up % | pull-down % | access % | junction % | asleep pA | line V | switch % | clamp % | junction % | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.65 | 4.0 | 0.42/4.0 | 112.8 | 0.0 | 57.0 | 21.6 | 10.3 | 47.8 | 0.135 | 25.0 | 25.6 | 49.4 | 2.36 |
| ss | 0.65 | 4.0 | 0.42/4.0 | 40.5 | 0.0 | 53.4 | 5.6 | 28.7 | 29.8 | 0.076 | 18.3 | 7.1 | 74.6 | 1.36 |
| ff | 0.65 | 4.0 | 0.42/4.0 | 572.5 | 0.0 | 55.1 | 37.1 | 2.0 | 128.5 | 0.194 | 23.2 | 58.1 | 18.6 | 4.46 |
| sf | 0.65 | 4.0 | 0.42/4.0 | 606.4 | 0.0 | 54.8 | 42.5 | 1.9 | 132.2 | 0.178 | 22.7 | 59.2 | 18.1 | 4.59 |
| fs | 0.65 | 4.0 | 0.42/4.0 | 29.1 | 0.5 | 31.7 | 10.8 | 39.9 | 24.7 | 0.045 | 15.8 | 3.0 | 81.2 | 1.18 |
