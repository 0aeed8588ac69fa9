# Attempt 7: the precharge off asleep, pairs floating

The one-row study of the bitline level asleep (the document "One-row study", section "Bitline level asleep") ranks a floating pair first at every corner, settling at 2 mV to 175 mV, with ratios of 2.83 (tt), 1.53 (ss), 5.69 (ff), 5.87 (sf) and 1.34 (fs) and bounds of 14.7, 6.8, 70.2, 73.8 and 4.5. VSS would bring ff and sf below 5, and VDD less one threshold changes nothing.

The column was changed for that level. The output inverter of timing_ctrl became a cell of its own, precharge_gate, a NAND of the timing control's PCHB and SWON on the always-on supply, so PCH_N is held high while SWON is low and the precharge and equalize devices of the 16 columns and the replica column turn off. Nothing else drives the pairs asleep. When SWON rises, PCH_N falls and the precharge restores both lines of every pair.

The leakage bench now counts what leaves the array through its bitlines as array current. Each of the 34 bitlines reaches its column through a zero-volt source, and the array's supply current is the current out of its VSS pin plus the outward current of every bitline that sinks. Its precharge loads take PCH_N from precharge_gate driven by SWON. The bench also prints the lowest bitline asleep and the current that leaves through the bitlines.

Leakage bench at 85 C, extracted array, from the array's own configuration (`signoff sim signoff/sram16x16_array.toml leakage --corner CORNER --out build/work/bitline/leak_sram16x16_array_CORNER` for each corner). The macro's configuration (`signoff sim signoff/sram16x16.toml leakage --corner CORNER`) gave the same figures to every printed digit.

| corner | awake pA | asleep pA | line V | replica line V | lowest bitline asleep V | out by bitlines pA | gmin shift % | ratio | row |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1883.0 | 703.66 | 0.159 | 0.160 | 1.7996 | 0 | 0.029 | 2.68 | missed |
| ss_cold | 655.41 | 493.45 | 0.064 | 0.063 | 1.6186 | 0 | 0.037 | 1.33 | missed |
| ff_hot | 9703.5 | 1715.7 | 0.239 | 0.241 | 1.9799 | 0 | 0.013 | 5.66 | met |
| sf_cold | 10274 | 1786.6 | 0.219 | 0.223 | 1.6163 | 0 | 0.011 | 5.75 | met |
| fs_hot | 460.69 | 396.24 | 0.037 | 0.035 | 1.6199 | 0 | 0.048 | 1.16 | missed |

The figures are those of attempt 4. With the precharge off, the precharge and equalize devices' off current still ties each line to VDD and exceeds what the cells take from it, so the pairs float within 4 mV of VDD and no current leaves through them (the failure note "Floating bitlines stay at VDD"). The floating level of the study needs every pull-up on the pair off asleep, which the switched periphery gives. The row stays missed at tt, ss_cold and fs_hot.
