# Idle cells left at their trip point in the short benches

In the crossing runs (schematic), three benches started with idle cells that no .ic or .nodeset set. At ff the initial operating point of sense_check fell to gmin stepping and left the column's 8 idle cells with both nodes at 0.59 V (ff, 1.62 V, 85 C) and 0.69 V (ff_hot). sa_offset did the same to its 16 idle cells at ff, 1.62 V, 85 C. The first read-disturb deck set the array by .nodeset, and at ff, 1.98 V, -40 C gmin stepping dropped the nodesets, so the deck stopped at its own check. Cells at their trip point draw crowbar current and load the bitlines differently from held cells.

Cause: operating points of idle cells whose state nothing holds, the same hazard as the sleeping row at sf_cold.

Fix: sense_check and sa_offset set their idle cells to alternating states by .ic. Rerun at the same corners, they gave the same figures as before (offset sigma 7.95 mV at tt over 40 samples, as in the sign-off). The read-disturb deck first set both nodes of every cell by .ic, and then ran at every candidate corner. It now holds each cell's high node by .ic and sets the low node by .nodeset from benches/array_states.sp, as the march does, and on the drawn array it ran at ff_cold_high with no cell flipped. The commands are in the crossing runs note.
