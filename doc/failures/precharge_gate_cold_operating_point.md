# The precharge gate in the model bench's cold operating point

With the precharge gate added to the model bench's array deck, as in the leakage bench, the model bench stopped at sf_cold: at the awake operating point every cell of the array sat at its trip point, and the bench gave no figure (`signoff sim -j 1 signoff/sram16x16.toml model --corner sf_cold`, on the working tree before commit of this note). The same deck with PCH_N from an ideal source (a scratch copy of the run's array deck, run by hand) held every cell, awake and asleep.

Cause: with the gate in the deck, Newton's method did not converge at -40 C and ngspice fell back to gmin stepping for each operating point (six notes in the run log, none in the deck without the gate), which starts from a state that the cells' .nodeset lines do not set, so the symmetric cells stayed at their trip point. Why the gate's stack, which carries femtoamperes at -40 C, stops Newton's method was not isolated. The leakage bench, which runs at 85 C only, solves the same gate at every corner without gmin stepping.

Fix: the model bench drives PCH_N from an ideal source that follows SWON, the gate's logic asleep and awake. The leakage bench keeps the gate itself.
