# Power-up current record that no longer held

The crossing runs note recorded a supply current of 9.71 uA at tt, and up to 16.3 uA at ff_hot, before the first clock edge with both access registers powered up set (`benches/powerup.sp`, commit 5073d08). After the registers' clock gate, the same bench at tt gave a mean of 163.2 uA over 1 to 4.9 ns, and on commit c0919d5, before the gate and before any device change, 177.7 uA (`signoff sim benches/powerup.toml powerup --corner tt`, extracted array). Both runs read back 96 of 96 bits after the reset.

Cause: the figure is a mean over the first 4 ns after time zero, and nearly all of it is the macro's nodes settling from their power-up state: a copy of the run's deck on commit 2a2865c that saved every current from 4.3 to 4.5 ns drew 1.67 uA at 4.5 ns. What raised the settling charge between commits 5073d08 and c0919d5 was not traced; the commits between them were not run with this bench.

Fix: none in the circuit, since the current ends at the first clock edge, which the datasheet requires with RST_N low after power-up, and the clock gate passes that edge. The datasheet, the review table and the crossing runs note give the new figure and say that the other four corners were not run again.
