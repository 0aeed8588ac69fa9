# Attempt 1: the chosen devices

Pull-up pfet_01v8_hvt 0.42/0.65 um, switch nfet_01v8 10/0.15 um, clamp nfet_01v8 0.42/0.15 um. The leakage bench at tt and 85 C (`signoff sim signoff/sram16x16.toml leakage --corner tt`, schematic) gave 1917 pA awake, 713 pA asleep with the source lines at 0.167 V, a ratio of 2.69. The gmin check moved the sleeping current by 0.03%. The one-row study of the same devices gave 2.73 (tt), 1.39 (ss), 4.46 (ff), 4.14 (sf) and 1.20 (fs).
