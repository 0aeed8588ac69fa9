# Runs of the hold SNM bench

The hold SNM row (hold_snm_sleep) takes the worst of 40 mismatch samples at each of the five corners, 200 runs of benches/snm.sp. Each run settles a sleeping row of the drawn array at gmin 1e-16 and again at 1e-17, and at each gmin sweeps the two half cells from 0 to VDD in 5 mV steps, with the access devices' drains at VDD and at VSS, on a source `vsl` set to that row's line.

In ngspice's HSPICE compatibility mode a DC sweep solves every point from scratch, so before commit 4535db4 each of the 1444 sweep points of a run solved the sleeping row again, in some samples by gmin stepping at every point (failure note on the SNM sweeps). Since 4535db4 the row's wordline and sleep drivers take their input from `vrowwake`, which is at 0 V for the two operating points and at VDD for the sweeps, so the row is awake with its wordline high while the half cells are swept. The operating point checks that SWON and the wordline are below 10% of VDD. That check was run once on a hand copy of tt sample 7's deck with `vrowwake` left at VDD, under the same .spiceinit, and it stopped the run with its note before any sweep was written. Commit 55ab663 changes only the deck's comment.

## Commands

Every run was made with `signoff sim`, one ngspice at a time on one core of a machine shared with three other workers. Before: commit 0d5aa49 (the bench of c7a820a), from a `git archive` copy of it under build/before_tree for ss_cold, ff_hot and fs_hot. After: commit 4535db4.

    /usr/bin/time -f "%e s wall, %U s user, %M kB max" taskset -c 4 signoff sim signoff/sram16x16.toml snm --corner tt --samples 40 --out build/runs/before_tt
    /usr/bin/time -f "%e s wall, %U s user, %M kB max" taskset -c 4 signoff sim signoff/sram16x16.toml snm --corner sf_cold --samples 40 --out build/runs/before_sf_cold
    /usr/bin/time -f "%e s wall, %U s user, %M kB max" taskset -c 4 signoff sim signoff/sram16x16.toml snm --corner C --samples 8 --out build/runs/before_C      (C = ss_cold, ff_hot, fs_hot)
    /usr/bin/time -f "%e s wall, %U s user, %M kB max" taskset -c 5 signoff sim signoff/sram16x16.toml snm --corner C --samples 40 --out build/runs/after_C       (every corner)

## Figures

Every sample run both before and after gave the same sl_v, hold_snm_mv, snm_lobe_a_mv and snm_lobe_b_mv to the printed digit. Of the 4 butterfly files of each of those 104 samples, all were byte for byte equal except one file at tt (sample 40, one point 0.1 nV apart) and one at ss_cold (sample 2, one point 0.01 nV apart).

| Corner | Samples compared | Worst before (mV) | Worst after (mV) | Worst of 40 after (mV) | CI run of 0975c1a (mV) |
|---|---|---|---|---|---|
| tt | 40 | 548.416 (sample 39) | 548.416 (sample 39) | 548.416 (sample 39) | 548 |
| ss_cold | 8 | 488.914 (sample 5) | 488.914 (sample 5) | 469.330 (sample 39) | 469 |
| ff_hot | 8 | 593.633 (sample 2) | 593.633 (sample 2) | 572.404 (sample 39) | 572 |
| sf_cold | 40 | 402.962 (sample 39) | 402.962 (sample 39) | 402.962 (sample 39) | 403 |
| fs_hot | 8 | 619.080 (sample 2) | 619.080 (sample 2) | 599.926 (sample 39) | 600 |

The CI figures are those of the datasheet, rounded to 1 mV.

## CPU time and memory

User time of the whole `signoff sim` command (ngspice, signoff and the post script), with the peak resident size that GNU time reports.

| Corner | Before: samples, CPU s | Before, s a sample | After: CPU s for 40 | After, s a sample | Peak memory, before and after |
|---|---|---|---|---|---|
| tt | 40, 1525.6 | 38.1 | 287.8 | 7.2 | 165 MB |
| ss_cold | 8, 81.9 | 10.2 | 283.6 | 7.1 | 165 MB |
| ff_hot | 8, 135.8 | 17.0 | 324.6 | 8.1 | 165 MB |
| sf_cold | 40, 416.9 | 10.4 | 382.2 | 9.6 | 165 MB |
| fs_hot | 8, 161.6 | 20.2 | 310.9 | 7.8 | 165 MB |

The 200 runs after the change took 1589 s (26.5 CPU-minutes). Before, they take about 3840 s when the 8-sample averages are scaled to 40, and took 4420 s in the CI run of c7a820a. Before, 14 of the 40 samples at tt fell to dynamic gmin stepping at each of their 1444 sweep points, and no sample run at another corner did. After, no sample fell to gmin stepping.

## What is left

After the change a sweep point still solves the whole circuit from scratch, about 11 to 19 Newton iterations over the row's and its drivers' 170 transistors. In a diagnostic copy of sf_cold sample 1 (after the change, drains at VDD, 101 points), a point took 19 iterations with the row's nodesets and 10 without them. Only a sweep without the row would reach the few seconds a sample that 12 CPU-minutes for 200 runs needs, and ngspice draws the half cells' mismatch after the row's devices, so leaving the row out changes every sample's draw. A first try at that, the half cells placed ahead of the row and the row removed by `.if` and `reset` after the operating points, stopped at parsing the kit's models (undefined parameters) and was not pursued.

## Not run

The faults check and the whole configuration were not run. The before runs at ss_cold, ff_hot and fs_hot cover samples 1 to 8 only.
