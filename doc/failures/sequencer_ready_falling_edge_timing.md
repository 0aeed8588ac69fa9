# READY from the falling edge misses its output budget

The first routed falling-edge sequencer missed setup by 0.26 ns at the slow corner, on READY. READY leaves for a processor register with a 3 ns output budget, and from the falling-edge flop it has half a period, 1.8 ns with the clock uncertainty. The path took 2.06 ns: 0.63 ns of clock tree and the clock inverter in front of the flop, 0.64 ns from clock to output, 0.49 ns through the AND-OR gate and 0.31 ns through the buffer that the flow adds at each port. Without the port buffers the rise met the budget, but the fall still missed by 0.01 ns.

Cause: a port budget set for outputs launched at the rising edge, met by a path launched half a period later through a clock tree of two levels and a port buffer.

Fix: the flow no longer buffers the ports (DONT_BUFFER_PORTS), and the fall of READY launched at the falling edge is a false path. READY falls after a falling edge only when a reset edge has cancelled a wake taken at the falling edge before it, and RST_N then holds both requests low. The rise, which the processor waits for, is timed and met.
