# Standby bench runs (branch standby)

The standby current of the macro is now measured by two decks. benches/standby.sp stops the clock for 100 us awake and then, after the sleep entry, for 100 us asleep, and reads each supply group's current averaged over the last 30 ns of each stop. While the clock is stopped nothing switches, so the transient takes long steps (Gear integration, at most 5 us) and each window reads the operating point that the last access and the sleep entry left. Each window is compared with the same 30 ns window taken 50 us earlier (half the stopped time), and the change of the macro's total is printed as awake_drift_pct and asleep_drift_pct. benches/standby_clocked.sp runs the same accesses and sleep entry, stops the clock for one cycle for the presets, and reads the asleep current over 10 cycles of the running clock, with the 100 ps step limit of the old bench. Both decks share benches/standby_macro.sp (the supplies, the top cell's instances, the loads and the presets). The sleeping operating point, with every cell's high node held by .ic, is the main transient's first point: a sampling switch holds each source line's level there on a capacitor, and a buffer drives that line's preset from it, so no `alter` is needed and the operating point is solved once a run. The decks check every state that each window assumes (SWON_IN, SWON, READY, RD, WR, SAE and Q holding word 1, over the second half of each stop), preset every source line to its operating-point level and the floating pairs to VDD after sleep entry, run at gmin 1e-16, and print sleep_cell_split and the largest move of a sleeping source line from its preset. They save only the nodes they measure. The device listing (build/benches/standby_devices.sp) saves every node and current in its own branch of the deck.

## Commands

All runs are on the extracted array with every other block as its schematic, one ngspice thread each, on the decks of commit bc54173, on 2026-12-26, with 2 of the machine's 8 cores (the others were busy with other work, so the CPU seconds are those of a loaded machine):

    make all
    /usr/bin/time -f "%e s wall, %U s user, %M kB max" taskset -c N signoff sim signoff/sram16x16.toml standby --corner C --at temp=85 --out build/runs3/C
    /usr/bin/time -f "%e s wall, %U s user, %M kB max" taskset -c N signoff sim signoff/sram16x16.toml standby_clocked --corner tt --out build/runs3/clocked_tt

with C each of tt, ss_cold, ff_hot, sf_cold and fs_hot, and N core 2 or 3, one run a core at a time. The run at sf_cold started before the last change of that commit, which moves the start of the device listing's window and is not executed by the bench. `python3 -m pytest -q tests` passed (277 tests). The same runs on commit 3f063e8, whose decks solved the operating point in a 2 ps transient of its own and altered the presets before the main transient, gave the same figures to four digits or better (the largest difference 0.04%, asleep at ss_cold), the same states and drifts within 0.06 points, at 185.9 to 288.3 s of CPU a stopped run.

## Figures before and after

Before is the CI run of 0975c1a (doc/datasheet.md, section Supply current in standby), whose netlists equal those of c7a820a. After is the runs above. Currents at 85 C in nA, the macro's total; the drift is the change of the total against the same window 50 us earlier.

| Corner | Awake before | Awake after | Awake drift | Asleep before | Asleep after | Asleep drift | Largest source-line move |
|---|---|---|---|---|---|---|---|
| tt | 13.10 | 3.187 | +0.063% | 5.29 | 2.003 | +0.008% | 0.65 mV |
| ss_cold | 14.26 | 1.207 | -0.342% | 5.19 | 1.039 | +0.188% | 0.18 mV |
| ff_hot | 30.40 | 18.58 | +0.155% | 14.98 | 10.82 | +0.215% | 0.24 mV |
| sf_cold | 24.65 | 13.21 | +0.394% | 8.29 | 4.755 | +1.388% | 0.16 mV |
| fs_hot | 19.97 | 4.972 | -0.198% | 10.81 | 4.896 | -0.041% | 0.56 mV |

By group after (nA):

| Corner | State | Sequencer | Registers | Decoder | Column | Control | Array |
|---|---|---|---|---|---|---|---|
| tt | awake | 0.125 | 0.514 | 0.119 | 0.888 | 0.110 | 1.432 |
| tt | asleep | 0.127 | 0.507 | 0.119 | 0.505 | 0.110 | 0.635 |
| ss_cold | awake | 0.026 | 0.109 | 0.075 | 0.355 | 0.063 | 0.579 |
| ss_cold | asleep | 0.024 | 0.106 | 0.075 | 0.343 | 0.065 | 0.426 |
| ff_hot | awake | 1.546 | 5.714 | 0.308 | 4.688 | 0.272 | 6.055 |
| ff_hot | asleep | 1.670 | 5.722 | 0.315 | 1.208 | 0.254 | 1.646 |
| sf_cold | awake | 0.389 | 1.475 | 0.129 | 5.109 | 0.251 | 5.858 |
| sf_cold | asleep | 0.370 | 1.474 | 0.137 | 0.796 | 0.260 | 1.718 |
| fs_hot | awake | 0.698 | 2.917 | 0.162 | 0.689 | 0.135 | 0.371 |
| fs_hot | asleep | 0.747 | 2.890 | 0.162 | 0.670 | 0.106 | 0.322 |

Every run found the state each window assumes, Q holding word 1 (16 of 16 bits) and sleep_cell_split 1.

Asleep with the clock running at 100 MHz, at tt and 25 C: 4.123 uA against 4.10 uA before (sequencer 3.364 uA, registers 0.747 uA, against 3.35 and 0.74 uA), every state found as the window assumes and every source line within 0.98 mV of its preset. The same deck without the buffered presets (commit 3f063e8, and once before that commit) gave the same figure to six digits in 384.6 s and 290.5 s. The window now follows one stopped cycle after the sleep entry instead of 250 ns asleep, and ends at the centre of its last period's closing edge without that edge, which the old schedule simulated.

## Why the stopped figures fell

Every stopped figure fell, because the old windows ended 255 ns after the clock stopped, on the steep part of the settling. In the runs above (settling.dat in each run's folder, the macro's total at every point of the transient), the total at ff_hot awake was 54.0 nA 58 ns after the clock's last falling edge, 22.8 nA after 0.46 us, 19.1 nA after 1.8 us, 18.5 nA after 7.3 us and 18.58 nA at the end of the stop. At tt it was 17.6 nA 179 ns after that edge and 9.75 nA after 358 ns, on either side of the old window's 13.10 nA, and 3.19 nA at the end. The column and, at the slow corners, the registers and the sequencer fall the most, since the bitlines, the column's inner nodes and the flip-flops' stack nodes reach their final levels through leakage alone (failure note standby_windows_not_settled). Asleep, the total dips within a few microseconds of the sleep entry and then rises slowly, most at sf_cold (4.43 nA 6 us after the entry, 4.62 nA after 36 us, 4.69 nA after 50 us and 4.755 nA after 100 us). This slow rise is what the asleep drift shows. The floating pairs, preset to VDD and then settling a few mV below it, are its likely source; that was not checked.

## Drift row

With the clock stopped for 100 us and compared at 50 us, every window moved by 0.4% or less, except asleep at sf_cold (+1.39%). A row of the project's own on each window's drift, at most 2% either way at 85 C at the five corners, would catch a long-step run that reports an unsettled current (the old windows moved by 1.2 to 12.8% against only the 30 ns before them). It would be met at every corner, but at sf_cold asleep with 0.6 points to spare, so it is not added. Lengthening the asleep stop, or presetting the floating pairs to their settled level, should widen that margin before the row is added; neither was tried.

## CPU time and memory

Before, on c7a820a (issue 18): 6 runs of 3090 s of CPU together, 8 to 9 minutes each. At ff_hot the sleeping operating point took 63 s and the 725 ns transient with a 100 ps step limit 446 s, and the run held 3.0 GB.

After (user CPU seconds of `signoff sim`, one run each):

| Run | CPU s | Peak memory |
|---|---|---|
| standby tt, 85 C | 126.0 | 2.34 GB |
| standby ss_cold, 85 C | 152.3 | 2.34 GB |
| standby ff_hot, 85 C | 178.5 | 2.34 GB |
| standby sf_cold, 85 C | 170.8 | 2.34 GB |
| standby fs_hot, 85 C | 151.4 | 2.34 GB |
| standby_clocked tt, 25 C | 235.3 | 2.35 GB |
| Total | 1014.3 | |

This is 16.9 CPU-minutes for the six runs, against 51.5 before, and above the issue's aim of 12. The machine was loaded by other work throughout (a load average of 4 to 8 on its 8 cores), and identical runs differed by up to a third (the running-clock deck without the buffered presets took 290.5 s and 384.6 s), so these times are high by an unknown share. What is left:

- The operating point is about a third of each run (at ff_hot the 2 ps transient alone took 110.1 s on the loaded machine, with 238 Newton iterations before its first step). Skipping the direct Newton iterations, which fail at every corner but tt (`option noopiter`), cut them to 137, with the same source-line levels. This was measured on that operating point alone and is not in the decks.
- The running clock's 245 ns keeps the 100 ps step limit that its figure needs (failure note standby_clocked_long_step), about 2900 steps.
- Memory does not depend on what the bench saves. The whole macro's netlist with the kit's models, loaded and not solved, holds 2.32 GB (7.3 s of CPU, ff_hot's run.sp with its control block replaced by `quit`), and every run above peaks at 2.34 GB. The old ff_hot run's 3.0 GB is consistent with the first `save all` staying in force for the main transient, since a save holds until `delete` (checked on a three-node deck), but the old deck was not run again. Under 2 GB needs a smaller netlist or model set, not a bench change.

## Device listing

`signoff sim signoff/sram16x16.toml standby_devices --corner ff_hot --out build/standby/ff_hot` (the first half of `make standby-devices`) on commit bc54173 wrote the sorted listings into build/standby in 260.5 s of CPU, at 2.34 GB. The channel currents drawn from the supplies add up to 16.73 nA awake and 9.36 nA asleep, against the bench's 18.58 and 10.82 nA at the same corner; the listing counts channel currents only, so the kit flip-flops' junction and gate currents are left out. On commit 3f063e8 the same command failed (failure note standby_window_edges_rounded).

## What was not run

The listing at fs_hot (the second half of `make standby-devices`) was not run. No run had a source line missing from the array, so the 1e15 ohm that pulls such a line to VDD, for the deck to refuse it, was not exercised. `signoff run` and .ci/run were not run.
