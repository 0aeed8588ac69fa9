# Crossings and mismatch runs

The sign-off judges every row at five corners (tt, ss_cold, ff_hot, sf_cold, fs_hot). The specification's ranges also allow other combinations of process, supply (1.62 to 1.98 V), temperature (-40 to 85 C) and the kit's res and cap settings. This note records runs of the short benches at those crossings, and three cases under mismatch. Each was run once outside CI, and again where a bench was mended, on the schematic with its estimated junction areas and wire loads, so every figure here comes from the schematic. The march, power, penalty and reset benches were not run.

## How the runs were made

Every run is a `signoff sim` from the root of the project, one thread for each ngspice run and at most three runs at once. A run at one corner is

    signoff sim CONFIG BENCH --corner NAME -j 1 --out build/cross/RUN

and a mismatch run adds `--samples 40 -j 3`, with the fixed seeds 1 to 40. Where CONFIG is `signoff/sram16x16.toml`, the corner is one of the specification's. The other corners sit in a scratch configuration that is not committed, `scratch/signoff/crossings.toml`. It has kind models, kit sky130, the no_liberty line of the specification, the [library] and [spice] tables of the project's configuration, the bench entries it runs, and the corners below. It holds no limits and no rows.

| Corner | Process | VDD (V) | Temp (C) | res and cap | Used for |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 | -40 | high | as in the specification |
| ff_hot | ff | 1.98 | 85 | low | as in the specification |
| ff_hot_low | ff | 1.62 | 85 | low | fast and hot at low supply |
| ff_hot_rc_high | ff | 1.98 | 85 | high | fast devices, slow wires |
| ss_cold_rc_low | ss | 1.62 | -40 | low | slow devices, fast wires |
| ff_cold_high | ff | 1.98 | -40 | typical | read disturb candidate |
| fs_hot_high | fs | 1.98 | 85 | typical | read disturb candidate, SNM search |
| fs_cold_high | fs | 1.98 | -40 | typical | read disturb candidate |
| tt_hot_high, ss_hot_high, sf_hot_high | tt, ss, sf | 1.98 | 85 | typical | SNM search |

The tt, sf_cold and fs_hot corners of the scratch configuration copy the specification's. Each log was searched for gmin stepping and for failed measures. Where a run needed gmin stepping, it is said below.

The kit's res and cap settings change only its resistor and capacitor models. The schematic uses none of them, because its wiring is estimated capacitors, and the settings do not scale those. Every bench run at both therefore gave the same figures, to the last printed digit, at ss_cold_rc_low as at ss_cold, and the sense_check and replica_read benches did the same at ff_hot_rc_high and ff_hot. Fast devices with slow wires have not been tested, and cannot be until the drawn array is extracted.

## New benches

### Replica read

`benches/replica_read.sp` reads one column of the array four times at 100 MHz, rows 0, 15, 0 and 15, holding opposite data so that every read flips Q. The read goes through the kit's access register, timing_ctrl, the row decoder, replica_sense and the replica column (4 active cells of 16 on replica_gate). Rows 0 and 15 are whole rows with their sl_gate, so that each switch carries 16 read currents, and the other 15 columns have their precharge and wire load. It prints the smallest split between BL and BLB at SAE rising through VDD/2 (bl_split_mv), the shortest SAE pulse (sae_width_ns), the longest pulse of the two read wordlines (wl_width_ns) and the number of reads whose Q was wrong (read_errors). It quits with an error when a read cell is missing or not at its stored state, when SAE does not rise within the read's cycle or does not fall, or when any measure fails. The access register powers up in either state, so a bench switch clears it for the first nanosecond.

Against the march, which sees all 16 columns and 32 reads, the bench reads a little high:

| Corner | replica_read split (mV) | March split (mV) | replica_read SAE (ns) | March SAE (ns) |
|---|---|---|---|---|
| tt | 1725 | 1639 | 1.19 | 1.26 |
| fs_hot | 1208 | 1195 | 1.47 | |
| ff_hot | 1789 | 1704 | 0.92 | |

The march figures at tt are those of Runs for the design review (section March with an addressing fault), and those at fs_hot and ff_hot are the worst and best of the whole sign-off run of 2026-12-25 (sram16x16, section Results). At sf_cold the bench gave 1663 mV and 1.62 ns, and the read wordline lasted 1.50 ns.

