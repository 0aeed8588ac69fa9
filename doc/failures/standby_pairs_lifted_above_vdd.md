# Floating pairs lifted above VDD in the asleep window

With every periphery device that is off in standby made a low-leakage one, the standby bench at 85 C gave the column supply a negative current asleep: -6.50 nA at ff_hot and -7.05 nA at fs_hot, and the macro's asleep total came to 6.18 nA and 0.63 nA, below the array's own 3.43 and 2.09 nA. Its own check printed that the asleep total had moved by 4.1% (ff_hot) and 88% (fs_hot) from the 30 ns before the window (`signoff sim signoff/sram16x16.toml standby --corner C --at temp=85` on commit ce3396b, extracted array with every other block as its schematic). Before the change the same current was hidden under the column's 38 to 2328 nA of leakage at 85 C.

Cause: when SWON falls, the precharge gate raises PCH_N, and the gate-to-drain charge of the three precharge devices lifts each floating pair above VDD. Nothing but the precharge devices' off current brings the pair back, since the cells and the sense amplifier take picoamperes from it, so the pair relaxes slowly and returns its charge to the column's supply. The device listing at fs_hot and 85 C (`signoff sim signoff/sram16x16.toml standby_devices --corner fs_hot --at temp=85` on commit ce3396b with the listing deck's saving of every node, later committed in 2a2865c, applied; extracted array) found every bitline 9.3 to 9.5 mV above VDD at the end of the asleep window, 259 ns after sleep entry, with each precharge device returning 0.37 nA to the supply.

Fix: the bench presets every bitline and the replica pair to VDD for 2 ns, 5 ns after the source-line preset, when the precharge is off and the clock has stopped, as it already presets each source line to its settled value. Floating, the pairs settle within a few mV of VDD (leakage bench), so the preset starts them at their settled level, and the bench's check on the asleep window's settling stands as before. The lift itself is harmless to the cells: it holds the access devices' drains a few mV above VDD until the precharge devices' off current has brought the pair back.
