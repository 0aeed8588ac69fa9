# Runs for the design review

These runs back the design review table. Each was made once on the schematic, outside CI unless its bench is part of the configuration, with the command given.

## gmin and the sleeping state

The leakage and SNM benches were run at tt and ss_cold through `signoff sim` with their own gmin of 1e-16 and its check at 1e-17, and again from the same decks with the first gmin raised to 1e-12 (the deck's `.option gmin` line edited in a copy). The leakage bench runs at 85 C at every corner. These runs were made before the sleeping row's cells were held by bench switches, with a single operating point at the first gmin.

| Bench | Corner | gmin | Line (V) | Figure | Move at 1e-17 |
|---|---|---|---|---|---|
| leakage | tt, 85 C | 1e-12 | 0.193 | asleep 3042 pA, awake 4365 pA | 77%, no ratio given |
| leakage | tt, 85 C | 1e-16 | 0.168 | ratio 2.70 | 0.03% |
| leakage | ss, 1.62 V, 85 C | 1e-12 | 0.180 | asleep 2534 pA, awake 2892 pA | 80%, no ratio given |
| leakage | ss, 1.62 V, 85 C | 1e-16 | 0.077 | ratio 1.38 | 0.04% |
| snm | tt | 1e-12 | 0.271 | fails its gmin check (lobe 573 to 586 mV) | over 2% |
| snm | tt | 1e-16 | 0.227 | 586 mV | under 2% |
| snm | ss_cold | 1e-12 | 0.318 | fails its gmin check (lobe 489 to 473 mV) | over 2% |
| snm | ss_cold | 1e-16 | 0.363 | 473 mV | under 2% |

At the default gmin the settled line is off by 25 to 100 mV, and the benches refuse the figure.

## Power with and without the preload writes

The power bench at tt gave 0.446 mW (`signoff sim signoff/sram16x16.toml power --corner tt`), its operating point solved directly with every cell set. A copy of the deck with the 16 preload writes replaced by idle cycles and the cell states removed gave 0.411 mW. Its operating point needed dynamic gmin stepping, and the cells were not checked, so that figure only shows that the bench without preload measures a different circuit state.

## Sense path and write pulse

`signoff sim signoff/sram16x16.toml sense_check --corner ss_cold` (and sf_cold): a read through the access register, timing_ctrl and the replica detector, with a 45 mV split applied through 1 kohm. SAE lasted 1.82 ns at ss_cold and 1.65 ns at sf_cold, and Q settled at 1.62 V for +45 mV and at 0 V for -45 mV at both corners.

`signoff sim signoff/sram16x16.toml write_margin --corner sf_cold`: the wordline pulse of a write through the real timing path is 2.33 ns, and the shortest pulse through the same driver that writes the cell is 0.093 ns, 25 times shorter.

## March with an addressing fault

The march at tt (`signoff sim signoff/sram16x16.toml march --corner tt`) read back 512 bits, with read access 1.35 ns, a bitline split of 1639 mV, SAE 1.26 ns wide and wake to data 12.4 ns. The run took 15 minutes on one thread, about 3 of them in ngspice's subcircuit expansion. A later run of the same bench, after the wordlines were added to the saved nodes, gave the same figures and a longest delay of 0.34 ns from the addressed wordline rising to SAE rising, against the plan's budget of 0.6 ns for the replica, detector and SAE driver together. It took 12.7 minutes.

The same march on a copy patched with `tests/cases/address_alias.patch`, in which the upper predecoder takes A2 on both inputs so that words 8 to 15 fall on rows 0 to 7, read back 384 of 512 bits, and no access time was given because reads did not flip their bits. The march order therefore catches the alias that a write-all-then-read-all checkerboard misses.

## CI time

The whole of .ci/run on a clean clone with an empty HOME, run on 2026-12-25, took 1515 s on 8 cores (25 minutes) and ended in SIGNOFF OPEN with exit status 0. Of that, `signoff run` spent 1091 s on the rows and 399 s on the faults check, which reruns the power bench at tt under the planted precharge fault and passed. The previous run, made on 2026-12-24 before the fault moved to the power row, took 1195 s. The marches at sf_cold and ss_cold are the longest runs, about 17 minutes each on one thread. It was not run on a 2-core machine.

The same run's march printed the longest delay from the addressed wordline rising to SAE rising at every corner: 0.523 ns at ss_cold, 0.458 ns at sf_cold, 0.425 ns at fs_hot, 0.337 ns at tt and 0.275 ns at ff_hot, all inside the plan's budget of 0.6 ns.

## Reset after a write

`signoff sim signoff/sram16x16.toml reset --corner tt` writes six words, writes word 3 again (0x1234) at one edge and pulls RST_N low at the next, where a write of 0xBEEF to word 5 is also presented. After the two reset edges the macro wakes and reads the six words back. All 96 bits were right: the write before the reset completed, and the write presented at the reset edge was ignored. The bench was not tied to a row when this run was made; the row reset_function came later with the clock gate, and the schedule now runs as the first part of the reset_gate bench (section Reset and clock gate merged, power without preload writes).

## Planted precharge fault

The configuration's circuit fault ties the gate of every column's precharge to VSS (`tests/cases/precharge_gate_grounded.patch`), a slip copied from the standby loads of the leakage bench. `signoff sim signoff/sram16x16.toml power --corner tt` gave 0.446 mW on the clean project and 1.153 mW on a patched copy, because precharge and equalize then fight every read and every write. The power row at tt, which is the only corner of that row, therefore fails under the fault. Each run took 5 to 6 minutes on one thread. The leakage row is not the fault's target, because it is unmet at every corner and a fault must turn a passing item into a failing one.

## Nodes missing from the array

The extracted array carries the schematic's net names, as signoff gives them after LVS (XR3C4/Q becomes xr3c4_q). To see what a bench does when a node it needs is missing, a copy of the project was made in which `scripts/gen_array.py` names the cells XB0_0 to XB15_15 and the source lines LINE0 to LINE15, and the layout, LVS and extraction were rebuilt from it (`make all`, then `signoff sim signoff/sram16x16.toml leakage --corner tt` and `signoff sim signoff/sram16x16.toml march --corner tt` in the copy). Both stopped at once with an ngspice error on the first .nodeset or .ic of a missing cell node (`.nodeset v(xarray.xr0c0_qb)` and `.ic v(xdut.xcore.xarray.xr0c0_qb)`), and neither printed a figure, so every row of those benches was reported as not measured. A label renamed in the layout alone changes nothing, because the extracted nets take the schematic's names.

## Layout fault

`signoff run signoff/sram16x16_array.toml --only drc,lvs` on a copy patched with `tests/cases/layout_source_line_on_tap.patch` (the source-line contact of row 5's first cell strapped to the substrate tap of the strap beside it) passed DRC and failed LVS. The layout had 1121 nfet_01v8 against 1122 in the schematic (parallel devices counted as one) and 614 nets against 615, with VSS holding source and drain terminals that belong to the source lines. The configuration's faults check applies the same patch, and it passed in the CI runs of commits 81af044 and 95e580c.

## CI time with the drawn array

The whole of .ci/run on a clean clone of commit 81af044 with an empty HOME, run on 2026-12-25, took 33 minutes 55 seconds on 8 cores and ended with exit status 0: SIGNOFF OPEN for both the array's configuration (about 2 minutes, its faults check catching the layout fault) and the macro's (its faults check catching the precharge fault on the power row in 380 s). The processes used 10275 s of user time and 114 s of system time, 173 CPU-minutes in all, against about 25 minutes of wall time for the previous run on the schematic. The runs of the macro's configuration, summed from the times of their run folders, took 91 minutes for the five marches (17 to 20 minutes each, against about 13 to 17 on the schematic), 47 minutes for the 200 SNM runs, 7 for the penalty, 7 for the power bench, 4 for the leakage bench and 4 for the offset samples.

The same run's march printed, at tt, ss_cold, ff_hot, sf_cold and fs_hot: read access 1.37, 2.11, 1.06, 1.86 and 1.72 ns; bitline split 1202, 1206, 1269, 1317 and 865 mV; SAE 1.27, 1.88, 0.98, 1.66 and 1.63 ns wide; the longest delay from the addressed wordline to SAE 0.346, 0.523, 0.275, 0.472 and 0.448 ns, inside the plan's budget of 0.6 ns; wake to data 12.4, 13.2, 12.1, 12.9 and 12.8 ns; and a highest settled source line of 0.208, 0.261, 0.241, 0.218 and 0.037 V at its first solution.

The run was repeated on a clean clone of commit 95e580c (the march's preset sources renamed, the row study's new option, the gate frame's height taken from the cell, which leaves the GDS unchanged, and CI printing the pending list) with its processes held to six cores (`taskset -c 2-7`), because a measurement of the 2-core time held the other two. It took 38 minutes 37 seconds, ended with exit status 0 and SIGNOFF OPEN in both configurations, and printed the same figures as the run of 81af044.

The 2-core time was measured on a clean clone of commit cb1065f (the same benches and figures as 81af044), with the whole of .ci/run held to two cores (`taskset -c 0,1`) and an empty HOME, while other work ran on the remaining six. It took 1 hour 24 minutes 35 seconds, ended with exit status 0 and SIGNOFF OPEN in both configurations, and used 9194 s of user time. The five marches (about 19 minutes each) and the 200 SNM runs (about 13 seconds each) take most of it, and the faults check adds about 6 minutes. That leaves about 35 minutes of the 120 that CI allows. The run was not made on a machine that has only two cores.

## CI time with the model and the sequencer

The whole of .ci/run on a clean clone of commit e7378f0 with an empty HOME, run on 2026-12-25 with all 8 cores free of other simulations, took 40 minutes 8 seconds and ended with exit status 0: SIGNOFF OPEN for the array's configuration (its layout fault caught) and for the macro's, whose spec check took 1822 s and whose faults check took 471 s (the precharge fault on the power row, the sequencer fault on the sequencer bench and the model fault on the model row at the five corners, all caught). Every figure of the earlier benches was the same to the last printed digit as in the run of 95e580c. The model bench adds about 75 s of CPU at each corner and the flow about 50 s. The run is 10 minutes over the 30 minutes that CI aims at. The five marches set most of the spec check, and the faults check runs after it.

## CI time with the wake at its worst phase

The whole of .ci/run on a clean clone of commit 6586a64 with an empty HOME, run on 2026-12-25 with all 8 cores free of other simulations, took 34 minutes 36 seconds (2076 s) and ended with exit status 0: SIGNOFF OPEN for the array's configuration (spec 56 s, its layout fault caught) and for the macro's, whose spec check took 1592 s and whose faults check took 399 s (the precharge fault on the power row, the sequencer fault on the sequencer bench and the model fault on the model row, all caught). The only open row in both is the sleep leakage ratio. The wake bench, the clock bench and the runs at tCH and tCL are outside CI.

It was run again on a clean clone of commit 36132af, which gives the flow's two report readers one line reader, merges their failing-report tests into one list of the same cases, and changes comments and docs. That run took 36 minutes 4 seconds (2164 s; macro spec 1680 s, faults 398 s), ended with exit status 0 and SIGNOFF OPEN in both configurations with the same open row and every fault caught, and every row's value at every corner, with the worst SNM sample of each corner and the offset's sigma, was the same to the printed digit as in the run of 6586a64 (compared against the figures taken from that run's values table). It is 6 minutes over the 30 minutes that CI aims at, and 4 minutes shorter than the run of e7378f0.

An earlier run on a clean clone of commit fd129e4 failed: the SNM bench's row, whose pairs then floated, gave no value in 36 of its 200 runs, the first named at sf_cold, and samples at sf_cold ran for up to 30 minutes (failure note on the SNM row's floating pairs). It was stopped in the faults check, and its figures are not used.

## Sequencer with the falling-edge wake

The sequencer takes a wake request at the falling edge of CLK as well as at the rising edge. A falling-edge flop records a wake request (RST_N high and SLEEP low) while the state is ASLEEP or DRAIN, or WAKE with a wake count above 1. It raises SWON at once, and READY too with a wake count of 1, and the next rising edge commits the wake whatever SLEEP then is. DRAIN and WAKE end on that sample. The bench and flow runs below were made on commit 12b67eb.

`signoff sim signoff/sram16x16.toml sequencer --corner tt` compared 6309 cycles with no mismatch: the RTL at wake counts 1 and 4 and the gate netlist of `make seq` at 1, each with its forced captures (the mixed code with SLEEP low and high, a split capture of the wake each way, and at a wake count of 4 the unused codes 001, 011 and 111). The reset test found no unknown output after the first reset edge in any of the three. The same bench on a copy patched with the planted DRAIN fault gave 488 mismatches.

`signoff sim signoff/sram16x16.toml sequencer_flow --corner tt` routed the sequencer with no violation, a worst setup slack of 0.1125 ns and a worst hold slack of 0.3132 ns over the slow and fast corners with the 5% derate. The worst setup path is the rise of READY from the falling-edge flop. The same run's timing script gave the setup and hold of the two asynchronous inputs at the block's pins. Each input is launched at the edge that captures it, and the times include the derate, the clock uncertainty (0.2 ns for setup, 0.05 ns for hold), the routed clock tree and the extracted wiring.

| Input | Capturing edge | Setup, slow (ns) | Hold, slow (ns) | Setup, fast (ns) | Hold, fast (ns) |
|---|---|---|---|---|---|
| SLEEP | rising | 0.783 | 0.115 | 0.278 | 0.101 |
| SLEEP | falling | 0.294 | 0.408 | 0.191 | 0.157 |
| RST_N | rising | 0.554 | 0.071 | 0.240 | 0.093 |
| RST_N | falling | 0.421 | 0.241 | 0.219 | 0.103 |

The slow corner is the kit's ss Liberty at -40 C and 1.60 V, the fast corner its ff Liberty at 100 C and 1.95 V. A wake request that misses a falling edge by more than SLEEP's setup to it is taken at the next rising edge, one half period later, and that is the worst phase of the wake.

`signoff sim signoff/sram16x16.toml march --corner tt --out build/work/sequencer/march_tt`, run on commit 15bc786, whose sequencer netlist is the same, read back 512 of 512 bits, with read access 1.374 ns, a bitline split of 1193 mV, SAE 1.27 ns wide and wake to data 12.4 ns. Its SLEEP falls 1 ns before a rising edge, after the falling edge, so the wake is taken at the rising edge as before. The run took about 18 minutes on one thread.

## Wake at its worst phase

The wake bench (`benches/wake.sp`, run by `make wake`, never in CI) simulates the whole macro, with the same netlists as the march, from the sleeping state. Reset puts the sequencer to sleep, every source line is preset to its settled value for 2 ns as in the march, the cells hold the checkerboard, and the output latches hold 0x5555, the complement of word 0 (0xAAAA). A read of word 0 is presented at every edge, so the first edge at which READY is high reads it and every Q bit flips. Each run drops SLEEP once, at a time given by the deck, and `scripts/wake.py` measures t_wake as the specification defines it, from SLEEP falling through 50% to every Q bit within 10% of its rail for the rest of the read's cycle. It also finds the clock edge that took the request (the last edge before READY rises) and the lead, the time from SLEEP's fall to the rising edge of the first read. The deck sweeps SLEEP over one period in steps of 1 ns (tt only) and then bisects around the rising edge at 45 ns and the falling edge at 40 ns, from 1.08 ns before to 0.2 ns after each, to 10 ps. All runs of a corner share one ngspice process, and each takes about 2 minutes on one thread.

The runs were made on commit 07394f8, whose sequencer samples SLEEP on both edges and whose stimulus moves RST_N midway between a falling edge and the next rise, with the extracted array, one ngspice thread a corner, on 2026-12-25:

    make -o benches/wake_phases.sp -j6 build/wake/tt.log build/wake/ss_cold.log build/wake/ff_hot.log build/wake/sf_cold.log build/wake/fs_hot.log
    make wake
    make wake-record

Each corner took 35 to 55 minutes. `make wake-record` copied the record to `benches/wake_runs.csv` and wrote the march's table from it (commit fd129e4).

| Corner | Rising edge takes SLEEP up to | Falling edge takes SLEEP up to | Worst phase (after CLK rise) | Lead to the first read edge | t_wake, worst |
|---|---|---|---|---|---|
| tt | 44.760 ns (missed from 44.770) | 39.800 ns (missed from 39.810) | 4.807 ns | 15.193 ns | 16.601 ns |
| ss_cold | 44.630 ns (missed from 44.640) | 39.690 ns (missed from 39.700) | 4.698 ns | 15.302 ns | 17.466 ns |
| ff_hot | 44.830 ns (missed from 44.840) | 39.840 ns (missed from 39.850) | 4.846 ns | 15.154 ns | 16.287 ns |
| sf_cold | 44.670 ns (missed from 44.680) | 39.720 ns (missed from 39.730) | 4.727 ns | 15.273 ns | 17.141 ns |
| fs_hot | 44.720 ns (missed from 44.730) | 39.760 ns (missed from 39.770) | 4.767 ns | 15.233 ns | 16.996 ns |

The rising edge is at 45 ns and the falling edge at 40 ns, so SLEEP's setup to the falling edge that just takes it is 0.16 to 0.31 ns, and to the rising edge 0.17 to 0.37 ns, counted from the source's nominal fall to the nominal edge, to the bisection's 10 ps. The worst wake over the five corners is 16.287 to 17.466 ns, under the 20 ns limit at every corner, with 2.53 ns to spare at ss_cold.

A request that misses the falling edge waits for the next rising edge, and the read is accepted at the rising edge after that, so the worst phase is just after the falling edge's capture, and the wake is 15 ns plus the falling edge's setup plus the read. A request that misses the rising edge is taken by the falling edge half a period later and reads at the next rising edge, 10 ns sooner. Falls between the two captures of the rising edge (44.64 to 44.72 ns at ss_cold) raise SWON at the rising edge and READY only at the falling edge, the split capture that the sequencer resolves, and their wake is that of a falling-edge take.

The sweep at tt (SLEEP's fall, its phase after the preceding CLK rise, the edge that took it, and t_wake):

| SLEEP falls (ns) | Phase after CLK rise (ns) | Taken by | Lead (ns) | t_wake (ns) |
|---|---|---|---|---|
| 35.000 | 9.997 | falling edge at 40.0 ns | 10.003 | 11.399 |
| 36.000 | 0.997 | falling edge at 40.0 ns | 9.003 | 10.399 |
| 37.000 | 1.997 | falling edge at 40.0 ns | 8.003 | 9.399 |
| 38.000 | 2.997 | falling edge at 40.0 ns | 7.003 | 8.399 |
| 39.000 | 3.997 | falling edge at 40.0 ns | 6.003 | 7.399 |
| 40.000 | 4.997 | rising edge at 45.0 ns | 15.003 | 16.411 |
| 41.000 | 5.997 | rising edge at 45.0 ns | 14.003 | 15.411 |
| 42.000 | 6.997 | rising edge at 45.0 ns | 13.003 | 14.411 |
| 43.000 | 7.997 | rising edge at 45.0 ns | 12.003 | 13.411 |
| 44.000 | 8.997 | rising edge at 45.0 ns | 11.003 | 12.411 |

The fall at 35.000 ns comes 3 ps before the clock's 50% crossing, which the 100 ohm and the pin's load delay, so its phase reads 9.997 ns. At tt the falling edge took SLEEP up to 39.800 ns and missed it from 39.810 ns, and the rising edge took it up to 44.760 ns and missed it from 44.770 ns. The worst phase, 4.807 ns, gives 16.601 ns.

From the edge that took the request, every source line was below 20 mV within 0.881 ns at tt, 1.386 ns at ss_cold, 0.683 ns at ff_hot, 1.098 ns at sf_cold and 0.888 ns at fs_hot (the longest over the runs taken by a falling edge), well inside the 4.3 ns that a falling-edge wake leaves before the next rising edge.

### The march at the worst phase

A deck gets only .param vdd and .temp from signoff, so the march reads its temperature through a B-source (`temper`) in `benches/wake_phases.sp`, a table of leads keyed by supply and temperature that `scripts/wake.py table` writes from the committed record `benches/wake_runs.csv`. A parameter expression cannot read `temper` (ngspice stops with "Undefined parameter [temper]"), and alterparam with reset would read the whole macro again. After the sleeping operating point, the control section reads the lead, stops with a note when no row matches, and replaces SLEEP's PWL (`alter @vsleep[pwl]`) with the same 125 ps ramps at the new time. The corners of a PWL source are breakpoints of the transient, so the edge stays a clean ramp: in a short deck under signoff the altered fall crossed 50% within 3 ps of its nominal time, the delay of the 100 ohm and 5 fF at the pin. The lead is that of the worst run less 50 ps, so that the sampling edge misses the fall cleanly, and the march's fall comes 50 ps after the worst run's. ss_cold and sf_cold share 1.62 V and -40 C, so their row takes the shorter of their two leads, which misses the edge at both. That is sf_cold's, 15.273 ns less 50 ps, 15.223 ns: SLEEP crosses 50% at 39.781 ns, 50 ps after sf_cold's worst run and 79 ps after ss_cold's, so the march's wake at ss_cold is about 0.08 ns short of the bench's worst there, 17.466 ns.

`scripts/march.py` takes the wake request from SLEEP's own 50% crossing, and refuses the wake time when READY rises before the clock edge ahead of the first read, that is, when an edge earlier than the worst took the request.

`signoff sim signoff/sram16x16.toml march --corner tt --out build/work/main/march_tt`, run on commit 07394f8 on 2026-12-25 (its table's row for tt is the same as that of fd129e4), read back 512 of 512 bits with the lead 15.143 ns, and gave wake to data 16.578 ns, 23 ps short of the bench's worst at tt, with read access 1.384 ns. It took about 30 minutes on one thread.

The whole CI runs of commits 6586a64 and 36132af (section CI time with the wake at its worst phase) ran the march at the five corners at the worst phase of the committed table. Every corner read back 512 of 512 bits, and the wake row was met everywhere:

| Corner | Lead (ns) | Wake to data, march (ns) | Worst of the wake bench (ns) |
|---|---|---|---|
| tt | 15.143 | 16.578 | 16.601 |
| ss_cold | 15.223 | 17.391 | 17.466 |
| ff_hot | 15.104 | 16.173 | 16.287 |
| sf_cold | 15.223 | 17.072 | 17.141 |
| fs_hot | 15.183 | 16.944 | 16.996 |

The march's figure is 23 to 114 ps short of the bench's worst. Its fall comes 50 ps after the worst run's, and 79 ps after it at ss_cold, where the shared row takes sf_cold's lead. What is left, from 27 ps longer at tt to 64 ps shorter at ff_hot, was not traced. The two benches reach the first read from different states: the bench reads word 0 into latches that hold its complement, the march reads after its own writes and reads.

## Wake at the longest low time

The datasheet lets CLK stay high for tCH = 4 ns, so the low phase can last 6 ns, and a fall of SLEEP that just misses the falling edge then waits 1 ns longer for the rising edge that takes it than at the even duty. The march and the wake bench therefore run CLK high for exactly 4 ns (`make all` writes both stimuli with `--high-ns 4`), and `scripts/wake.py table --high-ns 4` moves each corner's worst run of the committed record, made at the even duty, 1 ns earlier with the falling edge, so that its lead and its wake grow by 1 ns. The script refuses a corner whose worst run was not a fall that just missed the falling edge, since only such a run moves with that edge.

The issue "CI on two cores" records the wake bench at ss_cold on commit c7a820a, after the device change: 18.455 ns at the even duty with SLEEP falling 4.69 ns after the rising edge, and 19.455 ns with CLK high for 4 ns, falling 3.69 ns after it. The phase moved with the falling edge by exactly 1 ns. One more corner was bisected to confirm it, sf_cold, whose lead the march's row for 1.62 V and -40 C takes, on commit 0c32685 (the netlists of c7a820a), outside CI, on the extracted array, in 2914 CPU seconds on one thread:

    make build/wake/sf_cold.log
    python3 scripts/wake.py check build/wake/sf_cold/spec/wake/sf_cold --vdd 1.62 --report

| sf_cold | Falling edge takes SLEEP up to | Rising edge takes SLEEP up to | Worst phase | Worst lead | Worst t_wake |
|---|---|---|---|---|---|
| record, even duty, commit 07394f8 | 39.720 ns | 44.670 ns | 4.727 ns | 15.273 ns | 17.141 ns |
| table moved to CLK high 4 ns | | | 3.727 ns | 16.273 ns | 18.141 ns |
| bench, CLK high 4 ns, commit 0c32685 | 38.710 ns (missed from 38.720) | 44.670 ns (missed from 44.680) | 3.720 ns | 16.280 ns | 19.016 ns |

The falling edge's capture moved by 1.000 ns with the edge, to the bisection's 10 ps, and the rising edge's did not move. The march's lead at 1.62 V and -40 C, 16.223 ns, puts SLEEP's fall 57 ps after the bench's worst run, so the sampling edge misses it. The wake itself is 0.88 ns longer than the moved record's 18.141 ns, which is the slower periphery of the device change, and the march measures that itself. Every source line was below 20 mV within 1.244 ns of the edge that took the request.

The march at ss_cold with this stimulus and table, `signoff sim signoff/sram16x16.toml march --corner ss_cold` on commit 0c32685, outside CI, on the extracted array (1145 CPU seconds, 2.35 GB peak), read back 512 of 512 bits with wake to data 19.377 ns, 0.08 ns short of the bench's 19.455 ns because the shared row takes sf_cold's lead, and read access 3.068 ns. The margin to the 20 ns limit is 0.62 ns there. The march at the other corners is in the CI run of this issue.

## Clock high and low time

The read and write registers are cleared only while CLK is high, so the macro needs a minimum high time. The clock bench (`benches/clock.sp`, `make tch-search`, never in CI) writes words 0 and 1, reads them, writes their inverses and reads them again, all back to back, so that every order of accesses follows another and each of the three counted reads flips every bit. The stimulus sets the high time by the parameter clock_high_ns, so one deck runs at several. At ss_cold:

    make tch-search TCH_SEARCH_NS=2,2.5,2.75,3,3.5
    signoff sim build/wake/wake.toml clock --corner ss_cold --at clock_high_ns=5,4 -j 1 --out build/wake/clock_check_ss_cold

| CLK high (ns) | Bits right of 48 | Read access (ns) |
|---|---|---|
| 2.0 | 32, no counted read moved Q | |
| 2.5 | 32, no counted read moved Q | |
| 2.75 | 48 | 2.153 |
| 3.0 | 48 | 2.094 |
| 3.5 | 48 | 2.138 |
| 4.0 | 48 | 2.137 |
| 5.0 | 48 | 2.094 |

The shortest high time that works at ss_cold is thus between 2.5 and 2.75 ns (failure note on reads lost with a short clock high time). The proposed minimum is tCH = 4 ns, 1.25 ns (45%) over the shortest that works.

The proposed minimum low time is tCL = 4 ns. A wake request taken at a falling edge raises SWON and READY, and the next rising edge accepts a read, so the source lines must be back at VSS within the low phase less the sequencer's clock-to-output. The wake bench found every line below 20 mV at most 1.386 ns after the falling edge at ss_cold, including that clock-to-output. Asleep the precharge is off and the pairs float, held within 4 mV of VDD by the precharge devices' off current (leakage bench, attempt 7 of the sleep leakage ratio), and from VSS, the lowest level that a floating pair can reach, the precharge restores both lines of every pair within 0.65 ns of SWON's rise (restore bench, worst at sf_cold), inside the same low phase. The low phase also releases DONE_N (HOLD falls with CLK), and the access registers need their recovery time before the next rising edge, and a precharge that an access started late in the high phase finishes in it. With CLK low for exactly 4 ns (high 6 ns, period 10 ns), two runs at ss_cold on the extracted array were made on commit aa5d4ca on 2026-12-25, outside CI, from copies in build/tcl:

    python3 scripts/march.py stim march build/tcl/march_tcl_stim.sp --high-ns 6
    python3 scripts/wake.py deck benches/march.sp build/tcl/march_tcl_stim.sp build/tcl/march_tcl.sp
    python3 scripts/wake.py config signoff/sram16x16.toml build/tcl/tcl.toml --tch-deck build/tcl/march_tcl.sp
    signoff sim build/tcl/tcl.toml march_tch --corner ss_cold --out build/tcl/march_ss_cold
    python3 scripts/march.py stim wake build/tcl/wake_tcl_stim.sp --high-ns 6
    sed 's#^\.include \$ROOT/benches/wake_stim.sp$#.include $ROOT/build/tcl/wake_tcl_stim.sp#' benches/wake.sp > build/tcl/wake_tcl.sp
    signoff sim build/tcl/tcl_wake.toml wake_tcl --corner ss_cold --at wake_rise=0 --out build/tcl/wake_ss_cold

where build/tcl/tcl_wake.toml includes signoff/sram16x16.toml and adds a bench wake_tcl with the deck build/tcl/wake_tcl.sp and the wake bench's post command. The march read back 512 of 512 bits with read access 2.099 ns, a bitline split of 1204 mV and SAE 1.90 ns wide, so every access of the march works with a 4 ns low phase. Its SLEEP fall at the table's lead now comes before the falling edge, 6 ns after the rise, which takes it, so the march refused its wake time as one taken a sampling edge early. That wake is the one that needs the low phase, and the wake bench measured it: with the falling edge at 41 ns and the first read at 45 ns, the falling edge took SLEEP up to 40.690 ns, and that run gave valid data 6.476 ns after SLEEP's fall, every source line below 20 mV 1.386 ns after the falling edge, inside the 4 ns low phase. A fall missed by the falling edge waits for the rising edge, and the worst wake at this duty cycle is 16.466 ns. The march took about 15 minutes and the 9 runs of the wake bench about 13 minutes, each on one thread.

The march at ss_cold with CLK high for exactly 4 ns (period 10 ns), at the worst phase of the table:

    make tch-march

`make tch-march` ran on the extracted array on commit 07394f8, whose table held ss_cold's own lead less 50 ps (15.252 ns) for 1.62 V and -40 C, on 2026-12-25 and took about 30 minutes on one thread. It read back 512 of 512 bits, with read access 2.150 ns, a bitline split of 1204 mV, SAE 1.87 ns wide, wordline to SAE 0.560 ns, and wake to data 17.421 ns at the worst phase. So CLK high for 4 ns serves every access of the march at ss_cold. The table committed since (fd129e4) moves that fall 29 ps later; the march was not run again with CLK high for 4 ns.

## Standby current at the pins, before any change

The standby bench (benches/standby.sp) gives each supply group of the macro its own grounded source and reads the current of each, averaged over the last 30 ns of a 200 ns interval with the clock stopped, awake and then asleep, and over 80 ns with the clock running at 100 MHz asleep. These runs are on commit c0919d5, which holds the bench and the supply groups and no change to any device, made on 2026-12-26 with one run a corner, on the extracted array with every other block as its transistor schematic:

    signoff sim signoff/sram16x16.toml standby --corner C --at temp=85 --out /tmp/base/C
    signoff sim signoff/sram16x16.toml standby --corner tt --out /tmp/base/tt

Supply current in nA at 85 C, clock stopped, by group:

| Corner | State | Sequencer | Registers | Decoder | Column | Control | Array | Macro |
|---|---|---|---|---|---|---|---|---|
| tt | awake | 0.45 | 0.93 | 334.7 | 293.7 | 96.5 | 1.43 | 727.8 |
| tt | asleep | 0.44 | 0.69 | 334.7 | 277.8 | 98.1 | 1.53 | 713.3 |
| ss_cold | awake | 0.45 | 0.63 | 31.4 | 48.8 | 9.8 | 0.58 | 91.6 |
| ss_cold | asleep | 0.35 | 0.35 | 31.4 | 38.0 | 9.7 | 0.97 | 80.8 |
| ff_hot | awake | 1.88 | 5.49 | 3518 | 2370 | 1027 | 6.05 | 6928 |
| ff_hot | asleep | 1.85 | 5.30 | 3518 | 2328 | 1138 | 3.57 | 6995 |
| sf_cold | awake | 0.73 | 1.81 | 64.8 | 57.3 | 18.5 | 5.86 | 149.0 |
| sf_cold | asleep | 0.67 | 1.57 | 64.8 | 44.3 | 19.3 | 2.24 | 132.9 |
| fs_hot | awake | 1.21 | 3.82 | 765.7 | 927.9 | 234.8 | 0.37 | 1934 |
| fs_hot | asleep | 1.15 | 3.61 | 765.7 | 888.6 | 235.4 | 2.10 | 1896.5 |

With the clock running at 100 MHz asleep, at tt and 25 C, the macro drew 25.45 uA: 21.29 uA in the registers, 3.36 uA in the sequencer, 0.77 uA in the control and under 0.03 uA in the rest. At tt and 25 C with the clock stopped it drew 40.8 nA awake and 33.7 nA asleep. The awake row (100 nA) was met only at ss_cold, the asleep row (20 nA) at no corner, and the running-clock row (5 uA) not at tt. The first run at tt and 85 C was stopped by the kernel's out-of-memory killer while eleven runs of the whole macro shared the machine (each holds about 2.3 GB), and was run again with fewer beside it; the runs at ss_cold and sf_cold at their own -40 C, which no row needs, ran out of their 30 minutes under that load and were not repeated. CI runs at most eight at once, about 19 GB. Every run found the state that its window assumes (SWON, READY, the access flags and SAE, and Q holding word 1) and every sleeping source line within 0.7 mV of its preset value. Each stopped window's total was within 2% of the 30 ns before it, except at tt and 25 C (4.4% awake, 2.2% asleep), where the currents are smallest.

### Device listing before the change

The device listing deck (benches/standby_devices.sp, written by scripts/standby_devices.py from the standby deck) runs the same stimulus, saves every transistor's channel current 1 ns before the end of each stopped window, and sorts the devices by the current each draws from its group's supply. On commit c0919d5 with the listing fixes of commits 2a2865c and 0975c1a applied (the deck's saved nodes, the listing's window end and the direction of each device's current), at ff_hot and fs_hot at 85 C, on the extracted array:

    signoff sim signoff/sram16x16.toml standby_devices --corner C --at temp=85 --out /tmp/base/dev_C

The channel currents drawn from the supplies add up to 6911 nA awake and 6975 nA asleep at ff_hot, and 1931 and 1891 nA at fs_hot, against the standby bench's 6928, 6995, 1934 and 1897 nA. The listing counts channel currents only, so the groups of the kit's flip-flops, whose junction and gate currents are a large part of a few nA, come out a few nA off, some below zero; the listing ranks devices and the bench gives the figures. Asleep, by cell kind (nA):

| Cell | ff_hot | fs_hot | Largest device |
|---|---|---|---|
| wl_driver, 17 | 2321 | 468 | output pull-up, pfet_01v8 3.0/0.15 um, 137 nA each at ff_hot |
| dout_latch, 16 | 2041 | 780 | Q pull-up, pfet_01v8 2.0/0.15 um, 95 nA each at ff_hot |
| predecoder, 3 | 1196 | 298 | output inverters' pull-ups, pfet_01v8 2.0/0.15 um, 95 nA each at ff_hot |
| replica_sense | 391 | 85 | SAE driver pull-up, pfet_01v8 6.0/0.15 um, 239 nA at ff_hot |
| timing_ctrl | 391 | 101 | WEN and WLEN drivers' pull-ups, pfet_01v8 3.0 and 2.0/0.15 um |
| sleep_driver | 357 | 50 | the 8 um pfet_01v8 output pull-up alone |
| write_driver, 16 | 295 | 118 | data inverter pull-up, pfet_01v8 0.84/0.15 um, 37 nA each at ff_hot |

Every leader is a regular-threshold PMOS whose gate sits at its source while its drain is low, which is what the device choice of this issue replaces. The kit's flip-flops of the registers and the sequencer draw 19.9 and 6.1 nA at ff_hot, the array 2.3 nA.

### Device listing after the change

The same listing on commit 2a2865c (sorted again by the script of commit 0975c1a), on the extracted array, with every periphery device that is off in standby made a low-leakage one (`signoff sim signoff/sram16x16.toml standby_devices --corner C --at temp=85 --out /tmp/post/dev_C`), at 85 C. Asleep, the largest kinds (nA):

| Cell | ff_hot | fs_hot |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1, 23 | 4.98 | 2.96 |
| dout_latch, 16 | 2.12 | 2.06 |
| array | 1.55 | 0.30 |
| precharge, 17 | 1.04 | 2.03 |
| precharge_gate | 0.54 | 0.68 |

The largest single device asleep is the precharge gate's pfet_01v8_hvt 0.42/0.15 um pull-up, which is on and holds PCH_N high, 0.54 nA at ff_hot and 0.68 nA at fs_hot. The precharge devices keep the regular pfet_01v8: their off current holds the floating pairs at VDD, at most 0.033 nA a device at ff_hot and 0.064 nA at fs_hot.

## Access registers powered up set, after the clock gate

The clock gate runs the registers' clock only while READY is high or RST_N is low, so the power-up bench (benches/powerup.sp, both access registers set at time zero, then the reset schedule) was run at tt on commit 2a2865c, and on commit c0919d5 before the change, outside CI, on the extracted array:

    signoff sim benches/powerup.toml powerup --corner tt --out /tmp/val/powerup_tt

| Commit | Bits read back after reset | WLEN before the first edge | Mean supply current, 1 to 4.9 ns |
|---|---|---|---|
| c0919d5 | 96 of 96 | high, 1.80 V | 177.7 uA |
| 2a2865c | 96 of 96 | low, under 0.1 mV | 163.2 uA |

The first edge clears both registers in both runs. With the wordline ended by SAE, the SAE latch of the replica detector, which powered up set in this run, holds WLEN low, so the write that both registers hold at power-up reaches no cell. A copy of the run's deck that saved every device current from 4.3 to 4.5 ns gave a supply current of 1.67 uA at 4.5 ns, so the mean over the first 4 ns is almost all the settling of the nodes from their power-up state. The crossing runs note's 9.71 uA at tt, from commit 5073d08, no longer holds on c0919d5; the other four corners were not run again.

### At the five corners

The power-up bench ran again at the five corners on commit 0d5aa49, whose netlists are those of c7a820a (the clock gate, the wordline ended by SAE and the high-threshold periphery), outside CI, on the extracted array, one run a corner on one thread:

    signoff sim benches/powerup.toml powerup --corner C --out build/powerup/C

| Corner | Bits read back after reset | WLEN before the first edge | WEN before the first edge | DONE_N before the first edge | Mean supply current, 1 to 4.9 ns | CPU time | Peak memory |
|---|---|---|---|---|---|---|---|
| tt | 96 of 96 | low, 0.10 mV | high | high, 1.798 V | 163.2 uA | 205 s | 2.34 GB |
| ss_cold | 96 of 96 | low, under 1 uV | high | high, 1.619 V | 0.55 uA | 221 s | 2.34 GB |
| ff_hot | 96 of 96 | low, under 1 uV | high | high, 1.978 V | 2.81 uA | 223 s | 2.34 GB |
| sf_cold | 96 of 96 | low, under 1 uV | high | high, 1.619 V | 11.7 uA | 319 s | 2.34 GB |
| fs_hot | 96 of 96 | low, 0.26 mV | high | high, 1.619 V | 220.0 uA | 281 s | 2.34 GB |

Both registers read high at 20 ps and still at 4.9 ns at every corner, so the write that both hold at power-up keeps WEN high until the first edge, and the SAE latch holds WLEN low, so the write reaches no cell. The first edge clears both registers and every word written after the reset reads back. The mean current over the first 4 ns ranges from 0.55 uA to 220 uA because it is the settling of the nodes from the power-up state that the operating point gives each corner, not a standing current; at tt a copy that saved every device current gave 1.67 uA at 4.5 ns (section above). These figures replace the table of the crossing runs note, which predates the clock gate.

## CI time with the standby rows

The whole of .ci/run on a clean clone of commit 0975c1a with an empty HOME and the shared folder beside it, run on 2026-12-26, took 4805 s on 8 cores (80 minutes 5 seconds) and ended with exit status 0: SIGNOFF OPEN for both configurations, with only the sleep leakage ratio open, as the pending list says. Of that, `signoff run` on the macro spent 4055 s on the rows and 602 s on the faults check, whose three planted faults each failed their row. The run of 36132af before it took 36 minutes; the standby bench (six runs of 13 to 22 minutes each on one thread), the clock-gate bench and the reset bench's new row add the rest, and the slower high-threshold periphery lengthens every run of the macro. This is well over the specification's aim of 30 minutes. It was not run on a 2-core machine.

The same run's march, on the extracted array, printed at tt, ss_cold, ff_hot, sf_cold and fs_hot: read access 1.92, 3.07, 1.45, 2.67 and 2.38 ns; bitline split 1391, 1364, 1384, 1384 and 1047 mV; the longest delay from the addressed wordline to SAE 0.426, 0.713, 0.318, 0.620 and 0.544 ns; the wordline's fall after SAE 0.530, 0.789, 0.408, 0.687 and 0.652 ns; and wake to data 17.1, 18.4, 16.6, 18.0 and 17.6 ns. The plan's budgets of 0.6 ns from the wordline to SAE and of 3.0 ns for the whole read access are exceeded at ss_cold (0.713 and 3.07 ns), and the first also at sf_cold (0.620 ns); the specification's limit of 4.5 ns and its stretch of 3.5 ns are met.

## Sense path and write pulse after the device change

The sense-path and write-margin benches have no row, so CI does not run them. On commit 0975c1a, on the schematic:

    signoff sim signoff/sram16x16.toml sense_check --corner ss_cold --out /tmp/val/sense_ss_cold   (and sf_cold)
    signoff sim signoff/sram16x16.toml write_margin --corner sf_cold --out /tmp/val/wm_sf

With a 45 mV split applied through 1 kohm, SAE lasted 1.95 ns at ss_cold and 1.78 ns at sf_cold, and Q settled at 1.62 V for +45 mV and at 0 V for -45 mV at both corners. The designed write pulse at sf_cold is 2.51 ns and the shortest pulse through the same driver that writes the cell 0.105 ns, 24 times shorter.

## Clock high time after the device change

The registers' clock now passes through the clock gate, and the high-threshold periphery lengthens the access, so the clock bench ran again at ss_cold on commit 0975c1a, outside CI, on the extracted array:

    make tch-search TCH_SEARCH_NS=3,3.5,4 TCH_CORES=3

| CLK high (ns) | Bits right of 48 | Read access (ns) |
|---|---|---|
| 3.0 | 48 | 3.068 |
| 3.5 | 48 | 3.059 |
| 4.0 | 48 | 3.059 |

Every high time from 3.0 ns works, so the stated tCH = 4 ns keeps at least 1 ns over the shortest that works; high times under 3.0 ns were not run.

The march at ss_cold with CLK high for exactly 4 ns (`make tch-march`, on commit 0975c1a, outside CI, on the extracted array, about 20 minutes on one thread) read back 512 of 512 bits, with read access 3.068 ns, a bitline split of 1364 mV, SAE 2.04 ns wide, wordline to SAE 0.713 ns, the wordline's fall 0.789 ns after SAE and wake to data 18.377 ns at the worst phase of the table.

## Off currents behind the sizes

Several schematic comments give a device's off current as the reason for its length. A hand run of a deck of single devices (ngspice 45, the kit's ff section, 1.98 V, 85 C, gmin 1e-16, gate at source, the drain at the other rail), made on 2026-12-26 outside the repository, gave:

| Device | Off current |
|---|---|
| pfet_01v8_hvt 0.84/0.18 um | 4.5 pA |
| pfet_01v8_hvt 0.84/0.15 um | 70.7 pA |
| nfet_01v8 0.42/0.18 um | 5.3 pA |
| nfet_01v8 0.42/0.15 um | 13.4 pA |
| nfet_01v8 4.0/0.15 um | 368 pA |
| nfet_01v8 4.0/0.25 um | 28.5 pA |
| pfet_01v8 0.84/0.3 um | 1.27 pA |
| nfet_01v8 0.42/0.3 um | 14.9 pA |

The predecoder's and the precharge gate's comments agree with these. The timing control's comment on its delay chains said "under 1 pA" and now gives the 1.3 pA of this run. The registers' comment gave the clock gate's delay at two sizes from a run whose record was lost, and now gives the reason alone.

## March with CLK high for tCH, from the held state

The march now runs CLK high for 4 ns (section Wake at the longest low time) and starts its own transient from the held control and cells (uic) instead of a second operating point. The first operating point, which gives the settled source lines for the presets and the cell-split check, is unchanged. Before is the CI run of 0975c1a (the netlists of c7a820a, CLK high for 5 ns, both operating points). After is `signoff sim signoff/sram16x16.toml march --corner C --out build/uic/C` on commit 31d7897's decks, outside CI, on the extracted array, five runs at once on a machine running eight simulations:

| Corner | Read access (ns) | Bitline split (mV) | Wordline to SAE (ns) | Wordline fall after SAE (ns) | Wake to data (ns) | Bits | CPU s | Peak memory |
|---|---|---|---|---|---|---|---|---|
| tt | 1.92 / 1.919 | 1391 / 1392 | 0.426 / 0.426 | 0.530 / 0.529 | 17.1 / 18.124 | 512 / 512 | 1160 | 2.35 GB |
| ss_cold | 3.07 / 3.064 | 1364 / 1364 | 0.713 / 0.712 | 0.789 / 0.789 | 18.4 / 19.372 | 512 / 512 | 1071 | 2.35 GB |
| ff_hot | 1.45 / 1.454 | 1384 / 1396 | 0.318 / 0.322 | 0.408 / 0.411 | 16.6 / 17.592 | 512 / 512 | 1209 | 2.35 GB |
| sf_cold | 2.67 / 2.671 | 1384 / 1384 | 0.620 / 0.619 | 0.687 / 0.689 | 18.0 / 18.957 | 512 / 512 | 1404 | 2.35 GB |
| fs_hot | 2.38 / 2.384 | 1047 / 1013 | 0.544 / 0.544 | 0.652 / 0.652 | 17.6 / 18.633 | 512 / 512 | 1094 | 2.35 GB |

The wake grows by 0.94 to 1.03 ns at every corner, the 1 ns by which the worst fall moved with the falling edge. The march at tt and ss_cold with CLK high for 4 ns and both operating points (the deck of commit 0c32685, run outside CI for the step-limit check below and for the section Wake at the longest low time) gave read access 1.926 and 3.068 ns and wake 18.132 and 19.377 ns, so starting from the held state shortens the worst read by 7.7 ps at tt and 4.8 ps at ss_cold, and the wake by 5 ps. The nodes that no .ic holds start at 0 V and some of them, charged by leakage alone, have not reached their operating-point level when the reads are made; which node it is was not traced. At ff_hot and fs_hot the same copy with both operating points (build/exp/march_op_start.sp, run alone beside one other run) gave the figures of the table to 0.3 ps in read access and 2 ps in SAE width, and took 1370 and 1190 CPU seconds against 1209 and 1094 with uic on a busier machine, so the second operating point, which fell to gmin stepping at those two corners, costs about 2 to 3 minutes a run there. In the CI run of 31d7897 the march's one remaining operating point fell to gmin stepping at tt, ff_hot and fs_hot and solved directly at ss_cold and sf_cold. The split at fs_hot, 1013 mV, is the same with both starts, so its fall from 1047 mV comes with the longer low phase; its cause was not traced. It stays ten times the 100 mV limit.

A copy of the march at tt with the transient's step limit raised from 100 ps to 250 ps (build/exp/march_tmax.sp) saved 11% of its CPU time but moved read access from 1.926 to 1.959 ns and the split from 1392 to 1366 mV, so the step limit stays at 100 ps.

## CI on two cores

A CI run has 120 minutes and the project's machines are set at 2 cores, so the simulation of both configurations has a budget of 170 CPU-minutes. The CPU time of a run is read from its folder under build/signoff/NAME (the deck's creation to the last file written), summed by bench, with the faults' reruns in their own rows. Peak memory is the largest resident size that GNU time reports for one `signoff sim` of the bench (`/usr/bin/time -f %M`), from the runs of this issue named in the sections above and below; the whole-macro netlist with the kit's models holds 2.32 GB loaded, before any analysis, so every whole-macro bench peaks at 2.34 to 2.35 GB whatever it saves, and eight at once hold about 19 GB of the 24 GB.

Before, commit c7a820a, the macro's configuration on 8 quiet cores (the issue "CI on two cores"; peak memory from runs of the same decks on commit 0d5aa49 or c7a820a, except standby and reset, whose figures the issue gives):

| Bench | Runs | CPU s | Longest run, s | Peak memory |
|---|---|---|---|---|
| march | 5 | 4625 | 1061 (sf_cold) | 2.35 GB |
| snm | 200 | 4420 | 88 | 0.17 GB |
| standby | 6 | 3090 | 547 (tt at 25 C) | 3.0 GB (ff_hot) |
| reset | 5 | 1118 | 302 | 2.3 GB |
| clock_gate | 5 | 943 | 255 | not measured, the reset bench's netlist |
| power | 1 | 410 | 410 | 2.34 GB |
| model, bitline_restore, penalty, leakage, sa_offset, sequencer | 58 | 1385 | 261 | 2.34 GB (penalty), 1.92 GB (bitline_restore), 1.38 GB (model, leakage), 0.13 GB (sa_offset), 0.10 GB (sequencer) |
| Rows in all | | 16000, 267 minutes | | |

After, the CI run of this issue (commit 31d7897, `taskset -c 0,1`, the section below):

| Configuration | Bench | Runs | CPU s | Longest run, s | Peak memory |
|---|---|---|---|---|---|
| macro | march | 5 | 6744 | 1521 (sf_cold) | 2.35 GB |
| macro | snm | 200 | 1771 | 20 | 0.17 GB |
| macro | reset_gate | 5 | 1644 | 371 (sf_cold) | 2.34 GB |
| macro | standby | 5 | 840 | 194 (ff_hot) | 2.34 GB |
| macro | standby_clocked | 1 | 280 | 280 (tt) | 2.35 GB |
| macro | model | 5 | 421 | 94 (tt) | 1.38 GB |
| macro | penalty | 1 | 385 | 385 (ss_cold) | 2.34 GB |
| macro | bitline_restore | 5 | 364 | 80 (tt) | 1.92 GB |
| macro | leakage | 5 | 348 | 88 (ss_cold) | 1.38 GB |
| macro | power | 1 | 268 | 268 (tt) | 2.35 GB |
| macro | sa_offset | 40 | 252 | 9 | 0.13 GB |
| macro | sequencer_flow | 1 | 99 | 99 | 0.59 GB |
| macro | sequencer | 1 | 1 | 1 | 0.10 GB |
| macro | faults: circuit_model (model at five corners) | 5 | 924 | 216 (sf_cold) | 1.38 GB |
| macro | faults: precharge_gate_grounded (power at tt) | 1 | 281 | 279 (tt) | 2.35 GB |
| macro | faults: drain_ignores_sleep (sequencer) | 1 | 1 | 1 | 0.10 GB |
| array | leakage | 5 | 436 | 107 (tt) | 1.38 GB |
| array | faults: source_line_on_tap (LVS) | 1 | 2 | 2 | |
| Rows in all, macro | | | 13418, 224 minutes | | |
| Both configurations with faults | | | 15063, 251 minutes | | |

The machine was slower on the day of this run than on the day of c7a820a's. c7a820a's own march at tt, run with `signoff sim` on one core beside this CI run (1353 CPU seconds, 2.35 GB), took 1.58 times the 857 s that the issue records for the same run alone on a quiet core, and this run's own march at tt took 1394 s. On this run's machine the simulation of both configurations took 251 CPU-minutes, over the budget of 170. Divided by that factor it would have taken about 159 on c7a820a's day, against 267 for the macro's rows alone then; that is an estimate from one calibration run, not a measurement, and the budget is not shown to be met. Against c7a820a's table on its own day's machine, the SNM bench fell from 4420 to 1771 CPU seconds, the standby runs from 3090 to 1120, the reset and clock-gate benches from 2061 to 1644 and the power bench from 410 to 268, without that correction. The march, unchanged in length, is now 45% of the whole: 6744 s, of which the first operating point at gmin 1e-16 takes about 2 to 3 minutes a run by dynamic gmin stepping at tt, ff_hot and fs_hot (section March with CLK high for tCH, from the held state). The leakage bench of the array's configuration and the circuit fault's five reruns of the model bench add 22 minutes.

The whole of .ci/run on a clean clone of commit 31d7897 with an empty HOME and the shared folder beside it, held to two cores (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`), run on 2026-12-26 with no other simulation on those cores (one calibration run on a third core for part of it), took 7541 s (125 minutes 42 seconds) and ended with exit status 0: SIGNOFF OPEN for both configurations, with only the sleep leakage ratio open, as the pending list says. Of that, `signoff run` on the macro spent 6741 s on the rows and 505 s on the faults check, whose three planted faults each failed their row; the array's configuration took about 4 minutes. The processes used 14561 s of user time. This is over the 100 minutes that the issue aims at on two cores and over CI's 120 minutes, so on a machine of two cores as slow as this one the run would not land; on the 8 cores of this machine it runs in about 40 minutes. Every row met before is met, with the figures of the sections above (march, standby, SNM, reset and clock gate, power), and the rows whose benches did not change gave the figures of the CI run of 0975c1a. signoff started the runs in the order of the rows of the limits file and then of the project's own rows, not in the order of the configuration's benches, so the standby runs began after the SNM samples again; the tool notes say otherwise.

## Standby bench, settled by long steps

The standby current of the macro is now measured by two decks. benches/standby.sp stops the clock for 100 us awake and then, after the sleep entry, for 100 us asleep, and reads each supply group's current averaged over the last 30 ns of each stop. While the clock is stopped nothing switches, so the transient takes long steps (Gear integration, at most 5 us) and each window reads the operating point that the last access and the sleep entry left. Each window is compared with the same 30 ns window taken 50 us earlier (half the stopped time), and the change of the macro's total is printed as awake_drift_pct and asleep_drift_pct. benches/standby_clocked.sp runs the same accesses and sleep entry, stops the clock for one cycle for the presets, and reads the asleep current over 10 cycles of the running clock, with the 100 ps step limit of the old bench. Both decks share benches/standby_macro.sp (the supplies, the top cell's instances, the loads and the presets). The sleeping operating point, with every cell's high node held by .ic, is the main transient's first point: a sampling switch holds each source line's level there on a capacitor, and a buffer drives that line's preset from it, so no `alter` is needed and the operating point is solved once a run. The decks check every state that each window assumes (SWON_IN, SWON, READY, RD, WR, SAE and Q holding word 1, over the second half of each stop), preset every source line to its operating-point level and the floating pairs to VDD after sleep entry, run at gmin 1e-16, and print sleep_cell_split and the largest move of a sleeping source line from its preset. They save only the nodes they measure. The device listing (build/benches/standby_devices.sp) saves every node and current in its own branch of the deck.

### Commands

All runs are on the extracted array with every other block as its schematic, one ngspice thread each, on the decks of commit bc54173, on 2026-12-26, with 2 of the machine's 8 cores (the others were busy with other work, so the CPU seconds are those of a loaded machine):

    make all
    /usr/bin/time -f "%e s wall, %U s user, %M kB max" taskset -c N signoff sim signoff/sram16x16.toml standby --corner C --at temp=85 --out build/runs3/C
    /usr/bin/time -f "%e s wall, %U s user, %M kB max" taskset -c N signoff sim signoff/sram16x16.toml standby_clocked --corner tt --out build/runs3/clocked_tt

with C each of tt, ss_cold, ff_hot, sf_cold and fs_hot, and N core 2 or 3, one run a core at a time. The run at sf_cold started before the last change of that commit, which moves the start of the device listing's window and is not executed by the bench. `python3 -m pytest -q tests` passed (277 tests). The same runs on commit 3f063e8, whose decks solved the operating point in a 2 ps transient of its own and altered the presets before the main transient, gave the same figures to four digits or better (the largest difference 0.04%, asleep at ss_cold), the same states and drifts within 0.06 points, at 185.9 to 288.3 s of CPU a stopped run.

### Figures before and after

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

### Why the stopped figures fell

Every stopped figure fell, because the old windows ended 255 ns after the clock stopped, on the steep part of the settling. In the runs above (settling.dat in each run's folder, the macro's total at every point of the transient), the total at ff_hot awake was 54.0 nA 58 ns after the clock's last falling edge, 22.8 nA after 0.46 us, 19.1 nA after 1.8 us, 18.5 nA after 7.3 us and 18.58 nA at the end of the stop. At tt it was 17.6 nA 179 ns after that edge and 9.75 nA after 358 ns, on either side of the old window's 13.10 nA, and 3.19 nA at the end. The column and, at the slow corners, the registers and the sequencer fall the most, since the bitlines, the column's inner nodes and the flip-flops' stack nodes reach their final levels through leakage alone (failure note on stopped windows read before the macro had settled). Asleep, the total dips within a few microseconds of the sleep entry and then rises slowly, most at sf_cold (4.43 nA 6 us after the entry, 4.62 nA after 36 us, 4.69 nA after 50 us and 4.755 nA after 100 us). This slow rise is what the asleep drift shows. The floating pairs, preset to VDD and then settling a few mV below it, are its likely source; that was not checked.

### Drift rows

With the clock stopped for 100 us and compared at 50 us, every window moved by 0.4% or less, except asleep at sf_cold (+1.39%). Rows of the project's own on each window's drift (standby_awake_settled and standby_asleep_settled), at most 2% either way at 85 C at the five corners, catch a long-step run that reports an unsettled current (the old windows moved by 1.2 to 12.8% against only the 30 ns before them). They are met at every corner, at sf_cold asleep with 0.6 points to spare. Lengthening the asleep stop, or presetting the floating pairs to their settled level, should widen that margin; neither was tried.

### CPU time and memory

Before, on c7a820a (the issue "CI on two cores"): 6 runs of 3090 s of CPU together, 8 to 9 minutes each. At ff_hot the sleeping operating point took 63 s and the 725 ns transient with a 100 ps step limit 446 s, and the run held 3.0 GB.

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
- The running clock's 245 ns keeps the 100 ps step limit that its figure needs (failure note on the running-clock current with a 1 ns step limit), about 2900 steps.
- Memory does not depend on what the bench saves. The whole macro's netlist with the kit's models, loaded and not solved, holds 2.32 GB (7.3 s of CPU, ff_hot's run.sp with its control block replaced by `quit`), and every run above peaks at 2.34 GB. The old ff_hot run's 3.0 GB is consistent with the first `save all` staying in force for the main transient, since a save holds until `delete` (checked on a three-node deck), but the old deck was not run again. Under 2 GB needs a smaller netlist or model set, not a bench change.

### Device listing

`signoff sim signoff/sram16x16.toml standby_devices --corner ff_hot --out build/standby/ff_hot` (the first half of `make standby-devices`) on commit bc54173 wrote the sorted listings into build/standby in 260.5 s of CPU, at 2.34 GB. The channel currents drawn from the supplies add up to 16.73 nA awake and 9.36 nA asleep, against the bench's 18.58 and 10.82 nA at the same corner; the listing counts channel currents only, so the kit flip-flops' junction and gate currents are left out. On commit 3f063e8 the same command failed (failure note on window edges rounded into the clock's ramp).

### What was not run

The listing at fs_hot (the second half of `make standby-devices`) was not run. No run had a source line missing from the array, so the 1e15 ohm that pulls such a line to VDD, for the deck to refuse it, was not exercised. `signoff run` and .ci/run were not run.

## Hold SNM bench with the row woken for the sweeps

The hold SNM row (hold_snm_sleep) takes the worst of 40 mismatch samples at each of the five corners, 200 runs of benches/snm.sp. Each run settles a sleeping row of the drawn array at gmin 1e-16 and again at 1e-17, and at each gmin sweeps the two half cells from 0 to VDD in 5 mV steps, with the access devices' drains at VDD and at VSS, on a source `vsl` set to that row's line.

In ngspice's HSPICE compatibility mode a DC sweep solves every point from scratch, so before commit 4535db4 each of the 1444 sweep points of a run solved the sleeping row again, in some samples by gmin stepping at every point (failure note on the SNM sweeps). Since 4535db4 the row's wordline and sleep drivers take their input from `vrowwake`, which is at 0 V for the two operating points and at VDD for the sweeps, so the row is awake with its wordline high while the half cells are swept. The operating point checks that SWON and the wordline are below 10% of VDD. That check was run once on a hand copy of tt sample 7's deck with `vrowwake` left at VDD, under the same .spiceinit, and it stopped the run with its note before any sweep was written. Commit 55ab663 changes only the deck's comment.

### Commands

Every run was made with `signoff sim`, one ngspice at a time on one core of a machine shared with three other workers. Before: commit 0d5aa49 (the bench of c7a820a), from a `git archive` copy of it under build/before_tree for ss_cold, ff_hot and fs_hot. After: commit 4535db4.

    /usr/bin/time -f "%e s wall, %U s user, %M kB max" taskset -c 4 signoff sim signoff/sram16x16.toml snm --corner tt --samples 40 --out build/runs/before_tt
    /usr/bin/time -f "%e s wall, %U s user, %M kB max" taskset -c 4 signoff sim signoff/sram16x16.toml snm --corner sf_cold --samples 40 --out build/runs/before_sf_cold
    /usr/bin/time -f "%e s wall, %U s user, %M kB max" taskset -c 4 signoff sim signoff/sram16x16.toml snm --corner C --samples 8 --out build/runs/before_C      (C = ss_cold, ff_hot, fs_hot)
    /usr/bin/time -f "%e s wall, %U s user, %M kB max" taskset -c 5 signoff sim signoff/sram16x16.toml snm --corner C --samples 40 --out build/runs/after_C       (every corner)

### Figures

Every sample run both before and after gave the same sl_v, hold_snm_mv, snm_lobe_a_mv and snm_lobe_b_mv to the printed digit. Of the 4 butterfly files of each of those 104 samples, all were byte for byte equal except one file at tt (sample 40, one point 0.1 nV apart) and one at ss_cold (sample 2, one point 0.01 nV apart).

| Corner | Samples compared | Worst before (mV) | Worst after (mV) | Worst of 40 after (mV) | CI run of 0975c1a (mV) |
|---|---|---|---|---|---|
| tt | 40 | 548.416 (sample 39) | 548.416 (sample 39) | 548.416 (sample 39) | 548 |
| ss_cold | 8 | 488.914 (sample 5) | 488.914 (sample 5) | 469.330 (sample 39) | 469 |
| ff_hot | 8 | 593.633 (sample 2) | 593.633 (sample 2) | 572.404 (sample 39) | 572 |
| sf_cold | 40 | 402.962 (sample 39) | 402.962 (sample 39) | 402.962 (sample 39) | 403 |
| fs_hot | 8 | 619.080 (sample 2) | 619.080 (sample 2) | 599.926 (sample 39) | 600 |

The CI figures are those of the datasheet, rounded to 1 mV.

### CPU time and memory

User time of the whole `signoff sim` command (ngspice, signoff and the post script), with the peak resident size that GNU time reports.

| Corner | Before: samples, CPU s | Before, s a sample | After: CPU s for 40 | After, s a sample | Peak memory, before and after |
|---|---|---|---|---|---|
| tt | 40, 1525.6 | 38.1 | 287.8 | 7.2 | 165 MB |
| ss_cold | 8, 81.9 | 10.2 | 283.6 | 7.1 | 165 MB |
| ff_hot | 8, 135.8 | 17.0 | 324.6 | 8.1 | 165 MB |
| sf_cold | 40, 416.9 | 10.4 | 382.2 | 9.6 | 165 MB |
| fs_hot | 8, 161.6 | 20.2 | 310.9 | 7.8 | 165 MB |

The 200 runs after the change took 1589 s (26.5 CPU-minutes). Before, they take about 3840 s when the 8-sample averages are scaled to 40, and took 4420 s in the CI run of c7a820a. Before, 14 of the 40 samples at tt fell to dynamic gmin stepping at each of their 1444 sweep points, and no sample run at another corner did. After, no sample fell to gmin stepping.

### What is left

After the change a sweep point still solves the whole circuit from scratch, about 11 to 19 Newton iterations over the row's and its drivers' 170 transistors. In a diagnostic copy of sf_cold sample 1 (after the change, drains at VDD, 101 points), a point took 19 iterations with the row's nodesets and 10 without them. Only a sweep without the row would reach the few seconds a sample that 12 CPU-minutes for 200 runs needs, and ngspice draws the half cells' mismatch after the row's devices, so leaving the row out changes every sample's draw. A first try at that, the half cells placed ahead of the row and the row removed by `.if` and `reset` after the operating points, stopped at parsing the kit's models (undefined parameters) and was not pursued.

### Not run

The faults check and the whole configuration were not run. The before runs at ss_cold, ff_hot and fs_hot cover samples 1 to 8 only.

## Reset and clock gate merged, power without preload writes

These runs back the merge of the reset and clock-gate benches into `reset_gate`, the power bench without its preload writes, and the choice of the precharge fault's row. Every run was made with `signoff sim` on two cores of the shared machine, one ngspice a run, with its CPU time and peak memory taken by GNU time:

    /usr/bin/time -f "%e s wall, %U s user, %M kB max" taskset -c 6,7 signoff sim signoff/sram16x16.toml BENCH --corner C --out build/runs/TAG/BENCH_C

The CPU time is the user time of the whole command (signoff, ngspice and the post script), and the memory is the largest resident size of its processes, which is ngspice's. Figures come from the extracted array with every other block as its transistor schematic, as in CI. Runs on a patched or scratch copy were made the same way from that copy's root.

### Reset and clock gate in one bench

The reset bench (205 ns) and the clock-gate bench (185 ns) started with the same reset and wake, and each simulated the whole macro at every corner. `benches/reset_gate.sp` runs the reset schedule unchanged, edge for edge, and then the clock-gate schedule's accesses with SLEEP: the write of 0x5A3C to word 1 presented at the edge that takes SLEEP, three cycles asleep and the wake, the read of word 0 presented at the next edge that takes SLEEP, three cycles asleep and the wake, and the reads of words 1 and 0. The clock-gate schedule's own reset, wake and writes of the checkerboard to words 0 and 1 are those of the reset schedule, which leave the same data in those words. The run is 32 edges (325 ns) against 38 for the two benches. `scripts/march.py check reset_gate` gives the reset figures over the six reads after the reset and the gate figures over the three reads of the clock-gate part, the two gated windows and the registers' clock. Each read must hold its data until the next read, so the last read of the reset part now also holds through the write taken with SLEEP and the first sleep, and the read taken with SLEEP follows a read of 0x5555 and flips every bit of Q.

About 115 to 120 time points fall in every 10 ns cycle of the run, asleep or not (sf_cold, commit 0aaa320), so almost every step is the deck's maximum of 100 ps and the CPU time follows the simulated time. The bench starts its transient from the held control and the cells' states (uic), see the failure note on gmin stepping at the whole macro's operating point, and saves only the nodes that its check reads.

Before: the two benches at c7a820a took 1118 s (reset, longest run 302 s) and 943 s (clock gate, longest 255 s) over the five corners, 2061 s in all (measured on 8 quiet cores, the issue "CI on two cores"). The CI run of 0975c1a, whose netlists are those of c7a820a, met every row at every corner: 96 bits after the reset, 48 bits read back, 2 accesses cleared and no gated clock edge (doc/datasheet.md). Own run on commit 0d5aa49: reset at tt, 96 bits, 6 reads, 184.6 s, 2335024 kB. The clock-gate bench was not run again.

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

### Power without the preload writes

The power bench wrote all 16 words (`power_word`) before its 20 alternating cycles. `scripts/gen_array.py states --words` now writes those words into the cells' states (`build/benches/power_states.sp`, from `scripts/march.py words power`), and gives each word to the deck as `preset_word<row>`. The schedule starts the alternating reads and writes right after reset and wake. The window (18 cycles from the third alternating edge), its addresses and data, and so its flips of every Q bit, are those of the old bench, and the run is 245 ns against 405 ns. The deck saves the supply branch, the storage nodes and the source lines. Just before the first access (t_cells, 34.8 ns) it checks that every cell holds its preset bit with a split of at least 0.8 of VDD less its source line, the march's test, and only then takes the current. A failed current measure leaves a positive value and stops the run.

| Commit | Corner | power_mw | Cells held | CPU (s) | Peak memory (kB) | Start |
|---|---|---|---|---|---|---|
| 0d5aa49 (before) | tt | 0.47478 | not checked | 382.0 | 2335272 | operating point, direct |
| 61ccc11 (first cut) | tt | 0.47463 | 256 of 256 | 456.0 | 2336340 | operating point twice, gmin stepping |
| b618473 | tt | 0.47462 | 256 of 256 | 341.9 | 2347232 | operating point, control held, gmin stepping |
| fd601b6 (after) | tt | 0.47468 | 256 of 256 | 293.7 | 2347256 | uic, control held |

The CI run of 0975c1a gave 0.475 mW, and the bench took 410 s at c7a820a (the issue "CI on two cores"). In 61ccc11 and b618473 the cells were checked at the operating point, in fd601b6 before the first access.

Scratch copies of the power deck at b618473 that stopped after the operating point, at tt: SWON_IN held high instead of low, gmin stepping (stopped, 96.3 s); both nodes of every cell held, gmin stepping (stopped, 58.4 s); itl1 raised to 500, no solution after 150.8 s of Newton iterations (stopped). A copy of the merged deck stopped after its operating point at sf_cold: control free, still in gmin stepping after 136.8 s (stopped); control held, solved directly, 56.2 s in all.

### The precharge fault's row

The planted fault (`tests/cases/precharge_gate_grounded.patch`) ties the gate of every column's precharge to VSS. A fault reruns its row at every corner of that row, so its cost is the row's bench summed over those corners. Each candidate was run on a copy of the worktree with the patch applied (`cp`, `patch -p1`, `make all`):

| Row | Bench and corners | Clean | Under the fault | CPU under the fault |
|---|---|---|---|---|
| sa_offset_sigma | sa_offset, 40 samples at tt | 7.04 mV (CI of 0975c1a) | 10.82 mV, met (at most 15), on the working tree before 0aaa320 | 170.9 s |
| bitline_restore | bitline_restore, five corners | 0.46 ns at tt (CI of 0975c1a) | 0.361 ns at tt, met (at most 4), on b618473 | 101.4 s at tt |
| power | power, tt | 0.47468 mW (fd601b6) | 1.1527 mW, missed (at most 1), on fd601b6 | 282.2 s |

On b618473 the fault gave 1.1528 mW (386.8 s). The sense amplifier still resolves the split that reaches it through the precharge and equalizer, so the offset sigma grows by about half and stays within its limit. The restore bench takes the latest line to come within 3% of VDD, which is the replica pair's, whose precharge is outside the columns, and it does not look at the columns' pairs rising before SWON. The rows of `reset_gate` were not run under the fault, since their five corners cost about six times as much as the power bench. The power row therefore stays the fault's target, and its rerun is now 282 s against about 410 s. The patch and its comments are unchanged and still true.

### Commands

Each line was run wrapped in the GNU time command above, from the worktree at the commit given, or from a copy of it (`git archive` of that commit, then `make all`; for the fault also `patch -p1 < tests/cases/precharge_gate_grounded.patch` before `make all`):

    taskset -c 6,7 signoff sim signoff/sram16x16.toml reset --corner tt --out build/runs/before/reset_tt        # 0d5aa49
    taskset -c 6,7 signoff sim signoff/sram16x16.toml power --corner tt --out build/runs/before/power_tt        # 0d5aa49
    taskset -c 6,7 signoff sim signoff/sram16x16.toml reset_gate --corner C --out build/runs/after/reset_gate_C # C each corner; 0aaa320 (tt, sf_cold), db24759, d9ce430
    taskset -c 6,7 signoff sim signoff/sram16x16.toml power --corner tt --out build/runs/after/power_tt         # 61ccc11, b618473, fd601b6
    taskset -c 6,7 signoff sim signoff/sram16x16.toml power --corner tt --out build/runs/fault/power_tt         # patched copies of b618473 and fd601b6
    taskset -c 6,7 signoff sim signoff/sram16x16.toml bitline_restore --corner tt -j 1 --out build/runs/fault/bitline_restore_tt  # patched copy of b618473
    taskset -c 6,7 signoff sim signoff/sram16x16.toml sa_offset --corner tt -j 1 --out build/runs/fault/sa_offset_tt             # patched copy of the tree before 0aaa320

The scratch benches that stopped after the operating point were added to a copy's configuration only. Commit 2f9a227 changes only a comment of the power deck after its runs.

### What was not run

`signoff run` and .ci/run were not run. The clock-gate bench was not run again before the merge, and the reset bench only at tt. The power-up bench (`benches/powerup.sp`), which uses the reset schedule and check, was not run. No run was made on a 2-core machine, and the CPU times above are from a machine shared with three other workers.
