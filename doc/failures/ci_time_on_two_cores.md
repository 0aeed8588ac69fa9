# CI over its time on two cores

The whole of .ci/run on a clean clone of 31d7897 under `taskset -c 0,1` ended green but took 7541 s (125 minutes 42 seconds), over the 100 minutes aimed at and over CI's 120, with 251 CPU-minutes of simulation against a budget of 170 (review runs note, section CI on two cores).

Cause: the SNM, standby, reset and clock-gate and power benches were cut by 20 to 60%, but the march was left at its length and is 45% of the whole (6744 CPU seconds for five runs). The estimate of the total made while working took the helpers' CPU times from a loaded machine and assumed the c7a820a day's speed; on the day of the run the same march of c7a820a ran 1.58 times slower than recorded, and the array's leakage bench and the circuit fault's model reruns, 22 minutes together, were left out of the estimate.

Fix: none yet. The leads are the march's first operating point, which falls to gmin stepping at tt, ff_hot and fs_hot, and a sweep of the SNM half cells without the row. The budget is judged again on the next CI run on two cores.