### Read disturb

`benches/read_disturb.sp` is the whole array with its 16 columns (precharge, write driver, sense amplifier and output latch) and a wl_driver on every wordline. Every cell is set by .ic to the checkerboard. Row 0 is selected for 3.0 ns, about twice the longest read wordline of the replica read bench (1.68 ns at ss_cold), and its source line rises through the row's own sl_gate with the switch on. SAE is held low, so the amplifiers' loads stay on the bitlines for the whole pulse. In a real read SAE isolates them 0.3 to 0.5 ns after the wordline rises, so the bench is pessimistic. For each of the 16 cells of row 0 it takes the highest voltage of the node that held 0, and compares the cell's state at 5.95 ns, after the wordline has fallen and the precharge has returned, with its state at the start. It prints zero_peak_mv (highest over the row), flipped_cells, sl_peak_mv and wl_width_ns, and quits with an error when a cell is missing or did not start at a stored state, or when a measure fails. No sleep state is involved, so gmin is left at its default.

## Short benches at the crossings

The commands use the scratch configuration, for example `signoff sim scratch/signoff/crossings.toml sense_check --corner ff_hot_low -j 1 --out build/cross/sense_check_ff_hot_low`.

### Sense path (sense_check)

| Corner | SAE width (ns) | Q for +45 mV (V) | Q for -45 mV (V) |
|---|---|---|---|
| ss_cold | 1.820 | 1.62 | 0.00 |
| ff_hot_low | 1.269 | 1.62 | 0.00 |
| ff_hot_rc_high | 0.936 | 1.98 | 0.00 |
| ss_cold_rc_low | 1.820 | 1.62 | 0.00 |
| ff_hot | 0.936 | 1.98 | 0.00 |

Q was right for both signs everywhere. At the ff corners the initial operating point fell to gmin stepping, and the 8 idle cells of the column were left at their trip point (Q = QB = 0.59 V at ff_hot_low, 0.69 V at ff_hot). The bench was mended (see Mends) and run again, with the same figures.

### Replica timing (replica_read)

| Corner | Bitline split at SAE (mV) | SAE width (ns) | Read wordline (ns) | Read errors |
|---|---|---|---|---|
| ss_cold | 1630 | 1.779 | 1.683 | 0 |
| ff_hot_low | 1511 | 1.250 | 1.132 | 0 |
| ff_hot_rc_high | 1789 | 0.925 | 0.844 | 0 |
| ss_cold_rc_low | 1630 | 1.779 | 1.683 | 0 |

The split stays far above its limit of 100 mV. Because res and cap do not reach the schematic's wiring, the two rc crossings repeat ss_cold and ff_hot and say nothing about slow wires.

### Write (write_margin)

| Corner | Designed pulse (ns) | Shortest pulse that writes (ns) | Ratio |
|---|---|---|---|
| ss_cold | 2.472 | 0.129 | 19.2 |
| ff_hot_low | 1.809 | 0.083 | 21.9 |
| ff_hot_rc_high | 1.288 | 0.060 | 21.5 |
| ss_cold_rc_low | 2.472 | 0.129 | 19.2 |
| sf_cold (`signoff/sram16x16.toml`) | 2.330 | 0.093 | 25.2 |

These are the runs of the mended deck. Every ratio is far above the designed 1.5. The operating points of this bench needed gmin stepping at every crossing and in 36 of the 40 samples at sf_cold (below), but not in the single run at sf_cold. Every cell of the bench is set by .ic, and the written cells ended at their rails.

### Sense amplifier offset (sa_offset, 40 samples)

A single run of this bench has no mismatch and prints an offset near zero, so it was run with 40 samples at each crossing.

| Corner | Sigma (mV) | Lowest (mV) | Highest (mV) |
|---|---|---|---|
| ss_cold | 7.75 | -17.83 | 20.32 |
| ff_hot_low | 7.88 | -16.57 | 18.27 |
| ff_hot_rc_high | 7.63 | -15.28 | 16.66 |
| ss_cold_rc_low | 7.75 | -17.83 | 20.32 |
| tt (`signoff/sram16x16.toml`) | 7.95 | -17.04 | 18.79 |

