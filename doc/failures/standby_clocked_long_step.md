# Running-clock current with a 1 ns step limit

With the running-clock window moved to its own deck (benches/standby_clocked.sp), the transient's step limit was raised from 100 ps to 1 ns to save time. At tt and 25 C the asleep running-clock figure fell from 4.123 uA to 3.962 uA (3.9%), the sequencer from 3.364 to 3.253 uA and the registers from 0.747 to 0.703 uA, for 218 s of CPU against 290 s (`signoff sim signoff/sram16x16.toml standby_clocked --corner tt`, extracted array).

Cause: with the step limited only by the truncation error, the steps through each clock edge are longer, and the switching charge drawn from the supplies is integrated less finely.

Fix: the deck keeps the 100 ps limit, with which its figure equals that of the two-operating-point version of the same deck to five digits.
