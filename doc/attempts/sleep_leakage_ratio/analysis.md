# sleep_leakage_ratio: analysis

The row requires the array's supply current awake standby over asleep, settled, to be 5 or more at 85 C at every process and supply corner (10 for the stretch row). It is not met.

At tt, ss and fs the sleeping row is mostly junction current. The drains held at VDD (the storage node at 1 and both bitlines' access drains) leak as much asleep as awake, and no switch, clamp or line voltage changes them, so the ratio can never exceed the awake current over their current: 13.2 at tt, 4.6 at ss and 3.2 at fs for the drawn cell at 85 C. The junctions on the lifted line (the pull-down sources and the node at 0) are reverse biased once the line rises by a few thermal voltages, and their saturation current then sinks the cells' channel current before the clamp does, so the line cannot rise to one threshold. With both groups, the ratio reached 2.68 at tt, 1.33 at ss_cold and 1.16 at fs_hot on the extracted array. Six attempts on the gate, the clamp and the drawn cell moved it by at most a quarter at those corners, against a bound below 5 at ss and fs. The row is met at ff_hot and sf_cold, where the channel current is large enough to dominate.

The bitline level asleep was then studied (attempt 7). Holding the pairs at VSS removes the bitline junctions but puts every access device of a node at 1 under the whole supply, which multiplies the sleeping current by 3.1 at ff and 3.6 at sf. A level one threshold below VDD leaves the saturated junctions and changes nothing. A floating pair settles a little above VSS, where the cells' own currents balance, and sinks least at every corner, but even there the one-row study reaches only 2.83 at tt, 1.53 at ss and 1.34 at fs, with bounds of 14.7, 6.8 and 4.5. In the present column the floating pairs do not fall at all: the precharge devices' off current holds them at VDD, and the extracted array gives the figures of attempt 4.

The row stays unmet at tt, ss_cold and fs_hot. The floating level needs the column's pull-ups off asleep (the switched periphery), and even then it moves the ratio by at most a seventh at those corners. What remains is mostly the junction of each node at 1 and the junctions on the lifted source line, which no level of the bitlines touches.

The analysis of the first three attempts, on the schematic:

Asleep, the NMOS junctions carry 56% to 90% of the row's current at tt, ss and fs (the junction column). Two groups of junctions set this floor. The drains held at VDD (the storage node at 1 and both bitlines' access drains) leak exactly as much asleep as awake. The junctions on the lifted line (the pull-down sources and the node at 0) are reverse biased as soon as the line rises by a few thermal voltages, and their saturation current then sinks the cells' channel current before the clamp does, so the line cannot rise to one threshold. At fs and 85 C the junctions already carry 40% of the awake current, so even a sleeping current made of junctions alone would give a ratio of at most 2.5. At ss the bound is 3.5. No size of switch or clamp moves these bounds. The junction areas and perimeters of the schematic are estimates for a compact mirrored cell, and the drawn array will set them.

The row stays unmet. In the whole CI run of 2026-12-25 on the schematic, the leakage bench gave 4.45 at ff_hot, 2.69 at tt and 1.19 at fs_hot, all at 85 C. Lowering the bitline precharge in sleep, which the specification leaves to later work, removes the bitline junctions and access leakage from the sleeping current and is the step that can move the bound.
