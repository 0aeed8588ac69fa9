# Runs of the short whole-macro benches (branch short)

These runs back the merge of the reset and clock-gate benches into `reset_gate`, the power bench without its preload writes, and the choice of the precharge fault's row. Every run was made with `signoff sim` on two cores of the shared machine, one ngspice a run, with its CPU time and peak memory taken by GNU time:

    /usr/bin/time -f "%e s wall, %U s user, %M kB max" taskset -c 6,7 signoff sim signoff/sram16x16.toml BENCH --corner C --out build/runs/TAG/BENCH_C

The CPU time is the user time of the whole command (signoff, ngspice and the post script), and the memory is the largest resident size of its processes, which is ngspice's. Figures come from the extracted array with every other block as its transistor schematic, as in CI. Runs on a patched or scratch copy were made the same way from that copy's root.

## Reset and clock gate in one bench

The reset bench (205 ns) and the clock-gate bench (185 ns) started with the same reset and wake, and each simulated the whole macro at every corner. `benches/reset_gate.sp` runs the reset schedule unchanged, edge for edge, and then the clock-gate schedule's accesses with SLEEP: the write of 0x5A3C to word 1 presented at the edge that takes SLEEP, three cycles asleep and the wake, the read of word 0 presented at the next edge that takes SLEEP, three cycles asleep and the wake, and the reads of words 1 and 0. The clock-gate schedule's own reset, wake and writes of the checkerboard to words 0 and 1 are those of the reset schedule, which leave the same data in those words. The run is 32 edges (325 ns) against 38 for the two benches. `scripts/march.py check reset_gate` gives the reset figures over the six reads after the reset and the gate figures over the three reads of the clock-gate part, the two gated windows and the registers' clock. Each read must hold its data until the next read, so the last read of the reset part now also holds through the write taken with SLEEP and the first sleep, and the read taken with SLEEP follows a read of 0x5555 and flips every bit of Q.

About 115 to 120 time points fall in every 10 ns cycle of the run, asleep or not (sf_cold, commit 0aaa320), so almost every step is the deck's maximum of 100 ps and the CPU time follows the simulated time. The bench starts its transient from the held control and the cells' states (uic), see doc/failures/whole_macro_gmin_stepping.md, and saves only the nodes that its check reads.

Before: the two benches at c7a820a took 1118 s (reset, longest run 302 s) and 943 s (clock gate, longest 255 s) over the five corners, 2061 s in all (measured on 8 quiet cores, issue 18). The CI run of 0975c1a, whose netlists are those of c7a820a, met every row at every corner: 96 bits after the reset, 48 bits read back, 2 accesses cleared and no gated clock edge (doc/datasheet.md). Own run on commit 0d5aa49: reset at tt, 96 bits, 6 reads, 184.6 s, 2335024 kB. The clock-gate bench was not run again.

After, commit d9ce430 (uic):

