# First DRC of the assembled array

The first array drawn by layout/array.tcl matched in LVS but failed DRC (`signoff run signoff/sram16x16_array.toml --only drc,lvs -v`). KLayout's deck found metal3 too close to the edge of 17 via2 cuts, where each source line climbs to metal3 beside the last column. Magic's rules found 392 places where metal1 did not overlap a via1 cut enough, at the vias of the replica wordline, the replica source line and the idle replica wordlines tied to VSS in the last strap. The bit cell's horizontal lines are 0.23 um wide, narrower than a via's metal1 landing.

Cause: vias dropped on lines with no landing pad of their own, and a metal3 bar that began at the edge of its via2.

Fix: every via1 in the array script gets a metal1 pad, as in the gate cell, and the metal3 bar starts 0.065 um before its via2. The tie vias in the strap sit 10 nm above the line's centre, because a centred pad came 5 nm short of the metal1 spacing to the strap's substrate tap. The next run was clean in both decks.

When the gate took the 0.42/16 um clamp, Magic found the clamp's far end more than 15 um from a substrate tap (LU.2, one marker at each gate). A second substrate tap above the clamp's source, on the source bus, cleared it in the next run.
