# Stopped windows read before the macro had settled

The standby bench read each stopped window over the last 30 ns of 250 ns with the clock stopped. In the CI run of 0975c1a every window's total was still falling against the 30 ns before it, by 1.2 to 12.8% awake and 1.8 to 6.6% asleep, so the awake and asleep rows were judged on currents that had not settled.

Cause: with the clock stopped, the bitlines, the column's inner nodes and the stack nodes of the off gates are brought to their final levels only by leakage. At ff_hot and 85 C the column's supply drew 52.9 nA 30 ns after the last clock edge, 13.4 nA after 230 ns, 5.3 nA after 1.8 us and 4.7 nA after 20 us, where it stays to 100 us (`signoff sim signoff/sram16x16.toml standby --corner ff_hot --at temp=85`, extracted array, a long-step run of this branch with Gear integration and steps of up to 1 us, every point of the transient written). The old window fell on the steep part of that curve and read 14.25 nA in the column. A check against the 30 ns before the window cannot see a node whose time constant is microseconds.

Fix: the clock now stops for 100 us awake and 100 us asleep, and the transient takes long steps there (Gear integration, steps of up to 5 us), since nothing switches. Each window is compared with the same window taken 50 us earlier, and the bench prints the change as awake_drift_pct and asleep_drift_pct.
