# The SNM row's floating pairs at -40 C

With the precharge of the SNM bench's sleeping row held off, so that the row's pairs floated as they do in the column asleep, the whole CI run of commit fd129e4 (.ci/run on a clean clone) lost the hold SNM row: 36 of the 200 runs gave no value. signoff named the first, sf_cold sample 1, where the bench's own check found lobe a moving from 342.6 mV to 430.5 mV between the two gmin values (sample 1), and sf_cold samples ran for up to 30 minutes each (about 14 s before), their DC sweep points falling back one after another to ngspice's transient operating point. The run was stopped in its faults check.

Cause: at -40 C the pairs do not stay at VDD. A hand run of a copy of sample 1's deck from that CI run, cut to its two operating points, that printed the row's operating point at both gmin values found the bitlines at 1.19 to 1.31 V, and at gmin 1e-17 cell 0 of the checkerboard had flipped against its initial condition, with the line at 0.406 V against 0.219 V at gmin 1e-16. The butterfly of the two half cells takes its source from that line, so the two gmin runs measured two different cells. Every DC sweep point also solves the row again with its floating pairs, which is what made the sweeps slow.

Fix: the row's pairs are held at VDD by its precharge, as before the floating level, and only the half cells' drains take both ends of the floating pairs' range, VDD and VSS. Pairs at VDD feed the most access leakage into the line, so the line is at its highest: in a hand run of the same copy with the row's precharge on, sample 1's line settled at 0.2191 V, against 0.2189 V in the floating run at gmin 1e-16, where the cells held their states. Only sample 1 was compared. `signoff sim signoff/sram16x16.toml snm --corner sf_cold -j 8` then gave a value at all 40 samples, worst 399.4 mV at sample 39, in about 44 s a sample.
