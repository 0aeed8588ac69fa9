# Window edges rounded into the clock's ramp

The first long-step standby run at ff_hot and 85 C gave the sequencer -66.5 nA and the registers -29.4 nA in the awake window, and a macro total of -84.6 nA, while the same transient's points inside the window read 1.55 nA and 5.71 nA (`signoff sim signoff/sram16x16.toml standby --corner ff_hot --at temp=85`, extracted array, windows ending at 100084.9375 ns).

Cause: the control block hands each window edge to meas through `$&`, which prints a number to six significant digits. An edge at 100084.9375 ns became 100085 ns, inside the clock's next rising ramp, and the average took in the clock's switching charge in the two groups that the clock reaches. At 335 ns, where the windows ended before, the same rounding moved an edge by half a picosecond only.

Fix: every window edge falls on a whole nanosecond (each window ends 1 ns before the centre of the edge that restarts the clock, 0.94 ns before its ramp starts), a test in tests/test_standby.py checks that each edge survives six-digit printing, and the deck compares each printed edge with its value and gives no figure if they differ by more than 1 ps.

The device listing met the same rounding on commit 3f063e8. Its transient kept points from 0.2 ns before its end, 1 ns before a window's end, and both times printed as the same six digits, so ngspice refused the transient (`TSTART is invalid, must be less than TSTOP`, `signoff sim signoff/sram16x16.toml standby_devices --corner ff_hot`). The listing now keeps the last 1 ns, from a whole nanosecond.