These are the runs of the mended deck. The sigma stays within its limit of 15 mV. At tt it equals the 7.95 mV of the whole sign-off run, so the mend did not move the figure. SAE fired in every sample. The initial operating point needed gmin stepping in 16 of 40 samples at ss_cold and 39 at tt, with every cell held at its rail by .ic.

### Array leakage (leakage)

The specification judges the sleep ratio at 85 C, so these runs add `--at temp=85`. The ss_cold run at 85 C is the ss corner of the whole sign-off.

| Corner | Awake (pA) | Asleep (pA) | Line (V) | gmin shift (%) | Ratio | Limit 5 |
|---|---|---|---|---|---|---|
| ss, 1.62 V, 85 C (ss_cold) | 689.4 | 501.0 | 0.077 | 0.04 | 1.38 | missed |
| ff, 1.62 V, 85 C (ff_hot_low) | 6968.6 | 1641.1 | 0.178 | 0.01 | 4.25 | missed |
| ff, 1.98 V, 85 C (ff_hot_rc_high) | 9737.5 | 2187.9 | 0.193 | 0.01 | 4.45 | missed |
| ss, 1.62 V, 85 C (ss_cold_rc_low) | 689.4 | 501.0 | 0.077 | 0.04 | 1.38 | missed |

The row stays missed at every crossing, as it is at every corner of the specification. The ff crossing at 1.62 V gives 4.25, below the 4.45 of ff_hot, and does not change the worst figure (1.19 at fs_hot).

At ss_cold's own -40 C (the same command without `--at`), the bench gave 47.0 pA awake and 1.43 pA asleep, with the line at 0.363 V, but the sleeping current moved by 13.4% when gmin was cut from 1e-16 to 1e-17, so the bench gave no ratio. The specification has no leakage figure at -40 C, so no row is missed there.

## Sleeping SNM at 1.98 V and 85 C

The snm bench prints the settled line of its sleeping row (sl_v). It was run at every process at 1.98 V and 85 C, `signoff sim scratch/signoff/crossings.toml snm --corner NAME` with NAME ff_hot, tt_hot_high, ss_hot_high, fs_hot_high and sf_hot_high.

| Process | Line (V) | Hold SNM, no mismatch (mV) |
|---|---|---|
| ff | 0.1935 | 628.2 |
| tt | 0.1899 | 650.9 |
| ss | 0.1892 | 665.9 |
| fs | 0.1723 | 723.2 |
| sf | 0.1721 | 581.4 |

The clamp lifts the line furthest at ff, and ff at 1.98 V and 85 C is the specification's own ff_hot corner, so this crossing is not new. It was run with 40 samples all the same (`signoff sim scratch/signoff/crossings.toml snm --corner ff_hot --samples 40 -j 3`). The worst hold SNM was 570.1 mV (sample 23), with the line between 0.091 and 0.302 V over the samples, against the limit of 60 mV. Every sample passed the bench's own gmin check.

The lowest SNM without mismatch is at sf, not at the highest line, so sf at 1.98 V and 85 C was also run with 40 samples (`signoff sim scratch/signoff/crossings.toml snm --corner sf_hot_high --samples 40 -j 3`). Its worst was 523.9 mV.

## Read disturb under mismatch

One run of the read disturb bench at each candidate, `signoff sim scratch/signoff/crossings.toml read_disturb --corner NAME -j 1`:

| Corner | Highest 0 node (mV) | Source line peak (mV) | Cells flipped of 16 |
|---|---|---|---|
| ff, 1.98 V, 85 C (ff_hot) | 411.6 | 227.7 | 0 |
| fs, 1.98 V, 85 C (fs_hot_high) | 342.5 | 166.9 | 0 |
| ff, 1.98 V, -40 C (ff_cold_high) | 284.1 | 128.0 | 0 |
| fs, 1.98 V, -40 C (fs_cold_high) | 281.9 | 139.3 | 0 |

The 0 node sits on the source line, and more than half of its rise is the line itself, lifted by the row's 16 read currents through the switch. At both processes the line rose more at 85 C than at -40 C, and at 85 C it rose more at ff than at fs, so ff at 1.98 V and 85 C is the worst of the four. It is again the specification's ff_hot corner. At ff_cold_high the operating point needed gmin stepping, and the cells were held by their .ic.

