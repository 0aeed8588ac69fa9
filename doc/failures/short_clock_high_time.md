# Reads lost with a short clock high time

In the clock bench at ss_cold (writes and reads back to back, every counted read flipping every bit), CLK high for 2.0 or 2.5 ns lost all three counted reads, two that followed a read and one that followed a write: Q never moved toward the new word. With CLK high for 3.0 ns every bit was right.

Cause: DONE_N, which clears the read and write registers, comes from HOLD = CLK and (DONE or HOLD), so an access that is not done before CLK falls is never cleared. Its register is still set at the next edge, the access flag never falls between the two accesses, the precharge does not return, and the next read starts on bitlines left by the one before.

Fix: none in the circuit. The datasheet states a minimum CLK high time with margin over the shortest that works at ss_cold, and the march is run once at ss_cold with CLK high for exactly that time.
