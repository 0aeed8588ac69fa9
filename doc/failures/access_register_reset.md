# Access register set again after its reset

In the sense-path run at sf_cold, RD came back high after each reset and the access registers oscillated, so SAE never ended. The timing control cleared the registers (kit dfrtp_1) with a pulse that ended as soon as RD fell. With CLK still high, the pulse cleared the slave latch but not always the master, and on its release the slave took the master's 1 again. At tt in the whole macro the pulse happened to be long enough.

Cause: a reset pulse as short as the register's own reset-to-output delay.

Fix: a set-reset latch in timing_ctrl holds DONE_N low from the end of the access until CLK falls, so the reset lasts for the rest of the high phase and is released half a cycle before the next sampling edge. timing_ctrl takes CLK again for this.