With 40 samples at ff_hot (`signoff sim scratch/signoff/crossings.toml read_disturb --corner ff_hot --samples 40 -j 3`), the highest 0 node ranged from 419.5 to 463.7 mV (sigma 11.4 mV, highest in sample 4), and the source line peaked at 220.8 to 234.8 mV. No cell flipped in any of the 640 cell reads. No sample needed gmin stepping.

## Write margin under mismatch

`signoff sim signoff/sram16x16.toml write_margin --corner sf_cold --samples 40 -j 3` first failed in 11 of 40 samples (3, 8, 10, 12, 23, 24, 26, 27, 30, 37 and 40). In those samples the access register powered up set, so the designed wordline was already high at time zero, the measure of its width failed, and the bench printed no pulse. The bench was mended (see Mends) and run again with the same command.

All 40 samples of the mended bench passed. The designed pulse ranged from 2.286 to 2.400 ns and the shortest pulse that writes from 0.079 to 0.111 ns, so the designed pulse was 21.0 to 29.5 times the shortest (sigma 1.98). The smallest ratio was in sample 34, with a designed pulse of 2.331 ns against 0.111 ns. The designed 1.5 holds with a wide margin, and every written cell ended at 1.62 V.

## Mends

| Bench | Failure | Mend |
|---|---|---|
| write_margin | under mismatch at sf_cold, the access register powered up set in 11 of 40 samples, and the designed pulse was not measured | a bench switch clears the register until 0.5 ns, and the deck quits with an error when the bench pulse, the designed pulse or the written cell's state is not measured |
| sense_check | at ff, the initial operating point left the column's 8 idle cells at their trip point | .ic sets the idle cells to alternating states |
| sa_offset | at ff_hot_low, the operating point left the 16 idle cells at their trip point | .ic sets the idle cells to alternating states |
| read_disturb (new) | its first version set the array by .nodeset, and at ff_cold_high gmin stepping dropped the nodesets, so the cells started at their trip point and the deck stopped at its own check | the array is set by .ic, from `benches/array_states.sp`, written by `scripts/gen_array.py` |

## Replica timing on the drawn array

Once the array was drawn, the replica read bench was changed to instantiate the whole array, so that signoff simulates its extraction (with the schematics of the decoder, timing control, replica detector and column around it), and it was run again at the same corners. The scratch configuration of these runs (`build/crossings.toml`, not committed) is the one above with the array and the single row listed with their layouts. The extracted netlist is the same at every corner: its capacitance does not follow the res and cap settings, so the rc crossings again repeat ff_hot and ss_cold. Slow and fast wires were therefore run by scaling every capacitor of the extracted array by 1.25 and by 0.75, in two more scratch configurations that list the scaled netlist in place of the layout (`build/crossings_slow.toml` and `build/crossings_fast.toml`, the netlist written from `build/cross/rr_tt/netlists/array.spice` by a one-line scaling of each capacitor value).

| Corner | Wires | Bitline split at SAE (mV) | SAE width (ns) | Read wordline (ns) | Read errors |
|---|---|---|---|---|---|
| tt | extracted | 1191 | 1.195 | 1.118 | 0 |
| ss_cold | extracted | 1195 | 1.778 | 1.693 | 0 |
| ss_cold | extracted, C x 0.75 | 1331 | 1.778 | 1.676 | 0 |
| ff_hot | extracted | 1227 | 0.922 | 0.848 | 0 |
| ff_hot | extracted, C x 1.25 | 1074 | 0.925 | 0.858 | 0 |
| ff, 1.62 V, 85 C | extracted | 1021 | 1.251 | 1.142 | 0 |

The commands were `signoff sim build/crossings.toml replica_read --corner NAME -j 1 --out build/cross/rr_NAME`, with `build/crossings_slow.toml` at ff_hot and `build/crossings_fast.toml` at ss_cold. The extracted bitlines carry more capacitance than the schematic's estimate, so the split at SAE is 400 to 500 mV lower than on the schematic, and fast devices with slow wires lower it by another 150 mV. The smallest split, 1021 mV at ff and 1.62 V, is ten times the limit of 100 mV, and SAE lasts at least 0.92 ns.

## Read disturb on the drawn array

