# Sleeping line of the march taken from an undetermined control state

When the march moved from a separate schematic row to the array's own sleeping operating point, its first run (a `signoff sim` at tt on a flat stand-in of the array, before the layout existed) settled every source line at 0.448 V, where the leakage bench put the same lines at 0.227 V. The first solution of the whole macro leaves the sequencer, the timing control and the decoder in whatever state the DC solution finds. Nothing held the wordlines, the precharge, the write drivers or SAE at their idle levels, so the lines were not those of an idle sleeping array.

Cause: an operating point of the whole macro taken with its control state unknown.

Fix: the march holds SWON_IN, PCH_N, WEN, SAE, RWL and every wordline low by .ic at its first solution, with every cell's high node held at VDD. The same run then gave 0.227 V on every line and read back 512 of 512 bits.
