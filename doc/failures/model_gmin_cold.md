# gmin moved the cold sleeping current of the model bench

The model bench first solved the extracted array at gmin 1e-16 S, as the leakage bench does at 85 C. At ss_cold, at -40 C, cutting gmin to 1e-17 S lowered the sleeping current by 4.4%, over the 2% that a sleep figure may move (`signoff sim signoff/sram16x16.toml model --corner ss_cold`, on the model's working tree before commit 33ca77d).

Cause: at -40 C the whole array sleeps on about 4 pA, so 1e-16 S across each of its junctions is no longer small against the currents it balances.

Fix: the model bench solves the array at gmin 1e-12, 1e-16 and then 1e-17 S, and checks the figure at 1e-18 S. The shift was then 0.46% at ss_cold and 0.29% at sf_cold. The leakage bench runs at 85 C, where its shift from 1e-16 to 1e-17 S stays below 0.05%.