The read-disturb deck now instantiates the drawn array, so signoff simulates its extraction, and shares `benches/array_states.sp` with the other array benches: each cell's high node is held by .ic and its low node set by .nodeset, where the runs above set both nodes by .ic. It was run again with the scratch configuration of the drawn array (`signoff sim build/crossings.toml read_disturb --corner NAME -j 1 --out build/cross/rd_NAME`, and `--samples 40 -j 3 --out build/cross/rd_mc` for the mismatch run).

| Corner | Highest 0 node (mV) | Source line peak (mV) | Cells flipped |
|---|---|---|---|
| ff_hot | 445.1 | 255.3 | 0 of 16 |
| ff, 1.98 V, -40 C (ff_cold_high) | 374.3 | 210.4 | 0 of 16 |
| ff_hot, 40 samples | 452.6 to 484.4 (sigma 7.6) | 249.9 to 264.0 | 0 in 640 cell reads |

The line rises 25 to 30 mV higher than in the schematic runs above, which had the earlier 8/0.15 um switch (97 ohm, against 118 ohm for the five 1.6/0.18 um fingers now drawn), and the 0 node rises with it. ff at 85 C stays the worst of the two, and no cell flipped in any sample.


The sleep leakage ratio at 85 C misses its limit of 5 at every crossing run: 1.38 at ss and 1.62 V, 4.25 at ff and 1.62 V, and 4.45 at ff and 1.98 V. It is already pending with its best and worst figures, and these runs change neither. Every other figure met its limit or its design target at every crossing run.

## Access registers powered up set

The macro's read and write registers (sky130_fd_sc_hd__dfrtp_1) are cleared only by DONE_N, and under mismatch the same register powered up set in the write-margin bench. `benches/powerup.sp` runs the reset bench's schedule on the whole macro with the extracted array, with both registers held set by .ic at the operating point before time zero, and the reset bench's check reads back every word written after the reset. It is run outside CI by `signoff sim benches/powerup.toml powerup --corner C` at the five corners (working tree of commit 5073d08 with the bench added):

| Corner | WLEN and WEN before the first edge | Supply current before the first edge | DONE_N before the first edge | Bits read back after reset |
|---|---|---|---|---|
| tt | high | 9.71 uA | high | 96 of 96 |
| ss_cold | high | 8.97 uA | high | 96 of 96 |
| ff_hot | high | 16.3 uA | high | 96 of 96 |
| sf_cold | high | 0.012 uA | high | 96 of 96 |
| fs_hot | high | 2.67 uA | high | 96 of 96 |

With both registers set, timing_ctrl holds the wordline enable and the write pulse on from power-up, so the word at the address register's power-up value is written with the data register's power-up value, and the write drivers hold one line of each pair low against the cells while the precharge stays off. No access completes, since DONE_N is made only after a clock edge. The first rising edge of CLK loads both registers from the sequencer, whose requests are low while RST_N is low, and ends that state. The memory's contents are undefined at power-up, so the write loses nothing, and the current lasts only until the clock starts. The datasheet states that the clock must run with RST_N low after power-up.

These runs predate the registers' clock gate and the wordline ended by SAE. The same bench at tt on commit c0919d5, before either, gave a mean supply current of 177.7 uA over the same window, so the figures of this table no longer held there; on commit 2a2865c, with both, it gave 163.2 uA, almost all of it the nodes settling from their power-up state, with WLEN held low by an SAE latch that powered up set, and 96 of 96 bits after reset. The bench was run again at all five corners on commit 0d5aa49, with 96 of 96 bits at each and the write held off every cell by WLEN (review runs note, section Access registers powered up set, after the clock gate, At the five corners).

## Not run

- The march, the power, penalty and reset benches, which are long. The bitline split and SAE width come from the replica read bench instead.
- Fast devices with slow wires and the reverse on the schematic. The runs were made, but the schematic's wiring does not follow the res and cap settings, so they repeat ff_hot and ss_cold. On the drawn array they were run with the extracted capacitance scaled (section Replica timing on the drawn array).
- The SNM bench at ss_cold, ff_hot_low and the rc crossings, and the sense path, write and replica read benches under mismatch.
- The sleep ratio at -40 C, which the leakage bench refuses (see above) and which is no row of the specification.
