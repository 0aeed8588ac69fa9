# Trapezoidal steps ringing in a settled window

In the first long-step standby run (trapezoidal integration, steps of up to 1 us), the awake window's copy at half the stopped time read supply currents from -0.6 uA to +28 uA in single groups, where the macro draws about 18 nA, and the awake drift came out at -31832% (`signoff sim signoff/sram16x16.toml standby --corner ff_hot --at temp=85`, extracted array). The same deck with Gear integration read -6.1 to -0.25 nA in every group at the same window.

Cause: each window edge is a breakpoint, where ngspice cuts a microsecond step down to picoseconds. The trapezoidal rule carries each capacitor's current from one step to the next, and after such a cut it rings in every node's current. At nanoamperes the ringing of the large capacitances swamps the figure.

Fix: `option method=gear` before the transient. Gear took 1066 steps against 897 for the trapezoidal rule with the same step limit.