| Corner | reset_bits_correct | reset_reads_checked | gate_bits_correct | gate_reads_checked | gate_accesses_cleared | gclk_rises_gated | gate_hold_margin_ns | CPU (s) | Peak memory (kB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 96 | 6 | 48 | 3 | 2 | 0 | 0.2529 | 260.4 | 2335744 |
| ss_cold | 96 | 6 | 48 | 3 | 2 | 0 | 0.5036 | 257.9 | 2335728 |
| ff_hot | 96 | 6 | 48 | 3 | 2 | 0 | 0.1741 | 317.7 | 2335620 |
| sf_cold | 96 | 6 | 48 | 3 | 2 | 0 | 0.3917 | 388.0 | 2335648 |
| fs_hot | 96 | 6 | 48 | 3 | 2 | 0 | 0.3011 | 239.6 | 2335508 |
| five corners | | | | | | | | 1463.6 | |

The five runs took 1464 s (24.4 minutes) against 2061 s for the two benches, 29% less, with every figure equal to that of db24759 below. The aim of about 20 minutes is not met: the merge removes 6 of 38 edges, and the rest of the saving comes from starting without an operating point. The CPU time of one run moved by up to a third with the load of the other workers (338 s at tt for the scratch copy, 260 s here), so these times are not a 2-core CI figure.

Commit db24759 (the control held at an operating point), the intermediate step:

| Corner | reset_bits_correct | gate_bits_correct | gate_accesses_cleared | gclk_rises_gated | gate_hold_margin_ns | CPU (s) | Peak memory (kB) | Operating point |
|---|---|---|---|---|---|---|---|---|
| tt | 96 | 48 | 2 | 0 | 0.2529 | 432.0 | 2335720 | gmin stepping |
| ss_cold | 96 | 48 | 2 | 0 | 0.5036 | 372.9 | 2335356 | direct |
| ff_hot | 96 | 48 | 2 | 0 | 0.1741 | 450.8 | 2336100 | gmin stepping |
| sf_cold | 96 | 48 | 2 | 0 | 0.3917 | 429.0 | 2335368 | direct |
| fs_hot | 96 | 48 | 2 | 0 | 0.3011 | 345.3 | 2335536 | direct |
| five corners | | | | | | 2030.0 | | |

Every reads-checked figure was 6 and 3. The first cut (commit 0aaa320, control free, CLK saved) gave the same figures at tt (317.6 s, 2335612 kB, operating point solved directly) and at sf_cold (484.8 s, 2336056 kB, gmin stepping). A scratch copy of db24759 with uic gave the same figures at tt in 338.2 s (2335624 kB).

## Power without the preload writes

The power bench wrote all 16 words (`power_word`) before its 20 alternating cycles. `scripts/gen_array.py states --words` now writes those words into the cells' states (`build/benches/power_states.sp`, from `scripts/march.py words power`), and gives each word to the deck as `preset_word<row>`. The schedule starts the alternating reads and writes right after reset and wake. The window (18 cycles from the third alternating edge), its addresses and data, and so its flips of every Q bit, are those of the old bench, and the run is 245 ns against 405 ns. The deck saves the supply branch, the storage nodes and the source lines. Just before the first access (t_cells, 34.8 ns) it checks that every cell holds its preset bit with a split of at least 0.8 of VDD less its source line, the march's test, and only then takes the current. A failed current measure leaves a positive value and stops the run.

| Commit | Corner | power_mw | Cells held | CPU (s) | Peak memory (kB) | Start |
|---|---|---|---|---|---|---|
| 0d5aa49 (before) | tt | 0.47478 | not checked | 382.0 | 2335272 | operating point, direct |
| 61ccc11 (first cut) | tt | 0.47463 | 256 of 256 | 456.0 | 2336340 | operating point twice, gmin stepping |
| b618473 | tt | 0.47462 | 256 of 256 | 341.9 | 2347232 | operating point, control held, gmin stepping |
| fd601b6 (after) | tt | 0.47468 | 256 of 256 | 293.7 | 2347256 | uic, control held |

The CI run of 0975c1a gave 0.475 mW, and the bench took 410 s at c7a820a (issue 18). In 61ccc11 and b618473 the cells were checked at the operating point, in fd601b6 before the first access.

Scratch copies of the power deck at b618473 that stopped after the operating point, at tt: SWON_IN held high instead of low, gmin stepping (stopped, 96.3 s); both nodes of every cell held, gmin stepping (stopped, 58.4 s); itl1 raised to 500, no solution after 150.8 s of Newton iterations (stopped). A copy of the merged deck stopped after its operating point at sf_cold: control free, still in gmin stepping after 136.8 s (stopped); control held, solved directly, 56.2 s in all.

## The precharge fault's row

The planted fault (`tests/cases/precharge_gate_grounded.patch`) ties the gate of every column's precharge to VSS. A fault reruns its row at every corner of that row, so its cost is the row's bench summed over those corners. Each candidate was run on a copy of the worktree with the patch applied (`cp`, `patch -p1`, `make all`):

| Row | Bench and corners | Clean | Under the fault | CPU under the fault |
|---|---|---|---|---|
| sa_offset_sigma | sa_offset, 40 samples at tt | 7.04 mV (CI of 0975c1a) | 10.82 mV, met (at most 15), on the working tree before 0aaa320 | 170.9 s |
| bitline_restore | bitline_restore, five corners | 0.46 ns at tt (CI of 0975c1a) | 0.361 ns at tt, met (at most 4), on b618473 | 101.4 s at tt |
| power | power, tt | 0.47468 mW (fd601b6) | 1.1527 mW, missed (at most 1), on fd601b6 | 282.2 s |

On b618473 the fault gave 1.1528 mW (386.8 s). The sense amplifier still resolves the split that reaches it through the precharge and equalizer, so the offset sigma grows by about half and stays within its limit. The restore bench takes the latest line to come within 3% of VDD, which is the replica pair's, whose precharge is outside the columns, and it does not look at the columns' pairs rising before SWON. The rows of `reset_gate` were not run under the fault, since their five corners cost about six times as much as the power bench. The power row therefore stays the fault's target, and its rerun is now 282 s against about 410 s. The patch and its comments are unchanged and still true.

## Commands

Each line was run wrapped in the GNU time command above, from the worktree at the commit given, or from a copy of it (`git archive` of that commit, then `make all`; for the fault also `patch -p1 < tests/cases/precharge_gate_grounded.patch` before `make all`):

    taskset -c 6,7 signoff sim signoff/sram16x16.toml reset --corner tt --out build/runs/before/reset_tt        # 0d5aa49
    taskset -c 6,7 signoff sim signoff/sram16x16.toml power --corner tt --out build/runs/before/power_tt        # 0d5aa49
    taskset -c 6,7 signoff sim signoff/sram16x16.toml reset_gate --corner C --out build/runs/after/reset_gate_C # C each corner; 0aaa320 (tt, sf_cold), db24759, d9ce430
    taskset -c 6,7 signoff sim signoff/sram16x16.toml power --corner tt --out build/runs/after/power_tt         # 61ccc11, b618473, fd601b6
    taskset -c 6,7 signoff sim signoff/sram16x16.toml power --corner tt --out build/runs/fault/power_tt         # patched copies of b618473 and fd601b6
    taskset -c 6,7 signoff sim signoff/sram16x16.toml bitline_restore --corner tt -j 1 --out build/runs/fault/bitline_restore_tt  # patched copy of b618473
    taskset -c 6,7 signoff sim signoff/sram16x16.toml sa_offset --corner tt -j 1 --out build/runs/fault/sa_offset_tt             # patched copy of the tree before 0aaa320

The scratch benches that stopped after the operating point were added to a copy's configuration only. Commit 2f9a227 changes only a comment of the power deck after its runs.

## What was not run

`signoff run` and .ci/run were not run. The clock-gate bench was not run again before the merge, and the reset bench only at tt. The power-up bench (`benches/powerup.sp`), which uses the reset schedule and check, was not run. No run was made on a 2-core machine, and the CPU times above are from a machine shared with three other workers.
