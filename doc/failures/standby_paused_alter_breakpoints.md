# Presets altered in a paused transient lost the clock's breakpoints

To save one operating point a run, the standby decks were changed to take the sleeping operating point from the main transient's first point: `stop when time > 1p`, the checks, `alter` of each source line's preset, then `resume`. At tt, ss_cold, ff_hot and fs_hot at 85 C the figures came out as with two analyses, but at sf_cold and 85 C the awake and asleep windows found Q15 high where word 1 has it low, and gave no figure (`signoff sim signoff/sram16x16.toml standby --corner sf_cold --at temp=85`, extracted array, 152.7 s of CPU).

Cause: in that run the read at 55 ns never happened. SAE stayed below 20 mV and no bitline moved, so every Q bit kept the level it had at the operating point. The transient's points around the clock edges at 45 and 55 ns lay 0.2 to 0.7 ns apart and none fell on the corners of the clock's 125 ps ramp, so the steps no longer stopped at the sources' breakpoints. Two copies of the same netlist, run to 120 ns only, read Q15 low at 57.4 ns: one without the pause and one with the pause and `resume` but without the `alter` (the same deck at 200 us with the pause and the `alter` missed the read again, in a second run). The `alter` of a source during the pause is the one difference found between the runs that read and the run that did not, besides the run's length. No cause inside ngspice was looked for.

Fix: no `alter` at all. Each source line's level at the sleeping operating point is held on a 1 pF capacitor through a sampling switch that opens 1 ps into the transient, and a unity-gain buffer drives the preset switch from it (benches/standby_macro.sp). The checks on the operating point read the transient's first point after the run. The decks first went back to a 2 ps transient of their own for the operating point and an `alter` before the main transient (commit 3f063e8), which read word 1 at sf_cold and cost about 100 s more a run. The buffered presets gave the same figures as that version, to four digits or better at every corner, with one operating point a run.
