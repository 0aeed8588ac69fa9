Design review
=============

The plan was read against the specification by readers who had no part in it, and their findings were fixed in the plan before design work began. The table keeps every finding, those found later by simulation, and the cases of the second reading, with the run or test that covers each. Figures are from the schematic.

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
     - Switch nfet_01v8 8/0.15 um, at most 21.5% of the sleeping row current (ss, 85 C). A thick-oxide switch leaked more per micrometre and was not used.
     - One-row study; penalty bench, 0.70% at ss_cold in the whole sign-off run.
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
     - Directed Icarus test under pytest (``tests/test_sequencer.py``) with SLEEP changing in every state and a one-cycle sleep request.
   * - Reset during an access.
     - minor
     - Synchronous reset.
     - Directed Icarus test with reset in every state; the reset bench at tt, in the review runs note.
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
     - Directed Icarus test, which checks that no request is raised while RST_N or READY is low; the reset bench at tt presents a write at the reset edge.
   * - Junction leakage bounds the sleep ratio.
     - serious
     - No fix within the array. The junctions of the nodes held at VDD and of the lifted line carry 56% to 90% of the sleeping current at tt, ss and fs, so the ratio is 1.2 to 4.5 against 5. The row stays unmet; lowering the bitline precharge in sleep is the next step.
     - Leakage bench at every corner; one-row study; three attempts in the row's attempt record.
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
     - Bench switches hold each sleeping-row cell's high node at VDD, and the decks solve at gmin 1e-12 before 1e-16.
     - SNM bench at sf_cold, 40 of 40 samples; the march at sf_cold; the failure note on the cold operating point.
