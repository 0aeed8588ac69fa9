# Sleeping line of the march taken from an undetermined control state

When the march moved from a separate schematic row to the array's own sleeping operating point, its first run (a `signoff sim` at tt on a flat stand-in of the array made from the schematic without wire loads, before the layout existed, not committed) settled the source lines as high as 0.448 V, where the leakage bench put row 0's line of the same stand-in at 0.227 V. The first solution of the whole macro leaves the sequencer, the timing control and the decoder in whatever state the DC solution finds. Nothing held the wordlines, the precharge, the write drivers or SAE at their idle levels, so the lines were not those of an idle sleeping array.

Cause: an operating point of the whole macro taken with its control state unknown.

Fix: the march holds SWON_IN, PCH_N, WEN, SAE, RWL and every wordline low by .ic at its first solution, with every cell's high node held at VDD. The same run on the same stand-in then put the highest line at 0.227 V and read back 512 of 512 bits. The CI run of commit 81af044 on the extracted array put the highest line at 0.208 V at tt.
