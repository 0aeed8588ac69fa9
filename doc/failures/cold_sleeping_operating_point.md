# Sleeping operating point lost at sf_cold

In the first whole sign-off run, the march at sf_cold and 18 of 40 SNM samples at sf_cold stopped at their own check: the sleeping row's operating point left every cell at its trip point (split below 1 fV, line at 0.41 to 0.46 V). signoff runs ngspice in its HSPICE compatibility mode, in which these decks always fell to dynamic gmin stepping at -40 C, and the stepping dropped the cells' nodesets. Run by hand in ngspice's default mode, the same decks converged directly, so the failure did not show while designing.

Cause: at -40 C the row's currents are near 1e-16 A, so its cells are only weakly pulled to either state when gmin stepping starts from a large gmin.

Fix: the sleeping row of the benches has a bench switch from each cell's high node to VDD, where the cell holds that node anyway, so the switch carries no current at the solution and cannot move the line. The decks also solve first at gmin 1e-12 and then at 1e-16. With the hold, the line at sf_cold (sample 7) was 0.2663 V at gmin 1e-16 and 0.2662 V at 1e-17 and 1e-18, in `signoff sim` runs of the SNM bench on the schematic. The SNM bench at sf_cold then gave 40 of 40 samples, worst 396 mV, and gave the same worst (395.8 mV, sample 23) in the whole CI run of 2026-12-25.
