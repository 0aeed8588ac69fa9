Design review
=============

The plan was read against the specification by readers who had no part in it, and their findings were fixed in the plan before design work began. The table keeps every finding, those found later by simulation, and the cases of the second and third readings, with the run or test that covers each. Figures are from the schematic unless a row names the drawn array.

.. list-table::
   :header-rows: 1
   :widths: 26 8 33 33

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A minimum-length hvt pull-up carries most of a cell's awake leakage, so the lifted line barely cuts it.
     - serious
     - Pull-up pfet_01v8_hvt 0.42/0.65 um, under 0.5% of the awake row current at every corner at 85 C.
     - One-row study (``scripts/row_study.py``), recorded in the row study note.
   * - An open switch wide enough for 16 read currents leaks as much as its row.
     - serious
     - Switch of five nfet_01v8 1.6/0.18 um fingers, chosen from a map of the kit's off current by bin, and a 0.42/16 um clamp. The switch sinks about 8% of the sleeping row at ss and fs. A thick-oxide switch leaked more per micrometre and was not used.
     - Off-current map and one-row study, in the row's attempt record (attempt 5); penalty bench at ss_cold on the drawn array.
   * - gmin sets the sleeping state.
     - serious
     - Sleep decks set gmin to 1e-16 and fail when a figure moves by 2% or more at 1e-17.
     - Leakage and SNM benches at tt and ss_cold with gmin 1e-12, 1e-16 and 1e-17, recorded in the review runs note. At 1e-12 the settled line is off by 44 to 46 mV and the SNM check fails; at 1e-16 the change to 1e-17 is under 0.05%.
   * - Cells left metastable at an operating point.
     - serious
     - Every idle operating point sets both nodes of every cell and checks each held split against 0.8 (VDD - VSL); the power bench writes every word first.
     - Leakage, SNM and march decks; the power bench with and without its preload writes, in the review runs note.
   * - SAE ends its own pulse.
     - serious
     - SAE is held in a set-reset latch and the amplifier is isolated when it fires. The latch is cleared when the precharge returns rather than at the next clock edge, see the sense amplifier failure note.
     - Sense-path bench at ss_cold and sf_cold with a 45 mV split: SAE lasts 1.82 ns and 1.65 ns and Q is right for both signs. The march prints the SAE width at every corner.
   * - Writes have no end.
     - serious
     - Writes have their own delay chain in timing_ctrl, and a registered read flag gates SAE.
     - Write-margin bench at sf_cold: the designed wordline pulse is 2.33 ns, the shortest that writes is 0.093 ns. The march requires Q to hold through every write.
   * - Wake during DRAIN misses 20 ns.
     - serious
     - DRAIN returns to AWAKE when SLEEP is low at its end.
     - Directed Icarus test under pytest (``tests/test_sequencer.py``) with SLEEP changing in every state and a one-cycle sleep request. The sequencer bench of signoff compares every cycle with a reference model, with directed and random inputs, on the RTL and the gate netlist.
   * - Reset during an access.
     - minor
     - Synchronous reset.
     - Directed Icarus test and the sequencer bench with reset in every state; the reset bench at tt, in the review runs note.
   * - A read of the march that flips nothing.
     - minor
     - Every read of the march flips every Q bit.
     - March bit count.
   * - Faults on the march break the CI time.
     - minor
     - No fault aims at the march. The planted circuit fault aims at the power row, one run of about 5 minutes at tt, because the leakage row is unmet and no item of it can be turned from pass to fail.
     - One march at tt timed and the whole CI run timed, both recorded in the review runs note.
   * - The bitline split is set by the SAE path.
     - minor
     - k = 4 replica cells, detector and SAE driver as drawn; the split is large and only its lower bound is a limit.
     - The march prints the split and the longest delay from the addressed wordline to SAE at every corner. At tt the delay is 0.34 ns against the budget of 0.6 ns, with a split of 1639 mV (``signoff sim`` of the march); in the CI run of 2026-12-25 the longest is 0.52 ns, at ss_cold. Both are in the review runs note.
   * - The march passes with half of the words missing, since the checkerboard has two distinct words.
     - serious
     - After wake, each word is read and its inverse written before the next word, then the inverse is read from 15 down to 0.
     - March at tt with the upper predecoder taking A2 twice (``tests/cases/address_alias.patch`` applied to a copy), recorded in the review runs note.
   * - An access presented at the edge that samples reset runs while the switch opens.
     - serious
     - The sequencer's access requests are gated by RST_N as well as READY, so such an access is ignored.
     - Directed Icarus test, which checks that no request is raised while RST_N or READY is low, and the sequencer bench, which presents reads and writes at reset edges while READY is high; the reset bench at tt presents a write at the reset edge.
   * - Junction leakage bounds the sleep ratio.
     - serious
     - No fix within the array. With the drawn cell, the junctions of the nodes held at VDD bound the ratio at 13.2 at tt, 4.6 at ss and 3.2 at fs (85 C), and those of the lifted line keep the line low. The row is met at ff_hot and sf_cold and missed at tt, ss_cold and fs_hot on the extracted array. No bitline level asleep moves the bound to 5 at tt or fs, and a floating pair, the best level, gains at most a seventh.
     - Leakage bench at every corner on the extracted array, counting the current that leaves through the bitlines; one-row study with the drawn diffusions and the five bitline levels; seven attempts in the row's attempt record.
   * - With the precharge held off asleep, the floating pairs stay within 4 mV of VDD, held by the precharge devices' off current, so the floating level of the one-row study is not reached.
     - minor
     - None in this column. The precharge gate and the restore at wake stay for the switched periphery, which takes the pull-ups off the pairs asleep. At VDD the level costs nothing.
     - Leakage bench at the five corners, which prints the lowest bitline asleep; restore bench at the five corners from both lines at VSS; failure note on the floating bitlines.
   * - With the SNM bench's sleeping row floating its pairs, the row's operating point at sf_cold lands on a flipped cell at one of the two gmin values, the pairs at 1.2 to 1.3 V, and 36 of the 200 runs give no value, the first named at sf_cold.
     - serious
     - The row's pairs are held at VDD by its precharge, which gives the highest line. The half cells' drains are held at VDD and at VSS, the two ends of the floating pairs' range, and the worse SNM is taken.
     - SNM bench at sf_cold, line from the drawn row and butterfly from the half-cell schematic, a value at 40 of 40 samples, and in CI at the five corners (failure note on the SNM row's floating pairs).
   * - A 0.42/0.5 um hvt pull-up has no valid model at ss.
     - serious
     - Pull-up length 0.65 um; every device geometry of the leaf cells solved without a model error at the five corners at -40 C and 85 C.
     - Operating-point sweep of every geometry, recorded in the failure note on the pull-up length.
   * - The access registers are set again after their reset.
     - serious
     - A latch holds the register reset until CLK falls.
     - Sense-path bench at sf_cold, recorded in the failure note on the access register reset.
   * - The sleeping operating point falls to the cells' trip point at sf_cold in signoff's compatibility mode.
     - serious
     - Each sleeping cell's high node is held at VDD by .ic during the operating point, where the cell holds it anyway. The first fix used bench switches on the schematic row.
     - SNM bench at sf_cold, 40 of 40 samples; the march at sf_cold; the failure note on the cold operating point.
   * - Once the array is drawn, the penalty bench compares the extracted macro with a twin whose array is a schematic, so the penalty includes the extraction.
     - serious
     - Both runs use the extracted array. The twin ties the 17 labelled source lines to VSS in the deck through bench switches that close at 0.85 ns. The tie node sits at VDD until then, and the bench fails when any line reads above VDD/2 at 0 s, so a line that is not a net of the array cannot pass as tied.
     - Tests of the line check (``tests/test_penalty.py``); penalty bench at ss_cold.
   * - The march's source-line preset and the SNM deck's hold switches reach nodes by the schematic's hierarchy, which the extracted array does not have. A switch on a missing node connects to nothing and no error is given.
     - serious
     - Cells are held and set by .ic and .nodeset, which ngspice under signoff refuses on a missing node, and every node that a bench reads is checked before use. The march's preset sources start at VDD, so a line that is not a net of the array reads high at the first solution and the march stops. The extracted nets carry the schematic's names, as signoff gives them after LVS, and the labels of the drawn top cell repeat them.
     - A copy whose array netlist names the cells XB0_0 to XB15_15 and the source lines LINE0 to LINE15: the leakage bench and the march at tt stopped on the first missing node and gave no figure (review runs note).
   * - The march and the SNM bench take the settled source line from a separate schematic row, not from the drawn array.
     - serious
     - The march takes every line from the array's own sleeping operating point, with the control held idle, and presets each line to its own value (failure note on the march's control state). The SNM bench takes its line from a single row drawn by the same script as the array, because the whole array in each of its 200 runs would cost about a minute of setup each (ngspice took 55 s to read a deck of the SNM bench with a flat stand-in of the array made from the schematic, in a scratch run at tt that was not committed).
     - March and SNM benches at every corner.
   * - A layout slip that DRC cannot see: a cell's source-line contact joined to the substrate tap beside it.
     - serious
     - The drawn array is matched to its schematic by LVS in its own configuration.
     - Planted fault ``tests/cases/layout_source_line_on_tap.patch``, which fails LVS of the array in the configuration's faults check.
   * - The corners leave out the crossings of the ranges: slow and cold, fast and hot at low supply, fast devices with slow wires and the reverse.
     - minor
     - Each block's shortest bench was run there once. No block stopped working; the write-margin, sense-path and offset benches were mended where their idle cells or the access register started in an undetermined state.
     - Crossing runs note, on the schematic and, for the replica timing, on the extracted array.
   * - Read disturb and the write pulse under mismatch.
     - minor
     - None needed. At ff_hot, the worst of four candidates, the highest 0 node over 40 samples was 464 mV on the schematic and 484 mV on the drawn array, with no cell flipped in 640 cell reads either time. At sf_cold the designed write pulse was 21 to 30 times the shortest that writes over 40 samples.
     - Read-disturb and write-margin benches, 40 samples each, in the crossing runs note.
   * - The access registers can power up set, and nothing clears them before the first clock edge.
     - minor
     - None in the circuit. With both set, the macro holds a write of its power-up address until the first edge, and the first edge clears both. The registers' clock gate passes CLK while RST_N is low, so that edge still reaches them. The datasheet requires the clock to run with RST_N low after power-up.
     - ``benches/powerup.sp`` at the five corners on the extracted array before the clock gate, every word written after the reset read back, up to 16.3 uA before the first edge (crossing runs note, section Access registers powered up set); at tt after the clock gate, 96 of 96 bits, with a mean of 163 uA over the first 4 ns, almost all of it settling, and 177.7 uA on the commit before the gate (review runs note, section Access registers powered up set, after the clock gate).
   * - A SLEEP edge inside the state flops' setup and hold window takes one flop to its new value and leaves the other, so READY can be high for a cycle with SWON low, and an access then runs with every source line floating. The request gate looked at READY alone.
     - serious
     - The READY pin is the AND of the ready and swon flops (or the falling-edge wake flop, which raises SWON as well), and the access requests are gated by SWON as well as READY. The mixed code (ready set, swon clear) returns to AWAKE when SLEEP is low and to ASLEEP otherwise, and every unused code returns to ASLEEP. DRAIN and WAKE now end on the falling-edge sample, so the wake from ASLEEP is the only step in which two flops take SLEEP.
     - Sequencer bench with forced captures at the state flops' inputs (the mixed code with SLEEP low and high, a split wake each way, and the unused codes 001, 011 and 111 at a wake count of 4), on the RTL and on the gate netlist, 6309 cycles with no mismatch; the bench checks on every cycle that READY is never high while SWON is low and that no request leaves the sequencer then (review runs note, section Sequencer with the falling-edge wake).
   * - ASLEEP to AWAKE changes two flops that take SLEEP through different logic, so a SLEEP edge inside their capture skew gives the mixed code, and a write accepted on the strength of READY alone would be dropped without notice.
     - serious
     - The mixed code keeps READY low, because READY needs the swon flop as well, and it goes to AWAKE at the next edge when SLEEP is low. No access is accepted in it, so none is dropped.
     - The forced split capture of the sequencer bench, which checks that READY stays low until SWON is high, on the RTL and on the gate netlist (same run as above).
   * - The wake row is measured at its best phase: the march drops SLEEP 1 ns before the sampling edge, and a request dropped 0.5 ns after an edge waits a whole period for the next, 20.6 to 21.6 ns from SLEEP to the first valid read at the five corners by the review's figures, over the 20 ns limit.
     - serious
     - The sequencer samples SLEEP on both edges, so a request that misses one edge is taken half a period later. The march drops SLEEP at the worst phase of its supply and temperature, from a table written from the wake bench's committed record, and refuses a wake time whose request an earlier edge took.
     - Wake bench at the five corners on the drawn array, worst 16.29 to 17.47 ns, and the march at the worst phase at the five corners in CI on the drawn array, 16.17 to 17.39 ns (review runs note, section Wake at its worst phase).
   * - The worst request misses its sampling edge by the flop's setup plus the next-state logic, about 0.6 ns at ss, not by 0.5 ns after the edge, and a 1 ns sweep cannot resolve it.
     - minor
     - The wake bench bisects SLEEP's fall around the rising and the falling edge at every corner to 10 ps, and the march's lead is that of the worst run less 50 ps, so that the edge misses the fall cleanly.
     - Wake bench at the five corners on the drawn array: the falling edge takes SLEEP up to 0.16 to 0.31 ns before it and the rising edge up to 0.17 to 0.37 ns before it, so the worst request misses by less than the review's 0.6 ns (review runs note, section Wake at its worst phase).
   * - Wake part of finding 19: an asynchronous close of the switches with READY synchronised on rising edges gives data 21.1 to 22.1 ns after a request 0.1 ns after an edge.
     - serious
     - No asynchronous close. A falling-edge flop takes SLEEP and raises SWON and READY together, so a request taken at a falling edge reads at the next rising edge. The worst wake is a fall that just misses a falling edge, 17.47 ns at ss_cold on the drawn array.
     - Wake bench's phase search at every corner (review runs note, section Wake at its worst phase). The running-clock case of the finding has its own row below.
   * - The access registers are cleared only while CLK is high, so a short high time leaves an access uncleared into the next.
     - serious
     - None in the circuit. The datasheet states tCH = 4 ns and tCL = 4 ns. At ss_cold 2.5 ns high loses reads and 2.75 ns works.
     - On the drawn array: clock bench at ss_cold from 2 to 5 ns high, the march at ss_cold with CLK high for exactly 4 ns, 512 of 512 bits, and with CLK low for exactly 4 ns the march, 512 of 512 bits, and the wake bench at the falling edge (review runs note, section Clock high and low time; failure note on reads lost with a short clock high time).
   * - Finding 12: the periphery leaks hundreds of times the array. With the clock stopped at 85 C the macro drew 728 nA awake and 713 nA asleep at tt, and 6.93 and 6.99 uA at ff_hot, of which the array took 1.4 to 6.1 nA, so the sleep mode saved nothing at the VDD pin.
     - serious
     - Every periphery device that is off in standby is a pfet_01v8_hvt, or an nfet_01v8 of 0.18 um or longer or stacked under another off device, as in the kit's own cells, starting with the sleep driver's 8 um pfet_01v8. Drivers on the read and wake paths were widened to make up for the weaker device. The precharge devices keep the pfet_01v8, since their off current holds the floating pairs at VDD (at most 0.064 nA a device asleep), and so do delay-chain devices of 0.3 um and longer. The registers' clock is gated (row below). The periphery stays on VDD asleep.
     - Standby bench on the extracted array, one supply a group, at the five corners at 85 C: before the change on commit c0919d5, and in CI on commit 0975c1a: awake 13.1 to 30.4 nA against a row of 100 nA, asleep 5.19 to 14.98 nA against a row of 20 nA. Device listing at ff_hot and fs_hot before and after the change (review runs note, section Standby current at the pins, before any change; failure note on the floating pairs lifted above VDD asleep).
   * - Finding 15: the bitlines swing fully on every read, and the wordline stays up 0.57 to 1.17 ns after SAE.
     - minor
     - The wordline is ended by SAE: timing_ctrl's WLEN output is a NOR of the wordline enable and SAE. No upper bound is set on the split (finding 18).
     - The march prints the wordline's fall after SAE at the five corners, 0.41 to 0.79 ns, worst at ss_cold, and the power bench at tt gives 0.475 mW against 0.458 mW before (CI run of 0975c1a). The swing stays full: the high-threshold periphery slowed the SAE path (wordline to SAE 0.71 ns at ss_cold, 0.52 ns before), so the split at SAE is 1047 to 1391 mV, and the clock gate's own switching outweighs what the shorter wordline saves.
   * - Finding 19, clock part: a kit flip-flop clocked at 100 MHz draws about 0.9 uA with D constant, and the macro drew 25.45 uA asleep with the clock running at tt and 25 C, 21.29 uA of it in the registers.
     - serious
     - The registers and timing_ctrl take their clock from the kit's clock gate (sky130_fd_sc_hd__sdlclkp_4), enabled by READY and, through its SCE input, by RST_N low, so that reset still clears an access register that powered up set. Asleep only the sequencer's flip-flops and the gate are clocked.
     - Standby bench's running-clock case at tt in CI on the extracted array, 4.10 uA against a row of 5 uA (sequencer 3.35 uA, registers with the gate 0.74 uA). Clock-gate bench at the five corners in CI, a write and a read presented at the edge that takes SLEEP and read back, with rows on the bits, on both accesses cleared and on no gated clock edge while READY is low; the reset bench's row at the five corners; the power-up bench at tt (review runs note, section Access registers powered up set, after the clock gate).
   * - The high-threshold periphery and the clock gate slow the read: the read access at ss_cold is 3.07 ns, over the plan's budget of 3.0 ns, and the wordline-to-SAE delay 0.71 ns at ss_cold and 0.62 ns at sf_cold, over its budget of 0.6 ns.
     - minor
     - None. The limit of 4.5 ns and the stretch of 3.5 ns are met, and the bitline split stays over 1 V. The datasheet states the new figures.
     - The march at the five corners in CI on commit 0975c1a, on the extracted array (review runs note, section CI time with the standby rows).
   * - Finding 26: CI cannot finish on a 2-core machine. On commit c7a820a the macro's configuration spent about 267 CPU-minutes in simulation, so its rows alone needed at least 133 minutes on the project's 2-core machines, against a CI limit of 120.
     - serious
     - A budget of 170 CPU-minutes for both configurations, with no row, corner, sample or fault dropped. The standby windows settle by long Gear steps over a 100 us stop and the running-clock window has a deck of its own; the SNM bench wakes its sleeping row for the butterfly sweeps, which ngspice's HSPICE mode solves from scratch at every point; the reset and clock-gate benches are one bench with one run a corner; the power bench presets its cells instead of writing them; the power and reset-gate benches start their transient from the held control and cells instead of an operating point, and the march instead of its second one, since these fell to gmin stepping at some corners; the configuration lists the longest benches first.
     - .ci/run on a clean clone of 31d7897 under `taskset -c 0,1`: exit status 0 in 125 minutes 42 seconds, over the 100 aimed at, with 251 CPU-minutes of simulation on a machine that ran c7a820a's march 1.58 times slower than on c7a820a's day (about 159 at that day's speed, against 267 then). Every row that was met is met; the march is 45% of the time. Open: the 2-core time (review runs note, section CI on two cores).
   * - Finding 29: the wake at the datasheet's longest low time is not measured. With CLK high for tCH = 4 ns the low phase lasts 6 ns, and a SLEEP fall that just misses the falling edge waits 1 ns longer.
     - serious
     - The march and the wake bench run CLK high for exactly 4 ns. The phase table moves each corner's worst fall of the committed record with the falling edge, and refuses a corner whose worst run did not just miss that edge.
     - On the extracted array: the wake bench at ss_cold with CLK high for 4 ns on commit c7a820a, 19.455 ns against 18.455 ns at the even duty (recorded in the issue "CI on two cores"), and at sf_cold on commit 0c32685, 19.016 ns, the falling edge's capture moved by 1.000 ns (review runs note, section Wake at the longest low time). The march at the five corners in the CI run of 31d7897, 17.59 to 19.37 ns, worst at ss_cold, 512 of 512 bits at each.
   * - Finding 31: a settled window can still drift. A stopped window judged flat over its last 30 ns cannot see a node that settles over microseconds.
     - minor
     - The standby bench stops the clock for 100 us awake and asleep and compares each window with the same window 50 us earlier; rows of the project's own hold that change within 2% either way at 85 C at the five corners.
     - Standby bench at the five corners at 85 C on the extracted array: every window moved by 0.4% or less over the second half of the stop, except asleep at sf_cold, 1.39% (review runs note, section Standby bench, settled by long steps), and again in the CI run of 31d7897. The old windows, which ended 255 ns after the clock stopped, had read 1.4 to 11.8 times the settled currents.
   * - The datasheet's SLEEP falling-edge setup and clocked sleeping current hold only on the kit cells' plain netlists, and no run gave "over microseconds".
     - minor
     - Both qualified, the time withdrawn.
     - Runs recorded in the issue that the datasheet cites.
